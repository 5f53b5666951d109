import argparse
import math
import shlex
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import klayout.db as db

from .. import BuildError, project_root
from ..tech import load_toml
from .ties import CONT, METAL1, METAL1_TEXT
from .wells import ACTIV, GATPOLY, NWELL, PSD, GdsCell, read_cell, um

VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)

# Label layer, the conductor it names and how messages call it
LABELS = (
    (METAL1_TEXT, "metal1", "Metal1 text (8/25)"),
    (METAL2_TEXT, "metal2", "Metal2 text (10/25)"),
)

PROGRAM = "python -m emberkeep.checks.spacing"


# RULES
@dataclass(frozen=True)
class Rules:
    cell: str
    limit: int                    # nm
    groups: dict[str, list[str]]  # node name to its nets

    def pairs(self) -> list[tuple[str, str, str, str]]:
        """Every sensitive pair as (group, net, group, net)."""
        found = []
        for (first, first_nets), (second, second_nets) in combinations(self.groups.items(), 2):
            found += [(first, a, second, b) for a in first_nets for b in second_nets]
        return found


def hardening_file() -> Path:
    return project_root() / "tech" / "hardening.toml"


def load_rules(cell: str, path: str | Path | None = None) -> Rules:
    path = Path(path) if path else hardening_file()
    raw = load_toml(path)
    try:
        limit_um = raw["spacing"]["min_pair_um"]
    except (KeyError, TypeError):
        raise BuildError(f"{path}: no min_pair_um in [spacing]") from None
    if isinstance(limit_um, bool) or not isinstance(limit_um, (int, float)) or limit_um <= 0:
        raise BuildError(f"{path}: min_pair_um = {limit_um!r} is not a positive length in um")

    table = raw.get("pairs", {})
    if cell not in table:
        raise BuildError(f"{cell}: no node groups under [pairs] in {path}")
    groups = table[cell]
    if not isinstance(groups, dict) or not groups:
        raise BuildError(f"{cell}: [pairs] in {path} gives no node groups, so the cell has no sensitive pairs")
    if len(groups) < 2:
        raise BuildError(f"{cell}: [pairs] in {path} gives one node group, and a pair needs two")

    owner: dict[str, str] = {}
    for group, nets in groups.items():
        if not isinstance(nets, list) or not nets or not all(isinstance(net, str) and net for net in nets):
            raise BuildError(f"{cell}: node group {group} in {path} is not a list of net names")
        for net in nets:
            if net in owner:
                where = "twice in group" if owner[net] == group else f"in groups {owner[net]} and"
                raise BuildError(f"{cell}: net {net} is {where} {group} in {path}")
            owner[net] = group
    return Rules(cell, round(limit_um * 1000), {group: list(nets) for group, nets in groups.items()})


def meets_limit(spacing: int, limit: int) -> bool:
    """True when a spacing in nm keeps the rule; both rounded down to the nm, so no rounding can pass a short gap."""
    return spacing >= limit


# CONNECTIVITY
def connectivity(gds: GdsCell) -> tuple[db.LayoutToNetlist, db.Region]:
    """Nets through diffusion, Cont, GatPoly, Metal1, Via1 and Metal2, and the drain diffusion layer.

    Drain diffusion is NMOS and PMOS Activ outside GatPoly, so a gate splits
    its strip. Tie diffusion (p+ outside NWell, n+ in NWell) is left out
    because it only ever carries VDD or VSS.
    """
    layout = gds.layout
    gds.cell.flatten(True)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, gds.cell, []))

    def layer(info: tuple[int, int], name: str) -> db.Region:
        return netlist.make_layer(layout.layer(*info), name)

    activ, nwell, psd = layer(ACTIV, "activ"), layer(NWELL, "nwell"), layer(PSD, "psd")
    gatpoly, cont = layer(GATPOLY, "gatpoly"), layer(CONT, "cont")
    metal1, via1, metal2 = layer(METAL1, "metal1"), layer(VIA1, "via1"), layer(METAL2, "metal2")

    nmos = (activ - nwell) - psd
    pmos = activ & nwell & psd
    diffusion = (nmos + pmos) - gatpoly
    netlist.register(diffusion, "diffusion")

    for conductor in (diffusion, gatpoly, cont, metal1, via1, metal2):
        netlist.connect(conductor)
    netlist.connect(diffusion, cont)
    netlist.connect(gatpoly, cont)
    netlist.connect(cont, metal1)
    netlist.connect(metal1, via1)
    netlist.connect(via1, metal2)
    netlist.extract_netlist()
    return netlist, diffusion


