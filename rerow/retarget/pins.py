"""Step 7: widen each signal pin on li1 until it reaches enough access-grid points."""

import klayout.db as db

from rerow.retarget.read import RetargetError
from rerow.row import POWER, covered, grid_points, landing
from rerow.rules import dbu, rule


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
