"""Step 7: widen each signal pin on li1 until it reaches enough access-grid points."""

import klayout.db as db

from rerow.retarget.read import RetargetError
from rerow.rules import dbu, rule

POWER = {"VPWR", "VGND", "VPB", "VNB"}


def landing(x, y):
    """The mcon square a router would drop at a grid point."""
    half = dbu(rule("ct.1")) // 2
    return db.Box(x - half, y - half, x + half, y + half)


def grid_points(template, width):
    return [(dbu(x), dbu(y)) for x in template.access_columns(width / 1000) for y in template.access_rows()]


def covered(piece, points):
    return [p for p in points if (db.Region(landing(*p)) - piece).is_empty()]


def pads(x, y):
    """The two least met1 pads over an mcon at a grid point, one long in x and one long in y."""
    half = dbu(rule("ct.1")) // 2
    side, end = dbu(rule("m1.4")), dbu(rule("m1.5"))
    return (db.Box(x - half - end, y - half - side, x + half + end, y + half + side),
            db.Box(x - half - side, y - half - end, x + half + side, y + half + end))


def open_from_met1(points, blockage):
    """The points where a met1 pad fits at m1.2 from met1 of other nets."""
    reach = dbu(rule("m1.2")) - 1
    return [p for p in points
            if any(blockage.interacting(db.Region(pad).sized(reach)).is_empty() for pad in pads(*p))]


def widen(geometry, template):
    """Return a list of (pin, points before, points after); raise when a pin cannot reach enough."""
    li1 = geometry.region("li1").merged()
    points = grid_points(template, geometry.width)
    space = dbu(rule("li.3"))
    edge = space // 2
    inside = db.Region(db.Box(edge, edge, geometry.width - edge, geometry.height - edge))
    report = []

    for name, x, y in geometry.texts.get("li1_label", []):
        if name in POWER:
            continue
        piece = li1.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        if piece.is_empty():
            raise RetargetError(f"pin {name} label at ({x / 1000}, {y / 1000}) lies on no li1")
        before = covered(piece, points)
        reached = list(before)
        others = li1 - piece
        candidates = sorted((p for p in points if p not in reached),
                            key=lambda p: _distance(piece.bbox(), landing(*p)))
        for point in candidates:
            if len(reached) >= template.min_access_points:
                break
            patch = _bridge(piece, point)
            if patch is None or not (patch - inside).is_empty():
                continue
            if not others.interacting(patch.sized(space - 1)).is_empty():
                continue
            piece = (piece + patch).merged()
            li1 = (li1 + patch).merged()
            reached = covered(piece, points)
        if len(reached) < template.min_access_points:
            raise RetargetError(f"pin {name} reaches {len(reached)} access points, "
                                f"{template.min_access_points} needed, and cannot be widened on li1")
        report.append((name, len(before), len(reached)))
    geometry.regions["li1"] = li1
    return report


def _distance(box, other):
    dx = max(other.left - box.right, box.left - other.right, 0)
    dy = max(other.bottom - box.top, box.bottom - other.top, 0)
    return dx + dy, other.left, other.bottom


def _bridge(piece, point):
    """The shortest rectangle from the pin's metal to the landing square, along its column or else its row."""
    square = landing(*point)
    column = piece & db.Region(db.Box(square.left, -10**7, square.right, 10**7))
    if not column.is_empty():
        part = min((p.bbox() for p in column.each()), key=lambda b: _gap(b.bottom, b.top, square.bottom, square.top))
        return db.Region(db.Box(square.left, min(part.top, square.bottom), square.right, max(part.bottom, square.top)))
    row = piece & db.Region(db.Box(-10**7, square.bottom, 10**7, square.top))
    if not row.is_empty():
        part = min((p.bbox() for p in row.each()), key=lambda b: _gap(b.left, b.right, square.left, square.right))
        return db.Region(db.Box(min(part.right, square.left), square.bottom, max(part.left, square.right), square.top))
    return None


def _gap(low, high, other_low, other_high):
    return max(other_low - high, low - other_high, 0)
