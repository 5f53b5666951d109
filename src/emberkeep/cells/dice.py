import itertools
from dataclasses import dataclass, field

from .. import BuildError
from ..checks.spacing import load_rules
from ..geometry import CellLayout, Rect
from ..tech import nm, rule_nm, template
from .dice_sizes import DiceSizes
from .intent import check_device, check_metal1, check_metal2, check_pins, check_tie_clearance
from .route import (BAR_HALF, DRN, DRP, LEVEL_SPAN, MA, MB, NPAD_M1, PAD_HALF, PPAD_M1, RN1, RN2, RP1, RP2, RUN_END,
                    Pad, Router, middle)
from .row import frame, supply_ports

# DEVICE ROWS (nm)
# One contact row per device: at the bottom of the NMOS band and from RP2's
# clearance upward in the PMOS band, so that the seven routing runs pass
# between the contacts and the gate pads.
NMOS_CUT = (550, 710)
PMOS_CUT_LOW = 4370
DRAIN_N_M1 = (400, 735)   # M1.b above the rail, M1.d with the via's patch
DRAIN_P_TOP = 4695
DRAIN_SLACK = 55        # a drain contact lies this close to its Metal2 track
WIDE_GAP = 315          # contact to gate: via enclosure, M1.b and a stub's half width past the slack
FIRST_CONTACT = 620     # clear of the column-0 straps
VIA_HALF = 100
M2_HALF = 100
M2_END = 145
M2_LENGTH = 720         # Mn.d over the 0.20 um width
START_STEP = 120        # step of the row start tried against the tie strips
PIN_CLEAR = 305         # last diffusion edge to a pin bar's centre, M1.b from the source Metal1
PIN_ACCESS = "(pin access)"   # holder of the Metal2 tracks kept free over the pins


@dataclass
class Gate:
    """One gate column: an NMOS and a PMOS device at the same x."""
    net_n: str
    net_p: str
    width_n: int
    width_p: int
    x: int = 0

    @property
    def centre(self) -> int:
        return self.x + template().gate_length // 2


@dataclass
class Column:
    """A contact column; net "S" is VSS in the NMOS band and VDD in the PMOS band."""
    net: str
    wide: bool = False  # keeps WIDE_GAP from its gates, so that its via clears their pad stubs
    x: int = 0          # left edge of the contact
    track: int = 0      # Metal2 track of a drain

    @property
    def centre(self) -> int:
        return self.x + template().contact // 2

    @property
    def drain(self) -> bool:
        return self.net != "S"


@dataclass
class Chain:
    columns: list[Column]
    gates: list[Gate]
    group: str | None      # node group whose drains keep the pair spacing, None for the output

    def activ(self) -> tuple[int, int]:
        enclosure = rule_nm("Cnt_c")
        return self.columns[0].x - enclosure, self.columns[-1].x + template().contact + enclosure

    def drains(self) -> list[tuple[int, int, str]]:
        """x extent of each drain's diffusion, from gate edge to gate edge."""
        left, right = self.activ()
        length = template().gate_length
        found = []
        for index, column in enumerate(self.columns):
            if not column.drain:
                continue
            low = self.gates[index - 1].x + length if index else left
            high = self.gates[index].x if index < len(self.gates) else right
            found.append((low, high, column.net))
        return found


def chain(spec: list, group: str | None) -> Chain:
    """Alternating column nets and gates: ["S", gate, "GB1", ...]."""
    columns = [Column(item[0], wide=True) if isinstance(item, tuple) else Column(item) for item in spec[0::2]]
    gates = list(spec[1::2])
    if len(columns) != len(gates) + 1:
        raise BuildError(f"chain {spec} must begin and end with a column")
    return Chain(columns, gates, group)


# PLACEMENT
def gap(column_height: int, gate_width: int) -> int:
    """Contact to gate; a column taller than the gate keeps Gat.d from its poly."""
    if column_height > gate_width:
        return rule_nm("Gat_d") + rule_nm("Cnt_c")
    return rule_nm("Cnt_f")


def heights(item: Chain, index: int) -> tuple[int, int]:
    near = item.gates[max(0, index - 1):index + 1]
    return max(g.width_n for g in near), max(g.width_p for g in near)


def column_gap(item: Chain, column: int, gate: int) -> int:
    height_n, height_p = heights(item, column)
    g = item.gates[gate]
    return max(gap(height_n, g.width_n), gap(height_p, g.width_p))


