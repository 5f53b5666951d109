import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import BuildError
from ..tech import Template, rule_nm, template

ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
PSD = (14, 0)
BOUNDARY = (189, 4)


def um(value: int) -> str:
    return f"{value / 1000:.3f}"


def box_um(box: db.Box) -> str:
    return " ".join(um(v) for v in (box.left, box.bottom, box.right, box.top))


@dataclass
class GdsCell:
    """One top cell of a GDS file, with coordinates in nanometres."""

    name: str
    path: Path
    layout: db.Layout
    cell: db.Cell
    width: int
    sites: int

    def _scale(self) -> db.ICplxTrans | None:
        factor = self.layout.dbu * 1000
        return None if abs(factor - 1) < 1e-9 else db.ICplxTrans(factor)

    def region(self, layer: tuple[int, int]) -> db.Region:
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        scale = self._scale()
        return region if scale is None else region.transformed(scale)

    def texts(self, layer: tuple[int, int]) -> db.Texts:
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Texts()
        texts = db.Texts(self.cell.begin_shapes_rec(index))
        scale = self._scale()
        return texts if scale is None else texts.transformed(scale)


def read_cell(path: str | Path, cell: str | None = None, sites: int | None = None,
              tech: Template | None = None) -> GdsCell:
    """Read one cell and take its width from the prBoundary; raise if either is unusable."""
    t = tech or template()
    path = Path(path)
    name = cell or path.stem
    if not path.is_file():
        raise BuildError(f"{name}: {path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        detail = str(error).split(" in Layout.read")[0]
        raise BuildError(f"{name}: {path}: not a readable GDS ({detail})") from None
    top = layout.cell(name)
    if top is None:
        found = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise BuildError(f"{name}: {path} has no cell {name} (top cells: {found})")

    # PR BOUNDARY
    gds = GdsCell(name, path, layout, top, 0, 0)
    boundary = gds.region(BOUNDARY).merged()
    if boundary.is_empty():
        raise BuildError(f"{name}: no prBoundary (189/4), so the cell width is unknown")
    outline = boundary.bbox()
    if not boundary.is_box() or outline.left != 0 or outline.bottom != 0 or outline.top != t.height:
        raise BuildError(f"{name}: prBoundary (189/4) is {box_um(outline)}, "
                         f"not one rectangle from 0 0 to W {um(t.height)}")
    if outline.right % t.site_width:
        raise BuildError(f"{name}: prBoundary (189/4) width {um(outline.right)} "
                         f"is not a whole number of {um(t.site_width)} um sites")
    gds.width = outline.right
    gds.sites = outline.right // t.site_width
    if sites is not None and sites != gds.sites:
        raise BuildError(f"{name}: prBoundary (189/4) width {um(outline.right)} is {gds.sites} sites, not {sites}")
    return gds


def check_nwell(gds: GdsCell, t: Template) -> list[str]:
    nwell = gds.region(NWELL).merged()
    if nwell.is_empty():
        raise BuildError(f"{gds.name}: no NWell (31/0) in {gds.path}")
    problems = []
    if not nwell.is_box():
        problems.append(f"NWell (31/0) is {nwell.count()} piece(s) covering {box_um(nwell.bbox())}, "
                        "not one rectangle")
    found = nwell.bbox()
    edges = (
        ("left", found.left, -t.nwell_overhang),
        ("right", found.right, gds.width + t.nwell_overhang),
        ("bottom", found.bottom, t.nwell_bottom),
        ("top", found.top, t.nwell_top),
    )
    for edge, value, wanted in edges:
        if value != wanted:
            axis = "x" if edge in ("left", "right") else "y"
            problems.append(f"NWell (31/0) {edge} edge at {axis}={um(value)}, template {um(wanted)}")
    return problems


def tie_strips(gds: GdsCell, t: Template) -> tuple[db.Region, db.Region]:
    """The ptap and ntap rings as the row code draws them."""
    half = t.strip_width // 2
    width, top = gds.width, t.height
    ptap = db.Region(db.Box(-half, -half, width + half, t.ptap_middle[1]))
    ntap = db.Region(db.Box(-half, t.ntap_middle[0], width + half, top + half))

    # A cell one site wide draws each ring as one solid band
    if gds.sites > 1:
        ptap -= db.Region(db.Box(half, half, width - half, t.ptap_middle[0]))
        ntap -= db.Region(db.Box(half, t.ntap_middle[1], width - half, top - half))
        for centre in t.vertical_strips(gds.sites)[1:-1]:
            ptap += db.Region(db.Box(centre - half, -half, centre + half, t.ptap_middle[1]))
            ntap += db.Region(db.Box(centre - half, t.ntap_middle[0], centre + half, top + half))
    return ptap.merged(), ntap.merged()


def hole_boxes(polygon: db.Polygon) -> list[db.Box]:
    return sorted(db.Polygon(list(polygon.each_point_hole(n))).bbox() for n in range(polygon.holes()))


def ring_edges(where: str, kind: str, found: db.Box, wanted: db.Box) -> list[str]:
    problems = []
    edges = (
        ("left", "x", found.left, wanted.left),
        ("right", "x", found.right, wanted.right),
        ("bottom", "y", found.bottom, wanted.bottom),
        ("top", "y", found.top, wanted.top),
    )
    for edge, axis, value, rim in edges:
        if value != rim:
            problems.append(f"{where}: {kind}{edge} edge at {axis}={um(value)}, ptap strip rim {um(rim)}")
    return problems


def check_ring(piece: db.Polygon, ring: db.Region, t: Template) -> list[str]:
    where = f"pSD (14/0) piece {box_um(piece.bbox())}"
    wanted = next(ring.each())
    problems = ring_edges(where, "", piece.bbox(), wanted.bbox())

    # HOLE
    holes, wanted_holes = hole_boxes(piece), hole_boxes(wanted)
    if len(holes) != len(wanted_holes):
        problems.append(f"{where}: {len(holes)} hole(s), the tie ring has {len(wanted_holes)}")
    else:
        for found, hole in zip(holes, wanted_holes):
            problems += ring_edges(where, "hole ", found, hole)

    # SHAPE
    # Notches and bumps that leave every edge in place show only here.
    if not problems:
        off = db.Region(piece) ^ ring
        if not off.is_empty():
            problems.append(f"{where}: not the ptap strips grown by {um(t.psd_rim)} um, "
                            f"off over {box_um(off.bbox())}")
    return problems


def check_pmos(piece: db.Polygon, devices: db.Region, gds: GdsCell, t: Template) -> list[str]:
    box = piece.bbox()
    where = f"pSD (14/0) piece {box_um(box)}"
    problems = []

    # OUTER BOUNDS
    reach = t.strip_width // 2 + t.psd_rim
    low, high = t.psd_pmos_bottom
    if not low <= box.bottom <= high:
        problems.append(f"{where}: bottom edge at y={um(box.bottom)}, outside the PMOS window "
                        f"{um(low)}..{um(high)}")
    if box.top > t.psd_pmos_top:
        problems.append(f"{where}: top edge at y={um(box.top)}, above {um(t.psd_pmos_top)} "
                        "under the top ntap strip")
    if box.left < reach:
        problems.append(f"{where}: left edge at x={um(box.left)}, within {um(t.psd_rim)} um "
                        f"of the edge ntap strip (at least {um(reach)})")
    if box.right > gds.width - reach:
        problems.append(f"{where}: right edge at x={um(box.right)}, within {um(t.psd_rim)} um "
                        f"of the edge ntap strip (at most {um(gds.width - reach)})")
    half = t.strip_width // 2
    for centre in t.vertical_strips(gds.sites)[1:-1]:
        near = db.Box(centre - reach, t.ntap_middle[0], centre + reach, t.height + half)
        if not (db.Region(piece) & db.Region(near)).is_empty():
            problems.append(f"{where}: within {um(t.psd_rim)} um of the inner ntap strip at x={um(centre)} "
                            f"(keep out of {um(near.left)}..{um(near.right)})")

    # INNER BOUNDS
    region = db.Region(piece)
    mine = devices.overlapping(region)
    if mine.is_empty():
        return problems + [f"{where}: over no PMOS device"]
    enclosure = rule_nm("pSD_c")
    need = mine.bbox().enlarged(enclosure, enclosure)
    inner = []
    if box.left > need.left:
        inner.append(f"{where}: left edge at x={um(box.left)}, inside {um(enclosure)} um "
                     f"around PMOS Activ (at most {um(need.left)})")
    if box.right < need.right:
        inner.append(f"{where}: right edge at x={um(box.right)}, inside {um(enclosure)} um "
                     f"around PMOS Activ (at least {um(need.right)})")
    if box.bottom > need.bottom:
        inner.append(f"{where}: bottom edge at y={um(box.bottom)}, inside {um(enclosure)} um "
                     f"around PMOS Activ (at most {um(need.bottom)})")
    if box.top < need.top:
        inner.append(f"{where}: top edge at y={um(box.top)}, inside {um(enclosure)} um "
                     f"around PMOS Activ (at least {um(need.top)})")
    if not inner:
        bare = mine.sized(enclosure) - region
        if not bare.is_empty():
            inner.append(f"{where}: leaves {box_um(bare.bbox())} within {um(enclosure)} um "
                         "of PMOS Activ uncovered")
    return problems + inner


def check_psd(gds: GdsCell, t: Template) -> list[str]:
    psd = gds.region(PSD).merged()
    nwell = gds.region(NWELL)
    activ = gds.region(ACTIV)
    ptap, ntap = tie_strips(gds, t)
    devices = ((activ & nwell) - ntap).merged().overlapping(gds.region(GATPOLY))
    nmos = (activ - nwell - ptap).merged()
    problems = []

    # TIE RING
    ring = ptap.sized(t.psd_rim)
    ring_pieces = psd.overlapping(ptap)
    if ring_pieces.is_empty():
        problems.append(f"no pSD (14/0) tie ring, the ptap strips grown by {um(t.psd_rim)} um "
                        f"cover {box_um(ring.bbox())}")
    for piece in ring_pieces.each():
        problems += check_ring(piece, ring, t)

    # PMOS WINDOW
    window_pieces = psd.not_overlapping(ptap)
    for piece in window_pieces.each():
        problems += check_pmos(piece, devices, gds, t)
    for device in devices.not_overlapping(window_pieces).each():
        problems.append(f"PMOS Activ (1/0) {box_um(device.bbox())}: no pSD (14/0) piece of its own")

    # NMOS AND NTAP
    for piece in psd.overlapping(nmos).each():
        over = db.Region(piece) & nmos
        problems.append(f"pSD (14/0) piece {box_um(piece.bbox())}: over NMOS Activ (1/0) "
                        f"{box_um(over.bbox())}")
    for piece in psd.overlapping(ntap).each():
        over = db.Region(piece) & ntap
        problems.append(f"pSD (14/0) piece {box_um(piece.bbox())}: over the ntap strips "
                        f"at {box_um(over.bbox())}")
    return problems


def check_gds(path: str | Path, cell: str | None = None, sites: int | None = None) -> list[str]:
    """Problems of NWell and pSD against the row template and the cell's devices, empty when the cell is clean.

    The cell name defaults to the file name. Raises BuildError on a file
    that cannot be checked at all.
    """
    t = template()
    gds = read_cell(path, cell, sites, t)
    return check_nwell(gds, t) + check_psd(gds, t)


def require(check, path: str | Path, cell: str | None = None, sites: int | None = None) -> None:
    """Raise with every problem that a GDS check finds, naming the cell."""
    problems = check(path, cell, sites)
    if problems:
        raise BuildError(f"{cell or Path(path).stem}: " + "; ".join(problems))


def require_wells(path: str | Path, cell: str | None = None, sites: int | None = None) -> None:
    require(check_gds, path, cell, sites)


def run(argv: list[str] | None, check, prog: str, description: str) -> int:
    """Check every GDS named on the command line, print one line per cell and return the exit status."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("gds", nargs="+", help="cell GDS files, each named after its top cell")
    failed = 0
    for path in parser.parse_args(argv).gds:
        name = Path(path).stem
        try:
            problems = check(path)
        except BuildError as error:
            print(f"error: {error}")
            failed += 1
            continue
        if problems:
            print(f"{name}: " + "; ".join(problems))
            failed += 1
        else:
            print(f"{name}: ok")
    return 1 if failed else 0


def main(argv: list[str] | None = None) -> int:
    return run(argv, check_gds, "python -m emberkeep.checks.wells",
               "hold NWell and pSD of built cells to the row template and their devices")


if __name__ == "__main__":
    sys.exit(main())
