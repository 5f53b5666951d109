"""Design-intent checks that every generator runs before it writes anything."""

from .. import BuildError
from ..geometry import CellLayout
from ..tech import rule_nm, template


def check_device(cell: str, parameter: str, width: int, band: tuple[int, int]) -> None:
    least = rule_nm("Act_a")
    if width < least:
        raise BuildError(f"{cell}: parameter {parameter} {width / 1000:.3f} um is below Act.a {least / 1000:.3f} um")
    if width > band[1] - band[0]:
        raise BuildError(
            f"{cell}: parameter {parameter} {width / 1000:.3f} um does not fit the "
            f"{(band[1] - band[0]) / 1000:.3f} um device band")


def check_pins(cell: CellLayout) -> None:
    """Every signal pin covers a crossing of a Metal1 track with a Metal2 track."""
    t = template()
    for port in cell.ports:
        if port.use != "signal":
            continue
        crossings = [(x, y) for x in t.m2_tracks(cell.sites) for y in t.m1_tracks()
                     if port.rect.contains_point(x, y)]
        if not crossings:
            raise BuildError(f"{cell.name}: pin {port.name} covers no Metal1 and Metal2 track crossing")


def check_metal1(cell: CellLayout) -> None:
    """Metal1 clearance to the cell side, so that any neighbour keeps M1.b and M1.e.

    Rails and the supply straps of the reserved columns are excepted: they meet
    the same nets in every neighbour.
    """
    import klayout.db as db

    t = template()
    side = t.side_clearance
    wide = rule_nm("M1_e_w")
    wide_space = rule_nm("M1_e")
    metal = db.Region()
    for rect in cell.shapes("metal1"):
        metal.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
    metal.merge()
    rails = db.Region()
    for rect in cell.rails.values():
        rails.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
    inside = db.Region(db.Box(side, -t.rail_width, cell.width - side, t.height + t.rail_width))
    # Signal Metal1 cannot cross an inner reserved column, whose straps leave
    # less than a wire's width between them (finding T1).
    for column in t.contact_columns(cell.sites)[1:]:
        strip = db.Region(db.Box(column * t.site_width, -t.rail_width, (column + 1) * t.site_width,
                                 t.height + t.rail_width))
        straps = db.Region(db.Box(column * t.site_width + t.site_width // 2 - t.strap_width // 2, -t.rail_width,
                                  column * t.site_width + t.site_width // 2 + t.strap_width // 2,
                                  t.height + t.rail_width))
        crossing = (metal - rails - straps) & strip
        if not crossing.is_empty():
            raise BuildError(f"{cell.name}: Metal1 at {crossing.bbox()} nm lies in reserved column {column}")
    for polygon in (metal - rails).each():
        piece = db.Region(polygon)
        if not (piece - inside).is_empty():
            raise BuildError(f"{cell.name}: Metal1 at {polygon.bbox()} nm comes within {side} nm of the cell side")
        # Wide metal is what survives shrinking by half the M1.e width.
        broad = piece.sized(-wide // 2).sized(wide // 2)
        if broad.is_empty():
            continue
        clear = db.Region(db.Box(wide_space, -t.rail_width, cell.width - wide_space, t.height + t.rail_width))
        if not (broad - clear).is_empty():
            raise BuildError(
                f"{cell.name}: Metal1 wider than {wide} nm at {broad.bbox()} nm comes within {wide_space} nm "
                f"of the cell side (M1.e)")


def check_metal2(cell: CellLayout) -> None:
    """Metal2 in a cell runs vertically, centred on a Metal2 track."""
    t = template()
    tracks = set(t.m2_tracks(cell.sites))
    for rect in cell.shapes("metal2"):
        centre = (rect.x1 + rect.x2) // 2
        if rect.height < rect.width or (rect.x1 + rect.x2) % 2 or centre not in tracks:
            raise BuildError(f"{cell.name}: Metal2 at {rect.um()} um is not a vertical wire on a Metal2 track")