def to_nm(gds: GdsCell, region: db.Region) -> db.Region:
    factor = gds.layout.dbu * 1000
    return region if abs(factor - 1) < 1e-9 else region.transformed(db.ICplxTrans(factor))


def labelled_nets(gds: GdsCell, netlist: db.LayoutToNetlist, names: list[str]) -> dict[str, db.Net]:
    """The one net under every label of each name; raise on a label off metal, split or shared."""
    found: dict[str, dict[int, tuple[db.Net, str]]] = {name: {} for name in names}
    for text_layer, conductor, title in LABELS:
        for text in gds.texts(text_layer).each():
            if text.string not in found:
                continue
            point = text.position()
            where = f"at x={um(point.x)} y={um(point.y)}"
            net = netlist.probe_net(netlist.layer_by_name(conductor), db.DPoint(point.x / 1000, point.y / 1000))
            if net is None:
                raise BuildError(f"{gds.name}: label {text.string} on {title} {where} lies on no "
                                 f"{conductor.capitalize()} shape")
            found[text.string].setdefault(net.cluster_id, (net, where))

    nets: dict[str, db.Net] = {}
    owner: dict[int, str] = {}
    for name, pieces in found.items():
        if not pieces:
            raise BuildError(f"{gds.name}: no label {name} on {LABELS[0][2]} or {LABELS[1][2]} in {gds.path}")
        if len(pieces) > 1:
            places = ", ".join(where for _, where in pieces.values())
            raise BuildError(f"{gds.name}: labels {name} lie on {len(pieces)} separate nets ({places})")
        (cluster, (net, _)), = pieces.items()
        if cluster in owner:
            raise BuildError(f"{gds.name}: {owner[cluster]} and {name} are one net")
        owner[cluster] = name
        nets[name] = net
    return nets


def drains(gds: GdsCell, names: list[str]) -> dict[str, db.Region]:
    netlist, diffusion = connectivity(gds)
    found = {}
    for name, net in labelled_nets(gds, netlist, names).items():
        region = to_nm(gds, netlist.shapes_of_net(net, diffusion, True)).merged()
        if region.is_empty():
            raise BuildError(f"{gds.name}: net {name} has no drain diffusion "
                             "(no Activ outside GatPoly is contacted to it)")
        found[name] = region
    return found


# DISTANCE
def point_to_segment(point: db.Point, start: db.Point, end: db.Point) -> int:
    """Squared distance in nm^2, rounded down."""
    px, py = point.x - start.x, point.y - start.y
    sx, sy = end.x - start.x, end.y - start.y
    length = sx * sx + sy * sy
    along = px * sx + py * sy
    if length == 0 or along <= 0:
        return px * px + py * py
    if along >= length:
        qx, qy = point.x - end.x, point.y - end.y
        return qx * qx + qy * qy
    return ((px * px + py * py) * length - along * along) // length


def edge_to_edge(first: db.Edge, second: db.Edge) -> int:
    # Two edges of separate polygons that cross mean overlap, which the caller handles.
    return min(point_to_segment(first.p1, second.p1, second.p2), point_to_segment(first.p2, second.p1, second.p2),
               point_to_segment(second.p1, first.p1, first.p2), point_to_segment(second.p2, first.p1, first.p2))