def snap(x: int, tracks: list[int]) -> tuple[int, int]:
    """Least contact x at or after x whose centre lies within DRAIN_SLACK of a track."""
    half = template().contact // 2
    centre = x + half
    for track in tracks:
        if track + DRAIN_SLACK >= centre:
            return max(x, track - DRAIN_SLACK - half), track
    raise BuildError(f"no Metal2 track after x={x} nm")


def place_chain(item: Chain, start: int, tracks: list[int]) -> None:
    t = template()
    x = start
    for index, column in enumerate(item.columns):
        if column.drain:
            x, column.track = snap(x, tracks)
        column.x = x
        if index == len(item.gates):
            break
        gate = item.gates[index]
        gate.x = column.x + t.contact + wide_gap(item, index, index)
        x = gate.x + t.gate_length + wide_gap(item, index + 1, index)


def wide_gap(item: Chain, column: int, gate: int) -> int:
    space = column_gap(item, column, gate)
    return max(space, WIDE_GAP) if item.columns[column].wide else space


def place_chain_after(item: Chain, start: int, placed: list[Chain], strips: list[int], tracks: list[int],
                      spacing: int) -> None:
    """Places a chain at the first start from `start` that keeps clear of the tie strips and keeps
    its drains `spacing` from the drains of other groups."""
    t = template()
    enclosure = rule_nm("Cnt_c")
    keep = t.strip_width // 2 + rule_nm("Act_b")
    for _ in range(200):
        place_chain(item, start, tracks)
        low, high = item.activ()
        clash = [c for c in strips if low < c + keep and high > c - keep]
        if clash:
            start = max(start + 5, clash[0] + keep + enclosure)
            continue
        shortfall = 0
        for other in placed:
            if other.group is None or item.group is None or other.group == item.group:
                continue
            for _, other_high, _ in other.drains():
                for drain_low, _, _ in item.drains():
                    shortfall = max(shortfall, spacing - (drain_low - other_high))
        if shortfall <= 0:
            return
        start += shortfall
    raise BuildError(f"cannot place a chain of {item.group}")


def arrangements(alternatives: list[list[list]]):
    """Each alternative in its own order of chains, where a chain of one or two
    devices may also turn round."""
    for specs in alternatives:
        short = [index for index, spec in enumerate(specs) if len(spec) <= 5]
        for flips in itertools.product((False, True), repeat=len(short)):
            turned = dict(zip(short, flips))
            yield [spec[::-1] if turned.get(index) else spec for index, spec in enumerate(specs)]


def place_row(groups: list[tuple], strips: list[int], tracks: list[int],
              spacing: int, start: int = FIRST_CONTACT) -> list[Chain]:
    """Groups left to right, each in the arrangement of its chains that ends first.

    A group that ends on a drain is charged the source and gate that a source end
    would have put between it and the next group."""
    t = template()
    enclosure = rule_nm("Cnt_c")
    placed: list[Chain] = []
    end_charge = t.contact + rule_nm("Cnt_f") + t.gate_length + enclosure
    for group, alternatives in groups:
        best = None
        for specs in arrangements(alternatives):
            chains = [chain(spec, group) for spec in specs]
            edge = start
            for item in chains:
                place_chain_after(item, edge, placed + chains[:chains.index(item)], strips, tracks, spacing)
                edge = item.activ()[1] + rule_nm("Act_b") + enclosure
            score = chains[-1].activ()[1] + (end_charge if chains[-1].columns[-1].drain and group else 0)
            if best is None or score < best[0]:
                best = (score, specs)
        if best is None:
            raise BuildError(f"group {group} has no arrangement")
        chains = [chain(spec, group) for spec in best[1]]
        for item in chains:
            for part in split_at_strip(item, start, placed, strips, tracks, spacing):
                place_chain_after(part, start, placed, strips, tracks, spacing)
                placed.append(part)
                start = part.activ()[1] + rule_nm("Act_b") + enclosure
    return placed


