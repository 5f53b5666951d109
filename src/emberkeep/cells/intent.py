"""Design-intent checks that every generator runs before it writes anything."""

from math import hypot

from .. import BuildError
from ..geometry import CellLayout, Rect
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
        if not any(reachable(cell, x, y) for x, y in crossings):
            raise BuildError(f"{cell.name}: pin {port.name} has no track crossing whose Via1 keeps Mn.b from the "
                             f"cell's Metal2, which the LEF gives as a blockage")


def reachable(cell: CellLayout, x: int, y: int) -> bool:
    """A router's Via1 on a track crossing: its Metal2 end caps along the track keep Mn.b from every Metal2 of the cell."""
    half = rule_nm("V1_a") // 2
    end_cap = 50  # Metal2 past a Via1 at a wire's end, as the kit's Via1 cells draw it
    landing = Rect(x - half - rule_nm("Mn_c"), y - half - end_cap, x + half + rule_nm("Mn_c"), y + half + end_cap)
    space = rule_nm("Mn_b")
    return all(gap(landing, rect) >= space for rect in cell.shapes("metal2"))


def check_metal1(cell: CellLayout) -> None:
    """Metal1 clearance to the cell side, so that any neighbour keeps M1.b and M1.e.

    The rails are excepted: they meet the same nets in every neighbour.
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


# TIE STRIP CLEARANCES
TIES = {"psd": "ptap", "nsd": "ntap"}


def gap(one: Rect, other: Rect) -> float:
    """Euclidean space between two rectangles, 0 where they touch or overlap."""
    dx = max(one.x1 - other.x2, other.x1 - one.x2, 0)
    dy = max(one.y1 - other.y2, other.y1 - one.y2, 0)
    return hypot(dx, dy)


def overlap(one: Rect, other: Rect) -> Rect | None:
    x1, y1 = max(one.x1, other.x1), max(one.y1, other.y1)
    x2, y2 = min(one.x2, other.x2), min(one.y2, other.y2)
    return Rect(x1, y1, x2, y2) if x1 < x2 and y1 < y2 else None


def tie_clearances() -> dict[tuple[str, str], tuple[int, str]]:
    """Least space from each kind of device shape to each kind of tie strip, with the rules behind it."""
    t = template()
    act = rule_nm("Act_b")
    nmos = max(act, t.psd_rim + rule_nm("pSD_d"))
    pmos = max(act, rule_nm("pSD_c") + rule_nm("pSD_d1"))
    return {
        ("ndiff", "psd"): (nmos, "Act.b, tie rim + pSD.d"),
        ("ndiff", "nsd"): (act, "Act.b"),
        ("pdiff", "nsd"): (pmos, "Act.b, pSD.c + pSD.d1"),
        ("pdiff", "psd"): (act, "Act.b"),
        ("NMOS gate", "psd"): (t.psd_rim + rule_nm("pSD_j"), "tie rim + pSD.j"),
        ("PMOS gate", "nsd"): (rule_nm("pSD_d1") + rule_nm("pSD_i"), "pSD.d1 + pSD.i"),
        ("poly", "psd"): (rule_nm("Gat_d"), "Gat.d"),
        ("poly", "nsd"): (rule_nm("Gat_d"), "Gat.d"),
    }


def check_tie_clearance(cell: CellLayout) -> None:
    """Device diffusion, gates and poly keep the kit's spaces from every tie strip of the frame.

    The inner vertical strips need the same spaces as the edge strips, and a
    device that a generator places across one would otherwise reach the
    kit's DRC first.
    """
    shapes = {
        "ndiff": cell.shapes("ndiff") + cell.shapes("ndc"),
        "pdiff": cell.shapes("pdiff") + cell.shapes("pdc"),
        "poly": cell.shapes("poly"),
    }
    for kind, device in (("NMOS gate", "ndiff"), ("PMOS gate", "pdiff")):
        shapes[kind] = [channel for poly in cell.shapes("poly") for diffusion in cell.shapes(device)
                        if (channel := overlap(poly, diffusion)) is not None]
    for (kind, tie), (need, rules) in tie_clearances().items():
        for shape in shapes[kind]:
            for strip in cell.shapes(tie):
                space = gap(shape, strip)
                if space < need:
                    raise BuildError(
                        f"{cell.name}: {kind} at {shape.um()} um lies {space / 1000:.3f} um from the "
                        f"{TIES[tie]} strip at {strip.um()} um, under {need / 1000:.3f} um ({rules})")


def check_metal2(cell: CellLayout) -> None:
    """Metal2 in a cell runs vertically, centred on a Metal2 track."""
    t = template()
    tracks = set(t.m2_tracks(cell.sites))
    for rect in cell.shapes("metal2"):
        centre = (rect.x1 + rect.x2) // 2
        if rect.height < rect.width or (rect.x1 + rect.x2) % 2 or centre not in tracks:
            raise BuildError(f"{cell.name}: Metal2 at {rect.um()} um is not a vertical wire on a Metal2 track")
