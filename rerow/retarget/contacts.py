"""Step 5: lay the diffusion and tap contacts out again along each stretched column."""

import klayout.db as db

from rerow.pcells import contact_positions
from rerow.retarget.read import RetargetError
from rerow.retarget.stretch import shift_of
from rerow.rules import dbu, rule

FAR = 10**7


def _span(region):
    if region.is_empty():
        return None
    box = region.bbox()
    return box.bottom, box.top


def covered_runs(region, x0, x1):
    """y intervals over which the region covers the whole width from x0 to x1."""
    gaps = db.Region(db.Box(x0, -FAR, x1, FAR)) - region
    runs, start = [], -FAR
    for bottom, top in sorted((gap.bbox().bottom, gap.bbox().top) for gap in gaps.each()):
        if bottom > start:
            runs.append((start, bottom))
        start = max(start, top)
    if start < FAR:
        runs.append((start, FAR))
    return runs


def column_range(column, geometry, moved):
    """y range open to contacts: inside the diffusion or tap, and inside the li1 that carries them."""
    kind = column.kind
    owner_layer = "diff" if kind == "diff" else "tap"
    margin = dbu(rule("licon.5c") if kind == "diff" else rule("licon.7"))
    strip = db.Region(db.Box(column.x0, -FAR, column.x1, FAR))
    first = db.Region(moved[0])

    owner = geometry.region(owner_layer).interacting(first) & strip
    owner_span = _span(owner)
    if owner_span is None:
        raise RetargetError(f"contact column at x = {column.x0 / 1000} um lost its {owner_layer}")

    # One li1 piece may join the n and p contacts of a column through a jog beside it, so we
    # take only the run of li1 across the whole strip that holds the contacts themselves.
    li1 = geometry.region("li1")
    low_cut, high_cut = min(box.bottom for box in moved), max(box.top for box in moved)
    runs = covered_runs(li1, column.x0, column.x1)
    held = [run for run in runs if run[0] <= low_cut and high_cut <= run[1]]
    if not held:
        raise RetargetError(f"contact column at x = {column.x0 / 1000} um has no li1 over all of its "
                            f"contacts from {low_cut / 1000} to {high_cut / 1000} um")
    li_span = held[0]

    # li.5: li1 reaches 0.08 past the cut either side in x, or else above and below it
    reach = dbu(rule("li.5"))
    wide = covered_runs(li1, column.x0 - reach, column.x1 + reach)
    if any(run[0] <= li_span[0] and li_span[1] <= run[1] for run in wide):
        li_low, li_high = li_span
    else:
        li_low, li_high = li_span[0] + reach, li_span[1] - reach
    low = max(owner_span[0] + margin, li_low)
    high = min(owner_span[1] - margin, li_high)
    return low, high


def rearray(geometry, recognised, ymap):
    size = rule("licon.1")
    cuts = db.Region()
    for box in recognised.gate_contacts:
        cuts.insert(box.moved(0, shift_of(box, ymap)))

    for column in recognised.columns:
        moved = [box.moved(0, shift_of(box, ymap)) for box in column.contacts]
        low, high = column_range(column, geometry, moved)
        centres = contact_positions(low / 1000, high / 1000, size, rule("licon.2"))
        if not centres:
            raise RetargetError(f"no contact fits the column at x = {column.x0 / 1000} um "
                                f"between {low / 1000} and {high / 1000} um")
        half = dbu(size) // 2
        for y in centres:
            cuts.insert(db.Box(column.x0, dbu(y) - half, column.x1, dbu(y) + half))
    geometry.regions["licon"] = cuts