def spacing_nm(first: db.Region, second: db.Region) -> int:
    """Least Euclidean edge-to-edge distance of two regions in nm, rounded down; 0 where they touch."""
    if not (first & second).is_empty():
        return 0
    polygons = [(polygon.bbox(), list(polygon.each_edge())) for polygon in first.each()]
    others = [(polygon.bbox(), list(polygon.each_edge())) for polygon in second.each()]
    least = None
    for box, edges in polygons:
        for other_box, other_edges in others:
            # Skip polygons whose boxes are already further apart than the least so far
            dx = max(other_box.left - box.right, box.left - other_box.right, 0)
            dy = max(other_box.bottom - box.top, box.bottom - other_box.top, 0)
            if least is not None and dx * dx + dy * dy >= least:
                continue
            for edge in edges:
                for other in other_edges:
                    squared = edge_to_edge(edge, other)
                    if least is None or squared < least:
                        least = squared
    return math.isqrt(least)


# EXTRACTED NETLIST
def netlist_nets(path: str | Path, cell: str) -> set[str]:
    """Net names of one subcircuit of a SPICE netlist, in lower case."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BuildError(f"{cell}: {path}: cannot read the extracted netlist ({error.strerror})") from None
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    nets: set[str] = set()
    inside = found = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
            found = found or inside
            words = words[1:]
        elif key == ".ends":
            inside = False
            continue
        elif key.startswith("."):
            continue
        if inside:
            # Model names and values land here too, which is harmless for a membership test
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    if not found:
        raise BuildError(f"{cell}: {path} holds no subcircuit {cell}")
    return nets


def check_netlist(rules: Rules, path: str | Path) -> None:
    """Every group net must be a net of the extracted cell, so the labels measured are the circuit's."""
    nets = netlist_nets(path, rules.cell)
    missing = [net for group in rules.groups.values() for net in group if net.lower() not in nets]
    if missing:
        raise BuildError(f"{rules.cell}: the extracted netlist {path} has no net {', '.join(missing)}")


# MEASUREMENT
@dataclass(frozen=True)
class Pair:
    groups: tuple[str, str]
    nets: tuple[str, str]
    spacing: int  # nm, rounded down


@dataclass(frozen=True)
class Spacing:
    cell: str
    path: Path
    limit: int
    pairs: list[Pair]  # in the order of the rules

    def closest_first(self) -> list[Pair]:
        return sorted(self.pairs, key=lambda pair: pair.spacing)

    def least(self) -> Pair:
        return min(self.pairs, key=lambda pair: pair.spacing)

    def group_pairs(self) -> list[Pair]:
        """The closest net pair of each pair of node groups, in the order of the groups."""
        closest: dict[tuple[str, str], Pair] = {}
        for pair in self.pairs:
            if pair.groups not in closest or pair.spacing < closest[pair.groups].spacing:
                closest[pair.groups] = pair
        return list(closest.values())


def measure(path: str | Path, cell: str, rules: Rules) -> Spacing:
    """Every sensitive pair of a cell's GDS with its drain spacing; raise on anything that cannot be measured."""
    gds = read_cell(path, cell)
    regions = drains(gds, [net for nets in rules.groups.values() for net in nets])
    pairs = [Pair((first, second), (a, b), spacing_nm(regions[a], regions[b]))
             for first, a, second, b in rules.pairs()]
    return Spacing(cell, Path(path), rules.limit, pairs)


# OUTPUT
def shown(path: Path) -> str:
    try:
        return str(path.resolve().relative_to(project_root()))
    except ValueError:
        return str(path)


def verdict(pair: Pair, limit: int) -> str:
    return "met" if meets_limit(pair.spacing, limit) else f"below {um(limit)}"


def figure(result: Spacing) -> str:
    return f"{result.cell}_min_pair_um = {um(result.least().spacing)}"


def columns(rows: list[list[str]]) -> list[int]:
    return [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]


