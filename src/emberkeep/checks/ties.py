import sys
from pathlib import Path

import klayout.db as db

from .. import BuildError
from ..tech import Template, template
from .wells import ACTIV, NWELL, PSD, GdsCell, box_um, read_cell, require, run, um

CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)

# Far past any cell edge, for bands that run across the whole row
REACH = 10_000_000


def band(low: int, high: int) -> db.Region:
    return db.Region(db.Box(-REACH, low, REACH, high))


def metal1_nets(gds: GdsCell) -> db.LayoutToNetlist:
    """Metal1 nets, with each contact joined only to the Metal1 above it.

    Activ and pSD stay out of the connectivity, so a pad that reaches its
    rail only through tie diffusion forms a net of its own.
    """
    layout = gds.layout
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, gds.cell, []))
    metal1 = netlist.make_layer(layout.layer(*METAL1), "metal1")
    cont = netlist.make_layer(layout.layer(*CONT), "cont")
    netlist.connect(metal1)
    netlist.connect(metal1, cont)
    netlist.extract_netlist()
    return netlist


def probe(netlist: db.LayoutToNetlist, layer: str, x: int, y: int) -> int | None:
    net = netlist.probe_net(netlist.layer_by_name(layer), db.DPoint(x / 1000, y / 1000))
    return None if net is None else net.cluster_id


def rail_net(gds: GdsCell, netlist: db.LayoutToNetlist, name: str, y: int, problems: list[str]) -> int | None:
    """The Metal1 net of one rail, found at the middle of the cell on the rail's centre line."""
    net = probe(netlist, "metal1", gds.width // 2, y)
    if net is None:
        problems.append(f"no {name} rail on Metal1 (8/0) at x={um(gds.width // 2)} y={um(y)}")
        return None
    labels = [text for text in gds.texts(METAL1_TEXT).each() if text.string == name]
    if not labels:
        problems.append(f"no {name} label on Metal1 text (8/25)")
    for text in labels:
        point = text.position()
        if probe(netlist, "metal1", point.x, point.y) != net:
            problems.append(f"{name} label at x={um(point.x)} y={um(point.y)} is not on the {name} rail")
    return net


def strip_contacts(gds: GdsCell, low: int, high: int, in_nwell: bool) -> list[db.Box]:
    """Contacts that land on the Activ of one horizontal tie strip."""
    nwell = gds.region(NWELL)
    activ = gds.region(ACTIV) & band(low, high)
    activ = activ & nwell if in_nwell else activ - nwell
    return sorted(polygon.bbox() for polygon in gds.region(CONT).overlapping(activ).each())


def tie_diffusion(gds: GdsCell, in_nwell: bool) -> db.Region:
    """p+ tie (Activ under pSD out of NWell) or n+ tie (Activ in NWell without pSD)."""
    activ, psd, nwell = gds.region(ACTIV), gds.region(PSD), gds.region(NWELL)
    return (activ & nwell) - psd if in_nwell else (activ & psd) - nwell


def joined(netlist: db.LayoutToNetlist, contacts: list[db.Box], net: int | None, what: str,
           rail: str) -> list[str]:
    problems = []
    for box in contacts:
        centre = box.center()
        if net is None or probe(netlist, "cont", centre.x, centre.y) != net:
            problems.append(f"{what} contact at x={um(centre.x)} y={um(centre.y)} "
                            f"is not joined to the {rail} rail in Metal1")
    return problems


def check_rail_strip(gds: GdsCell, t: Template, netlist: db.LayoutToNetlist, rail: str, centre: int,
                     net: int | None) -> list[str]:
    """The rail strip is contacted in every site, and each contact is joined to its rail."""
    half = t.strip_width // 2
    contacts = strip_contacts(gds, centre - half, centre + half, in_nwell=(rail == "VDD"))
    problems = []
    for site in range(gds.sites):
        left, right = site * t.site_width, (site + 1) * t.site_width
        if not any(left <= box.center().x <= right for box in contacts):
            problems.append(f"no contact on the {rail} rail strip in site {site} (x {um(left)}..{um(right)})")
    return problems + joined(netlist, contacts, net, f"{rail} rail strip", rail)


def check_strip(gds: GdsCell, t: Template, netlist: db.LayoutToNetlist, strip: str,
                span: tuple[int, int], rail: str, net: int | None) -> list[str]:
    problems = []
    in_nwell = strip == "ntap"
    contacts = strip_contacts(gds, *span, in_nwell=in_nwell)

    # CONTACTED COLUMNS
    for column in t.contact_columns(gds.sites):
        left, right = column * t.site_width, (column + 1) * t.site_width
        if not any(left <= box.center().x <= right for box in contacts):
            problems.append(f"no contact on the middle {strip} strip in reserved column {column} "
                            f"(x {um(left)}..{um(right)})")

    # VERTICAL STRIPS
    # Each inner column's strip must join the middle strip to the rail strip
    # over its whole width and height.
    half = t.strip_width // 2
    tie = tie_diffusion(gds, in_nwell)
    low, high = (t.ntap_middle[0], t.height + half) if in_nwell else (-half, t.ptap_middle[1])
    for column, centre in zip(t.strip_columns(gds.sites), t.vertical_strips(gds.sites)[1:-1]):
        window = db.Box(centre - half, low, centre + half, high)
        if not (db.Region(window) - tie).is_empty():
            problems.append(f"no {strip} strip in reserved column {column} over {box_um(window)}")

    return problems + joined(netlist, contacts, net, strip, rail)


def check_gds(path: str | Path, cell: str | None = None, sites: int | None = None) -> list[str]:
    """Tie contacts that do not reach their rail in Metal1, and missing ties, empty when the cell is clean.

    The middle strips are contacted in column 0 and strapped to the rails,
    and joined to the rail strips by vertical tie strips in the inner
    reserved columns. The cell name defaults to the file name. Raises
    BuildError on a file that cannot be checked at all.
    """
    t = template()
    gds = read_cell(path, cell, sites, t)
    if gds.region(NWELL).is_empty():
        raise BuildError(f"{gds.name}: no NWell (31/0) in {gds.path}, so ptap and ntap cannot be told apart")
    netlist = metal1_nets(gds)
    problems: list[str] = []
    vss = rail_net(gds, netlist, "VSS", 0, problems)
    vdd = rail_net(gds, netlist, "VDD", t.height, problems)
    if vss is not None and vss == vdd:
        problems.append("VSS and VDD rails are one Metal1 net")
    problems += check_rail_strip(gds, t, netlist, "VSS", 0, vss)
    problems += check_rail_strip(gds, t, netlist, "VDD", t.height, vdd)
    problems += check_strip(gds, t, netlist, "ptap", t.ptap_middle, "VSS", vss)
    problems += check_strip(gds, t, netlist, "ntap", t.ntap_middle, "VDD", vdd)
    return problems


def require_ties(path: str | Path, cell: str | None = None, sites: int | None = None) -> None:
    require(check_gds, path, cell, sites)


def main(argv: list[str] | None = None) -> int:
    return run(argv, check_gds, "python -m emberkeep.checks.ties",
               "check that the tie strips reach their rails, in Metal1 or through the vertical tie strips")


if __name__ == "__main__":
    sys.exit(main())