def split_at_strip(item: Chain, start: int, placed: list[Chain], strips: list[int], tracks: list[int],
                   spacing: int) -> list[Chain]:
    """A chain that a tie strip would push on is split at a source column, so that its
    first part fills the room before the strip."""
    t = template()
    keep = t.strip_width // 2 + rule_nm("Act_b")
    place_chain_after(item, start, placed, strips, tracks, spacing)
    pushed = item.activ()[0]
    place_chain(item, start, tracks)
    if pushed <= item.activ()[0]:
        return [item]
    ahead = [c - keep for c in strips if c - keep >= item.activ()[0]]
    if not ahead:
        return [item]
    for index in range(len(item.columns) - 2, 0, -1):
        column = item.columns[index]
        if column.net != "S":
            continue
        head = Chain(item.columns[:index + 1], item.gates[:index], item.group)
        tail = Chain([Column("S", wide=column.wide)] + item.columns[index + 1:], item.gates[index:], item.group)
        place_chain(head, start, tracks)
        if head.activ()[1] <= ahead[0]:
            return [head, tail]
    return [item]


@dataclass
class Plan:
    """A DICE cell: node groups in row order, nets to route in order, and pins."""
    name: str
    groups: list[tuple]      # group (None for the output), alternative chain sets in row order
    route_order: list[str]
    pins: dict[str, str]                  # pin -> direction
    preferred: dict[str, int] = field(default_factory=dict)   # net -> run level
    spacing: int = 0         # least distance between drains of different groups, nm
    chains: list[Chain] = field(default_factory=list)   # as placed


def place(plan: Plan) -> int:
    """Places every chain and returns the width in sites.

    The tie strips stand at fixed columns, so the row is tried from each start
    in one strip period and the narrowest placement is kept."""
    t = template()
    period = t.reserved_column_step * t.site_width
    best = None
    for offset in range(0, period, START_STEP):
        sites = place_from(plan, FIRST_CONTACT + offset)
        if best is None or sites < best[0]:
            best = (sites, offset)
    return place_from(plan, FIRST_CONTACT + best[1])


