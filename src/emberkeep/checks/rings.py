import sys
from pathlib import Path

import klayout.db as db

from .. import BuildError
from ..tech import Template, template
from .wells import ACTIV, GATPOLY, NWELL, PSD, GdsCell, box_um, read_cell, require, run

# Each device kind and the tie ring that must close around it
RINGS = {"NMOS": "ptap", "PMOS": "ntap"}
OTHER = {"NMOS": "PMOS", "PMOS": "NMOS"}


def holes(region: db.Region) -> db.Region:
    """The holes of a region after merging, each filled as a polygon of its own."""
    filled = db.Region()
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            filled.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return filled


def ring_holes(gds: GdsCell) -> dict[str, db.Region]:
    """Holes of the p+ tie region (for NMOS) and of the n+ tie region (for PMOS).

    There is no nSD layer in the GDS, so n+ tie is Activ in NWell without pSD.
    """
    activ, psd, nwell = gds.region(ACTIV), gds.region(PSD), gds.region(NWELL)
    return {"NMOS": holes((activ & psd) - nwell), "PMOS": holes((activ & nwell) - psd)}


def channels(gds: GdsCell) -> dict[str, list[db.Polygon]]:
    """Gate channels by kind, ordered left to right and bottom to top."""
    activ, psd, nwell = gds.region(ACTIV), gds.region(PSD), gds.region(NWELL)
    gates = gds.region(GATPOLY) & activ
    found = {"NMOS": (gates - nwell) - psd, "PMOS": gates & nwell & psd}
    return {kind: sorted(region.merged().each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
            for kind, region in found.items()}


def band_pieces(t: Template, sites: int, low: int, high: int) -> list[db.Box]:
    """One device band between the inner edges of neighbouring vertical strips, left to right."""
    half = t.strip_width // 2
    centres = t.vertical_strips(sites)
    return [db.Box(left + half, low, right - half, high) for left, right in zip(centres, centres[1:])]


def check_bands(gds: GdsCell, t: Template, rings: dict[str, db.Region]) -> list[str]:
    problems = []
    columns = t.strip_columns(gds.sites)
    for kind, (low, high) in (("NMOS", t.nmos_band), ("PMOS", t.pmos_band)):
        holders = []
        for band in band_pieces(t, gds.sites, low, high):
            holder = rings[kind].covering(db.Region(band))
            if holder.is_empty():
                problems.append(f"{kind} band {box_um(band)} lies in no closed {RINGS[kind]} ring")
            holders.append(holder)

        # SPLIT BY EACH INNER STRIP
        # The bands come from the template, so a missing inner strip shows only
        # as two neighbouring bands in one hole.
        for column, left, right in zip(columns, holders, holders[1:]):
            if not left.is_empty() and (left ^ right).is_empty():
                problems.append(f"{kind} bands either side of reserved column {column} lie in one hole "
                                f"{box_um(left.bbox())} of the {RINGS[kind]} ring, with no {RINGS[kind]} strip "
                                "between them")
    return problems


def check_devices(gds: GdsCell, rings: dict[str, db.Region]) -> list[str]:
    problems = []
    activ = gds.region(ACTIV).merged()
    for kind, found in channels(gds).items():
        for channel in found:
            where = f"{kind} channel {box_um(channel.bbox())}"
            if gds.sites == 1:
                problems.append(f"{where} in a one-site cell, whose strips are solid and close no ring")
                continue

            # WHOLE ACTIV PIECE
            # Activ that touches the ring merges with it, so such a device
            # is never inside the hole.
            diffusion = activ.interacting(db.Region(channel))
            if diffusion.not_inside(rings[kind]).is_empty():
                continue
            if diffusion.not_inside(rings[OTHER[kind]]).is_empty():
                problems.append(f"{where} lies in no closed {RINGS[kind]} ring, "
                                f"only in a closed {RINGS[OTHER[kind]]} ring")
            else:
                problems.append(f"{where} lies in no closed {RINGS[kind]} ring")
    return problems


def check_gds(path: str | Path, cell: str | None = None, sites: int | None = None) -> list[str]:
    """Device bands and devices outside a closed tie ring of their own kind, and neighbouring bands that
    share a ring, empty when the cell is clean.

    The cell name defaults to the file name. Raises BuildError on a file
    that cannot be checked at all.
    """
    t = template()
    gds = read_cell(path, cell, sites, t)
    if gds.region(NWELL).is_empty():
        raise BuildError(f"{gds.name}: no NWell (31/0) in {gds.path}, so p+ and n+ tie cannot be told apart")
    rings = ring_holes(gds)
    problems = check_bands(gds, t, rings) if gds.sites > 1 else []
    return problems + check_devices(gds, rings)


def require_rings(path: str | Path, cell: str | None = None, sites: int | None = None) -> None:
    require(check_gds, path, cell, sites)


def main(argv: list[str] | None = None) -> int:
    return run(argv, check_gds, "python -m emberkeep.checks.rings",
               "check that every device lies in a closed tie ring of its own kind")


if __name__ == "__main__":
    sys.exit(main())
