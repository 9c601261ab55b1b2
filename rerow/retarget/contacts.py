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

    li1 = geometry.region("li1").interacting(first)
    reach = dbu(rule("li.5"))
    wide = db.Region(db.Box(column.x0 - reach, -FAR, column.x1 + reach, FAR))
    li_span = _span(li1 & strip)
    covered = li1 & wide
    if li_span is None:
        raise RetargetError(f"contact column at x = {column.x0 / 1000} um has no li1 over it")

    # li.5: li1 reaches 0.08 past the cut either side in x, or else above and below it
    full = db.Region(db.Box(column.x0 - reach, li_span[0], column.x1 + reach, li_span[1]))
    if (full - covered).is_empty():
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