def place_from(plan: Plan, start: int) -> int:
    t = template()
    # The inner reserved columns depend on the width, which depends on them.
    sites = 12
    for _ in range(10):
        tracks = t.m2_tracks(400)
        strips = [c * t.site_width + t.site_width // 2 for c in t.strip_columns(sites)]
        plan.chains = place_row(plan.groups, strips, tracks, plan.spacing, start)
        right = max(item.activ()[1] for item in plan.chains)
        needed = -(-(right + t.strip_width // 2 + rule_nm("Act_b")) // t.site_width)
        # Every pin stands on its own track after the last device, clear of the
        # drain columns' Metal2, which the LEF makes a blockage.
        bars = pin_tracks(plan, t.m2_tracks(400))
        if bars:
            needed = max(needed, -(-(bars[-1] + RUN_END + t.side_clearance) // t.site_width))
        if needed == sites:
            return sites
        sites = needed
    raise BuildError(f"{plan.name}: the width does not settle")


def pin_tracks(plan: Plan, tracks: list[int]) -> list[int]:
    """The tracks of the pin bars, the first ones clear of the last device."""
    last = max(item.activ()[1] for item in plan.chains)
    return [x for x in tracks if x >= last + PIN_CLEAR][:len(plan.pins)]


def build(plan: Plan) -> CellLayout:
    t = template()
    name = plan.name
    sites = place(plan)
    for item in plan.chains:
        for g in item.gates:
            check_device(name, f"{g.net_n} NMOS", g.width_n, t.nmos_band)
            check_device(name, f"{g.net_p} PMOS", g.width_p, t.pmos_band)
            if t.pmos_band[0] + g.width_p < PMOS_CUT_LOW + t.contact + rule_nm("Cnt_c"):
                raise BuildError(f"{name}: PMOS gated by {g.net_p} is {g.width_p / 1000:.3f} um wide, too narrow "
                                 f"for a contact above the routing runs")
            if NMOS_CUT[1] + rule_nm("Cnt_c") > t.nmos_band[0] + g.width_n:
                raise BuildError(f"{name}: NMOS gated by {g.net_n} is {g.width_n / 1000:.3f} um wide, too narrow "
                                 f"for its contact")

    width = t.width(sites)
    tracks = t.m2_tracks(sites)

    # ROUTING
    gates = [g for item in plan.chains for g in item.gates]
    router, drains, bars = route_cell(plan, gates, tracks, width, list(plan.route_order))

    # DRAWING
    cell = frame(name, sites)
    draw_devices(cell, plan.chains)
    draw_routes(cell, router, gates, bars)
    for pin, direction in plan.pins.items():
        x = bars[pin]
        cell.port(pin, "signal", direction, Rect(x - RUN_END, LEVEL_SPAN[MA][0], x + RUN_END, LEVEL_SPAN[MB][1]))
    supply_ports(cell)
    for net, columns in drains.items():
        if net in plan.pins:
            continue
        column = columns[0]
        cell.label(net, "metal1", Rect(column.centre - 80, NMOS_CUT[0], column.centre + 80, NMOS_CUT[1]))
    check_pins(cell)
    check_metal1(cell)
    check_metal2(cell)
    check_tie_clearance(cell)
    return cell


ROUTE_PASSES = 40


def route_cell(plan: Plan, gates: list[Gate], tracks: list[int], width: int, order: list[str]):
    t = template()
    name = plan.name
    pads = [Pad(g.net_n, "n", g.centre) for g in gates] + [Pad(g.net_p, "p", g.centre) for g in gates]
    router = Router(tracks, pads, left=FIRST_CONTACT + 100, right=width - RUN_END - t.side_clearance,
                    preferred=dict(plan.preferred))
    terminals: dict[str, list[list]] = {}
    drains: dict[str, list[Column]] = {}
    for item in plan.chains:
        for column in item.columns:
            if column.drain:
                nodes = router.fix_m2_column(column.net, column.track, DRN, DRP)
                router.fixed_vias.add((column.net, DRN, column.track))
                router.fixed_vias.add((column.net, DRP, column.track))
                terminals.setdefault(column.net, []).append(nodes)
                drains.setdefault(column.net, []).append(column)
    for index, pad in enumerate(pads):
        terminals.setdefault(pad.net, []).append([("pad", index, pad.x)])
    bars: dict[str, int] = {}
    free = pin_tracks(plan, tracks)
    if len(free) < len(plan.pins):
        raise BuildError(f"{name}: {len(free)} tracks after the last device for pins {', '.join(plan.pins)}")
    for pin, x in zip(plan.pins, free):
        terminals.setdefault(pin, []).append(router.fix_bar(pin, x, MA, MB))
        # The pin's track stays free of Metal2, where the block's router lands its via.
        router.fix_m2_column(PIN_ACCESS, x, DRN, DRP)
        bars[pin] = x
    missing = [net for net, groups in terminals.items() if len(groups) > 1 and net not in order]
    if missing:
        raise BuildError(f"{name}: nets {', '.join(missing)} are not in the route order")
    for net in order:
        if not terminals.get(net):
            raise BuildError(f"{name}: net {net} has no terminals")
    try:
        router.route(terminals, order, ROUTE_PASSES)
    except BuildError as error:
        raise BuildError(f"{name}: {error}") from None
    return router, drains, bars


def draw_devices(cell: CellLayout, chains: list[Chain]) -> None:
    t = template()
    cut = t.contact
    length = t.gate_length
    enclosure = rule_nm("Cnt_c")
    end_cap = rule_nm("Gat_c")
    in_poly = rule_nm("Cnt_d")
    rail = t.rail_width // 2
    nbottom, pbottom = t.nmos_band[0], t.pmos_band[0]
    cut_pitch = cut + rule_nm("Cnt_b")
    for item in chains:
        for index, g in enumerate(item.gates):
            left, right = item.columns[index], item.columns[index + 1]
            cell.add("ndiff", Rect(left.x - enclosure, nbottom, right.x + cut + enclosure, nbottom + g.width_n))
            cell.add("pdiff", Rect(left.x - enclosure, pbottom, right.x + cut + enclosure, pbottom + g.width_p))
            cell.add("poly", Rect(g.x, nbottom - end_cap, g.x + length, t.nmos_gate_pad[0]))
            cell.add("poly", Rect(g.x, t.pmos_gate_pad[1], g.x + length, pbottom + g.width_p + end_cap))
            for pad in (t.nmos_gate_pad, t.pmos_gate_pad):
                half = cut // 2 + in_poly
                cell.add("poly", Rect(g.centre - half, pad[0], g.centre + half, pad[1]))
                centre = (pad[0] + pad[1]) // 2
                cell.add("pc", Rect(g.centre - cut // 2, centre - cut // 2, g.centre + cut // 2, centre + cut // 2))
        for index, column in enumerate(item.columns):
            _, height_p = heights(item, index)
            x1, x2 = column.x, column.x + cut
            cell.add("ndc", Rect(x1, NMOS_CUT[0], x2, NMOS_CUT[1]))
            top = pbottom + height_p - enclosure
            y = PMOS_CUT_LOW
            cuts = []
            while y + cut <= top:
                cell.add("pdc", Rect(x1, y, x2, y + cut))
                cuts.append(y)
                y += cut_pitch
            wide = (x1 - 50, x2 + 50)
            if column.drain:
                # Drain Metal1 reaches M1.d with the via's patch: down towards the
                # rail in the NMOS band, up over the diffusion in the PMOS band.
                cell.add("metal1", Rect(wide[0], DRAIN_N_M1[0], wide[1], NMOS_CUT[1]))
                cell.add("metal1", Rect(wide[0], cuts[0], wide[1], max(cuts[-1] + cut, DRAIN_P_TOP)))
            else:
                cell.add("metal1", Rect(wide[0], -rail, wide[1], NMOS_CUT[1]))
                cell.add("metal1", Rect(wide[0], cuts[0], wide[1], t.height + rail))


def draw_routes(cell: CellLayout, router: Router, gates: list[Gate], bars: dict[str, int]) -> None:
    m1, m2, vias, verticals, stubs = router.shapes()

    # RUNS
    by_run: dict[tuple[str, int], list[int]] = {}
    for (level, x), net in m1.items():
        by_run.setdefault((net, level), []).append(x)
    for (net, level), xs in sorted(by_run.items()):
        xs.sort()
        low, high = LEVEL_SPAN[level]
        pieces = [[xs[0], xs[0]]]
        for x in xs[1:]:
            if x - pieces[-1][1] < router.ext(x) + router.ext(pieces[-1][1]) + rule_nm("M1_b") or \
                    adjacent(router, pieces[-1][1], x):
                pieces[-1][1] = x
            else:
                pieces.append([x, x])
        for x1, x2 in pieces:
            inside = [x for x in xs if x1 <= x <= x2]
            cell.add("metal1", Rect(min(x - router.ext(x) for x in inside), low,
                                    max(x + router.ext(x) for x in inside), high))

    # PADS, STUBS AND GATE JOINS
    for g in gates:
        for span in (NPAD_M1, PPAD_M1):
            cell.add("metal1", Rect(g.centre - PAD_HALF, span[0], g.centre + PAD_HALF, span[1]))
    for net, index, level in sorted(stubs):
        pad = router.pads[index]
        span = NPAD_M1 if pad.band == "n" else PPAD_M1
        run = LEVEL_SPAN[level]
        cell.add("metal1", Rect(pad.x - BAR_HALF, min(span[0], run[0]), pad.x + BAR_HALF, max(span[1], run[1])))
    for net, low, high, x in sorted(verticals):
        half = RUN_END if bars.get(net) == x else BAR_HALF
        cell.add("metal1", Rect(x - half, middle(low), x + half, middle(high)))

    # METAL2 AND VIAS
    by_track: dict[tuple[str, int], list[int]] = {}
    for (level, x), net in m2.items():
        if net != PIN_ACCESS:
            by_track.setdefault((net, x), []).append(level)
    for (net, x), levels in sorted(by_track.items()):
        levels.sort()
        runs = [[levels[0], levels[0]]]
        for level in levels[1:]:
            if level == runs[-1][1] + 1:
                runs[-1][1] = level
            else:
                runs.append([level, level])
        for low, high in runs:
            y1, y2 = middle(low) - M2_END, middle(high) + M2_END
            if y2 - y1 < M2_LENGTH:
                grow = M2_LENGTH - (y2 - y1)
                y1 -= grow // 2
                y2 += grow - grow // 2
            cell.add("metal2", Rect(x - M2_HALF, y1, x + M2_HALF, y2))
    for net, level, x in sorted(vias):
        y = middle(level)
        cell.add("via1", Rect(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))
        if level == DRN:
            cell.add("metal1", Rect(x - RUN_END, DRAIN_N_M1[0], x + RUN_END, LEVEL_SPAN[DRN][1]))
        elif level == DRP:
            cell.add("metal1", Rect(x - RUN_END, LEVEL_SPAN[DRP][0], x + RUN_END, DRAIN_P_TOP))


def adjacent(router: Router, x1: int, x2: int) -> bool:
    index = router.xs.index(x1)
    return index + 1 < len(router.xs) and router.xs[index + 1] == x2


# THE LATCH
def latch_plan(name: str, sizes: DiceSizes) -> Plan:
    """The four node groups in the order X1 to X4, then the output stage.

    The run given to each long net below, and the place of X3's load, hold for
    this order only."""
    def gate(net_n: str, net_p: str, role: str) -> Gate:
        return Gate(net_n, net_p, nm(getattr(sizes, f"{role}_n")), nm(getattr(sizes, f"{role}_p")))

    def x(node: int) -> str:
        return f"X{(node - 1) % 4 + 1}"

    order = (1, 2, 3, 4)
    groups = []
    for position, n in enumerate(order):
        gb, g, di, xn = f"GB{n}", f"G{n}", f"DI{n}", f"X{n}"
        g1 = gate("GATE", "GATE", "clock")
        g2 = gate(gb, gb, "clock")
        g5 = gate(g, gb, "pass")
        g6 = gate(x(n + 1), x(n - 1), "loop")
        # The pass gate sits between its data inverter and the clock pair, so that
        # Gn and GBn reach it without crossing a foreign gate, and the loop device
        # stands alone at the group's end on a second column of its node.
        clock = [(g, "wide"), g2, ("S", "wide"), g1, gb]
        loop = [(xn, "wide"), g6, "S"]
        if n % 2:
            # X1 and X3 take D through a buffer whose middle net is the group's own.
            db = f"DB{n}"
            g3 = gate("D", "D", "data")
            g4 = gate(db, db, "data")
            alternatives = [[["S", g3, db], ["S", g4, di, g5, xn], clock, loop]]
        else:
            g4 = gate("D", "D", "data")
            alternatives = [[["S", g4, di, g5, xn], clock, loop]]
        # X3 and X4 mirror X1 and X2, so that every loop device stands at the end
        # facing the neighbour whose node it takes through the gap.
        if position >= len(order) // 2:
            alternatives = [[spec[::-1] for spec in specs[::-1]] for specs in alternatives]
        groups.append((xn, alternatives))
    out1 = gate("X1", "X1", "out1")
    out3 = gate("X3", "X3", "out1")
    out2 = gate("NQ", "NQ", "out2")
    # The load of X3 stands after the third group, so that X3 need not cross the fourth.
    groups.insert(3, (None, [[["NQ3", out3, "S"]]]))
    groups.append((None, [[["S", out1, ("NQ", "wide")], ["S", out2, ("Q", "wide")]]]))
    route_order = ["X1", "X4", "GATE", "D", "X2", "X3"]
    for n in order:
        route_order += [f"GB{n}", f"G{n}"] + ([f"DB{n}"] if n % 2 else [])
    route_order += ["NQ", "Q"]
    preferred = {"GATE": RN2, "D": RP1, "X4": RN1, "X1": RP2, "X2": MB, "X3": MB}
    rules = load_rules(name)
    plan = Plan(name, groups, route_order, {"D": "input", "GATE": "input", "Q": "output"}, preferred,
                spacing=rules.limit)
    check_groups(plan, rules.groups)
    return plan


def check_groups(plan: Plan, groups: dict[str, list[str]]) -> None:
    """The drains of each group of the plan are exactly the nets of that node group in the hardening rules."""
    drawn: dict[str, set[str]] = {}
    for group, alternatives in plan.groups:
        for specs in alternatives:
            for spec in specs:
                for item in spec[0::2]:
                    net = item[0] if isinstance(item, tuple) else item
                    if net != "S":
                        drawn.setdefault(group, set()).add(net)
    drawn.pop(None, None)
    if set(drawn) != set(groups):
        raise BuildError(f"{plan.name}: node groups {sorted(drawn)} in the generator, {sorted(groups)} in "
                         f"tech/hardening.toml")
    for group, nets in groups.items():
        if drawn[group] != set(nets):
            raise BuildError(f"{plan.name}: group {group} drains {sorted(drawn[group])} in the generator, "
                             f"{sorted(nets)} in tech/hardening.toml")


def dice_latch(name: str, sizes: DiceSizes) -> CellLayout:
    return build(latch_plan(name, sizes))