def text_table(rows: list[list[str]]) -> list[str]:
    widths = columns(rows)
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def rst_table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = columns([header, *rows])
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def report(results: list[Spacing], command: str) -> str:
    lines = [f"# {command}"]
    for result in results:
        least = result.least()
        lines += ["", f"{result.cell} from {shown(result.path)}, limit {um(result.limit)} um"]
        rows = [["groups", "spacing_um", "nets", "rule"]]
        for pair in result.group_pairs():
            rows.append([" ".join(pair.groups), um(pair.spacing), " ".join(pair.nets), verdict(pair, result.limit)])
        rows.append(["least", um(least.spacing), " ".join(least.nets), verdict(least, result.limit)])
        lines += text_table(rows)
    return "\n".join(lines) + "\n"


def pairs_document(results: list[Spacing], rules: list[Rules], command: str) -> str:
    limit = um(results[0].limit)
    lines = [
        f".. Generated by {command}",
        "",
        "Sensitive pair spacing",
        "======================",
        "",
        "Each storage node of a DICE cell owns a group of nets: the node itself and the local clock,",
        "reset and data buffer outputs that drive only its devices. Every net of one group forms a",
        "sensitive pair with every net of another group, and the drain diffusions of the two nets of",
        f"a pair must lie at least {limit} um apart, edge to edge (``tech/hardening.toml``). A drain",
        "diffusion is any Activ outside GatPoly that is contacted to the net, and the distance is the",
        "least Euclidean one between any two of them, rounded down to the nanometre. The figures below",
        "were measured from the GDS by the command on the first line of this file.",
    ]
    for result, rule in zip(results, rules):
        least = result.least()
        lines += ["", result.cell, "-" * len(result.cell), "",
                  f"Measured from ``{shown(result.path)}``. The least spacing is {um(least.spacing)} um, "
                  f"between {least.nets[0]} and {least.nets[1]} ({verdict(least, result.limit)}).", ""]
        lines += rst_table(["Group", "Nets"], [[group, ", ".join(nets)] for group, nets in rule.groups.items()])
        lines += ["", "Closest net pair of each pair of node groups:", ""]
        lines += rst_table(["Groups", "Nets", "Spacing (um)", "Rule"],
                           [[" ".join(pair.groups), " ".join(pair.nets), um(pair.spacing), verdict(pair, result.limit)]
                            for pair in result.group_pairs()])
        lines += ["", f"Every net pair, closest first ({len(result.pairs)} pairs):", ""]
        lines += rst_table(["Net", "Group", "Net", "Group", "Spacing (um)", "Rule"],
                           [[pair.nets[0], pair.groups[0], pair.nets[1], pair.groups[1], um(pair.spacing),
                             verdict(pair, result.limit)] for pair in result.closest_first()])
    return "\n".join(lines) + "\n"


def write(path: str, text: str) -> None:
    target = Path(path)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=PROGRAM, description="least drain spacing of the sensitive net pairs "
                                     "of DICE cells, measured from their GDS")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", help="GDS of a single cell (default build/gds/CELL.gds)")
    parser.add_argument("--rules", help="hardening rules (default tech/hardening.toml)")
    parser.add_argument("--netlist", metavar="FILE", help="extracted SPICE netlist that must hold every group net")
    parser.add_argument("--report", metavar="FILE", help="write the closest pair of each pair of node groups")
    parser.add_argument("--pairs", metavar="FILE", help="write every net pair, closest first, as reStructuredText")
    words = list(sys.argv[1:] if argv is None else argv)
    args = parser.parse_args(words)
    if args.gds and len(args.cells) > 1:
        parser.error("--gds names the GDS of one cell only")
    command = shlex.join([*PROGRAM.split(), *words])

    results, rules = [], []
    try:
        for cell in args.cells:
            rule = load_rules(cell, args.rules)
            path = Path(args.gds) if args.gds else project_root() / "build" / "gds" / f"{cell}.gds"
            results.append(measure(path, cell, rule))
            rules.append(rule)
            if args.netlist:
                check_netlist(rule, args.netlist)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(figure(result))
    if args.report:
        write(args.report, report(results, command))
    if args.pairs:
        write(args.pairs, pairs_document(results, rules, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
