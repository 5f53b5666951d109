from dataclasses import dataclass

from .. import BuildError
from ..geometry import CellLayout, Rect
from ..tech import GRID_NM, nm, rule_nm, template
from .intent import check_device, check_metal1, check_metal2, check_pins, check_tie_clearance
from .row import contact_cuts, frame, supply_ports

# ROUTING LEVELS (nm)
# Horizontal Metal1 runs of the cell, bottom to top: DYN under the NMOS band,
# FOOT over it, CLK, X and a CLK landing across the middle strips, and DYN
# over the PMOS band. The two DYN runs are joined by Metal2 links on their
# own site-centre tracks, which cross every run between them.
DYN_RUN_N = (440, 650)           # M1.e from the wide VSS rail; tall enough for a Via1
FOOT_RUN = (1185, 1395)
LOW_CONTACT_TOP = 1005           # contacts under FOOT_RUN
HIGH_CONTACT_BOTTOM = 830        # contacts over DYN_RUN_N
PIN_PAD = (1575, 1910)           # NMOS gate pad as a pin, with room for a Via1 on track 1.68
CLK_RUN = (2090, 2300)
X_RUN = (2480, 2640)
CLK_LANDING = (2820, 3030)
PMOS_PAD_M1 = (3220, 3380)
DYN_RUN_P = (3560, 3770)
PMOS_HIGH_CONTACT_BOTTOM = 3950  # contacts over DYN_RUN_P
PAD_OFFSET = 85                  # largest offset of a gate from its pad's centre
PIN_HALF = 145                   # half width of a pin pad, a Via1 with its end cap
BAR_HALF = 105                   # half width of a vertical Metal1 bar, a Via1 with its side enclosure
VIA_HALF = 100                   # half of Magic's via1 region, one 0.19 cut with a 0.005 border
M2_END = 145                     # Metal2 past a via centre


@dataclass(frozen=True)
class Sizes:
    """Channel widths in um; every length is the template's except the keeper's."""

    leg: float
    foot: float
    precharge: float
    keeper: float
    out_n: float
    out_p: float
    keeper_length: float = 0.13
    n2: float = 0.0
    n3: float = 0.0


@dataclass
class Gate:
    net: str
    width: int
    length: int
    pad: str          # pin, footer, inverter, stack_x, stack_foot, pmos
    x: int = 0        # left edge of the poly
    pad_x: int = 0    # centre of the poly contact

    @property
    def centre(self) -> int:
        return self.x + self.length // 2


@dataclass
class Column:
    net: str
    contacts: str     # low, high, any, phigh (over DYN_RUN_P), none
    height: int = 0   # diffusion height above the band edge
    x: int = 0        # left edge of the contact (or of the gap, when uncontacted)
    width: int = 0

    @property
    def centre(self) -> int:
        return self.x + self.width // 2


# CHAIN PLACEMENT
def gap(column: Column, gate: Gate) -> int:
    """Contact to gate spacing; a taller column keeps Gat.d from the poly of a shorter gate."""
    space = rule_nm("Cnt_f")
    if column.height > gate.width:
        space = max(space, rule_nm("Gat_d") + rule_nm("Cnt_c"))
    return space


def place_chain(columns: list[Column], gates: list[Gate], start: int, tracks: dict[int, int],
                column_tracks: dict[int, int] | None = None, least_x: dict[int, int] | None = None) -> None:
    """Place a diffusion chain from the left edge of its first contact.

    tracks maps a gate index to the x its pad is centred on; the gate is pushed
    right until it lies within PAD_OFFSET of it. column_tracks maps a column
    index to the x its contact is centred on, and least_x a gate index to the
    least x of its left edge.
    """
    cut = template().contact
    column_tracks = column_tracks or {}
    least_x = least_x or {}
    for index, column in enumerate(columns):
        if column.contacts == "none":
            before, after = gates[index - 1], gates[index]
            if before.width != after.width:
                raise BuildError(f"gates {before.net} and {after.net} differ in width across an uncontacted node")
            column.x, column.width = before.x + before.length, rule_nm("Gat_b")
        else:
            x = start if index == 0 else gates[index - 1].x + gates[index - 1].length + gap(column, gates[index - 1])
            if index in column_tracks:
                wanted = column_tracks[index] - cut // 2
                if wanted < x:
                    raise BuildError(f"column {column.net} cannot reach its track at {column_tracks[index]} nm")
                x = wanted
            column.x, column.width = x, cut
        if index == len(gates):
            break
        gate = gates[index]
        gate.x = column.x + column.width + (gap(column, gate) if column.contacts != "none" else 0)
        gate.x = max(gate.x, least_x.get(index, gate.x))
        target = tracks.get(index)
        if target is None:
            gate.pad_x = gate.centre
            continue
        if gate.centre < target - PAD_OFFSET:
            gate.x += target - PAD_OFFSET - gate.centre
        if gate.centre > target + PAD_OFFSET:
            raise BuildError(f"gate {gate.net} at {gate.centre} nm is past its pad at {target} nm")
        gate.pad_x = target


def track_at_or_after(x: int) -> int:
    t = template()
    if x <= t.m2_offset:
        return t.m2_offset
    steps = -(-(x - t.m2_offset) // t.m2_pitch)
    return t.m2_offset + steps * t.m2_pitch


# DRAWING HELPERS
def via(cell: CellLayout, x: int, y: int) -> None:
    cell.add("via1", Rect(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))


def metal2(cell: CellLayout, x: int, y1: int, y2: int) -> None:
    """A Metal2 link on track x between two vias at y1 and y2."""
    low, high = sorted((y1, y2))
    cell.add("metal2", Rect(x - VIA_HALF, low - M2_END, x + VIA_HALF, high + M2_END))
    via(cell, x, y1)
    via(cell, x, y2)


def diffusion(cell: CellLayout, kind: str, columns: list[Column], gates: list[Gate], bottom: int) -> None:
    """One rectangle per gate, from the far edge of one contact to the far edge of the next."""
    enclosure = rule_nm("Cnt_c")
    for index, gate in enumerate(gates):
        left, right = columns[index], columns[index + 1]
        x1 = left.x - enclosure if left.contacts != "none" else left.x
        x2 = right.x + right.width + enclosure if right.contacts != "none" else right.x + right.width
        if left.contacts != "none" and left.height > gate.width:
            x1 = max(x1, (gates[index - 1].x + gates[index - 1].length + rule_nm("Gat_d")) if index else x1)
        if right.contacts != "none" and right.height > gate.width and index + 1 < len(gates):
            x2 = min(x2, gates[index + 1].x - rule_nm("Gat_d"))
        cell.add(kind, Rect(x1, bottom, x2, bottom + gate.width))
    for index, column in enumerate(columns):
        if column.contacts == "none":
            continue
        tallest = max(gate.width for gate in gates[max(0, index - 1):index + 1])
        if column.height > tallest:
            # A tab that lifts the contact of a narrow pair of gates over a Metal1 run.
            neighbours = gates[max(0, index - 1):index + 1]
            x1 = (neighbours[0].x + neighbours[0].length + rule_nm("Gat_d")) if index else column.x - enclosure
            x2 = (gates[index].x - rule_nm("Gat_d")) if index < len(gates) else column.x + column.width + enclosure
            cell.add(kind, Rect(x1, bottom, x2, bottom + column.height))


def column_heights(columns: list[Column], gates: list[Gate], minimum: dict[int, int]) -> None:
    for index, column in enumerate(columns):
        neighbours = gates[max(0, index - 1):index + 1]
        column.height = max([gate.width for gate in neighbours] + [minimum.get(index, 0)])


def contacts(cell: CellLayout, kind: str, column: Column, low: int, high: int, name: str) -> list[int]:
    cut = template().contact
    found = contact_cuts(low, high, cut)
    if not found:
        raise BuildError(f"{name}: no room for a contact on {column.net} between {low} and {high} nm")
    for y in found:
        cell.add(kind, Rect(column.x, y, column.x + cut, y + cut))
    return found


def gate_poly(cell: CellLayout, gate: Gate, channel: tuple[int, int], pad: tuple[int, int], below: bool) -> None:
    """Gate from its end cap to its pad row; the pad follows once its place is known."""
    end_cap = rule_nm("Gat_c")
    if below:
        cell.add("poly", Rect(gate.x, channel[0] - end_cap, gate.x + gate.length, pad[0]))
    else:
        cell.add("poly", Rect(gate.x, pad[1], gate.x + gate.length, channel[1] + end_cap))


def gate_pad(cell: CellLayout, gate: Gate, pad: tuple[int, int]) -> None:
    cut = template().contact
    left, right = pad_bar(gate)
    cell.add("poly", Rect(left, pad[0], right, pad[1]))
    middle = (pad[0] + pad[1]) // 2
    cell.add("pc", Rect(gate.pad_x - cut // 2, middle - cut // 2, gate.pad_x + cut // 2, middle + cut // 2))


def check_pad_row(name: str, row: str, bars: list[tuple[int, int]]) -> None:
    """The poly bars of one pad row, each from its gate to its contact's pad, keep Gat.b apart."""
    space = rule_nm("Gat_b")
    ordered = sorted(bars)
    for (_, right), (left, _) in zip(ordered, ordered[1:]):
        if left - right < space:
            raise BuildError(f"{name}: {row} gate pads end at {right} nm and start at {left} nm, under Gat.b")


def pad_bar(gate: Gate) -> tuple[int, int]:
    half = template().contact // 2 + rule_nm("Cnt_d")
    return min(gate.x, gate.pad_x - half), max(gate.x + gate.length, gate.pad_x + half)


# THE CELL
def domino_or4(name: str, sizes: Sizes, stack: str | None = None) -> CellLayout:
    """Domino OR4: footed, or FDSTDL with its N2 and N3 stack from DYN to VSS (stack="dyn")."""
    t = template()
    if stack not in (None, "dyn"):
        raise BuildError(f"{name}: parameter stack {stack!r} is not supported (None or 'dyn')")
    fields = ["leg", "foot", "precharge", "keeper", "out_n", "out_p"] + (["n2", "n3"] if stack else [])
    widths = {field: nm(getattr(sizes, field)) for field in fields}
    keeper_length = nm(sizes.keeper_length)
    for field in (field for field in fields if field != "foot"):
        check_device(name, field, widths[field], t.pmos_band if field in ("precharge", "keeper", "out_p")
                     else t.nmos_band)
    if stack and widths["n2"] != widths["n3"]:
        raise BuildError(f"{name}: parameters n2 {sizes.n2} um and n3 {sizes.n3} um differ; MID has no contact, "
                         "so the stack takes one width")
    if keeper_length < t.gate_length:
        raise BuildError(f"{name}: parameter keeper_length {sizes.keeper_length} um is below "
                         f"{t.gate_length / 1000:.3f} um")

    cut = t.contact
    length = t.gate_length
    enclosure = rule_nm("Cnt_c")
    m1_space = rule_nm("M1_b")
    m1_end = rule_nm("M1_c1")
    half = cut // 2 + m1_end          # Metal1 over a contact with its end caps across
    nbottom, pbottom = t.nmos_band[0], t.pmos_band[0]
    rail = t.rail_width // 2
    strap_edge = t.site_width // 2 + t.strap_width // 2
    pitch = t.m2_pitch

    # NMOS CHAIN
    # The legs share DYN and FOOT diffusion with DYN at both ends, so the
    # FDSTDL stack bridges the last DYN column to the footer's first VSS
    # column (the footed gate leaves a gap there). The two footer fingers
    # share one FOOT column and one pad, and the inverter shares the second
    # VSS column. DYN runs under the legs and FOOT over them, so the VSS
    # columns stay out of DYN's span and N2's pad drops onto FOOT.
    legs = [Column("DYN", "low"), Column("FOOT", "high"), Column("DYN", "low"), Column("FOOT", "high"),
            Column("DYN", "low")]
    leg_gates = [Gate(net, widths["leg"], length, "pin") for net in "ABCD"]
    if widths["foot"] % (2 * GRID_NM):
        raise BuildError(f"{name}: parameter foot {sizes.foot} um does not split into two fingers on the grid")
    finger = widths["foot"] // 2
    check_device(name, "foot finger", finger, t.nmos_band)
    footer = [Column("VSS", "low"), Column("FOOT", "high"), Column("VSS", "low"), Column("X", "any")]
    footer_gates = [Gate("CLK", finger, length, "footer"), Gate("CLK", finger, length, "footer"),
                    Gate("DYN", widths["out_n"], length, "inverter")]
    if stack:
        columns = legs + [Column("MID", "none")] + footer
        gates = leg_gates + [Gate("FOOT", widths["n2"], length, "stack_foot"),
                             Gate("X", widths["n3"], length, "stack_x")] + footer_gates
        chains = [(columns, gates)]
    else:
        chains = [(legs, leg_gates), (footer, footer_gates)]
    low_height = cut + 2 * enclosure
    high_height = HIGH_CONTACT_BOTTOM + cut + enclosure - nbottom
    for chain, chain_gates in chains:
        column_heights(chain, chain_gates, {index: high_height if column.contacts == "high" else low_height
                                            for index, column in enumerate(chain) if column.contacts != "none"})
    first, first_gates = chains[0]

    # DYN's first link lands on DYN_RUN_N left of A, clear of the reserved
    # column's strap, and the pads of A to D take the next tracks.
    start = strap_edge + m1_space + m1_end
    t_left = track_at_or_after(strap_edge + m1_space + PIN_HALF)
    tracks: dict[int, int] = {}
    for index in range(4):
        place_chain(first, first_gates, start, tracks)
        wanted = max(first_gates[index].centre - PAD_OFFSET, (tracks[index - 1] if index else t_left) + pitch)
        tracks[index] = track_at_or_after(wanted)
    place_chain(first, first_gates, start, tracks)
    t_d = tracks[3]

    # The second chain follows after Act.b, unless the stack joins them.
    if stack:
        tail, tail_gates, offset = first, first_gates, len(leg_gates) + 2
        n2, n3 = first_gates[4], first_gates[5]
    else:
        tail, tail_gates, offset = footer, footer_gates, 0
    tail_tracks = dict(tracks) if stack else {}

    def place_tail(column_tracks: dict[int, int] | None = None, least: dict[int, int] | None = None) -> None:
        if stack:
            place_chain(tail, tail_gates, start, tail_tracks, column_tracks, least)
        else:
            island = legs[-1].x + cut + enclosure + rule_nm("Act_b") + enclosure
            place_chain(tail, tail_gates, island, tail_tracks, column_tracks, least)

    # The footer's merged pad keeps Gat.b from its left neighbour's pad and
    # sits on the track nearest its FOOT column.
    pad_half = cut // 2 + rule_nm("Cnt_d")
    left_pad = (n3.centre + PAD_OFFSET if stack else t_d) + pad_half
    least = {}
    if stack:
        # N2's pad moves left towards D's and keeps Gat.b from it.
        least[4] = t_d + 2 * pad_half + rule_nm("Gat_b") + PAD_OFFSET - length // 2
    place_tail(least=least)
    fingers = tail_gates[offset:offset + 2]
    t_clk = track_at_or_after(max(t_d + pitch, tail[offset + 1].centre - pitch // 2,
                                  left_pad + rule_nm("Gat_b") + pad_half))
    inverter = offset + 2
    t_inv = track_at_or_after(max(t_clk + pitch, tail_gates[inverter].centre - PAD_OFFSET - pitch // 2))
    for gate in fingers:
        gate.pad_x = t_clk
    if stack:
        # N2 and N3 face each other across MID, so their pads move apart.
        n2.pad_x = n2.centre - PAD_OFFSET
        n3.pad_x = n3.centre + PAD_OFFSET

    # The inverter's poly contact keeps Gat.b from the footer's pad, and its
    # Metal1 reaches over to the via of DYN's link on t_inv. X takes the next
    # track that keeps M1.b from that pad.
    footer_right = max(fingers[1].x + length, t_clk + pad_half)
    inverter_gate = tail_gates[inverter]
    inverter_gate.pad_x = max(t_inv, footer_right + rule_nm("Gat_b") + pad_half)
    inverter_pad = Rect(min(t_inv, inverter_gate.pad_x) - PIN_HALF, PIN_PAD[0],
                        max(t_inv, inverter_gate.pad_x) + PIN_HALF, PIN_PAD[1])
    x_index = len(tail) - 1
    t_x = track_at_or_after(max(t_inv + pitch, inverter_pad.x2 + m1_space + half,
                                inverter_gate.x + length + gap(tail[x_index], inverter_gate) + cut // 2))
    # Placing the X column moves no gate, but resets the pads of gates without a track.
    pads = {id(gate): gate.pad_x for gate in tail_gates}
    place_tail({x_index: t_x}, least)
    for gate in tail_gates:
        gate.pad_x = pads[id(gate)]
    x_half = half

    # PMOS CHAIN
    # VDD, precharge (CLK), DYN, keeper (X), VDD, inverter (DYN), X. X shares
    # the NMOS X column, every pad sits over its own gate, the inverter's far
    # enough from the X column to keep M1.b, and both VDD columns keep their
    # contacts over DYN's run.
    # With the stack, X runs left to N3, so the keeper goes first and CLK hops
    # over X_RUN beside the precharge.
    pcolumns = [Column("VDD", "phigh"), Column("DYN", "any"), Column("VDD", "phigh"), Column("X", "any")]
    pgates = [Gate("CLK", widths["precharge"], length, "pmos"), Gate("X", widths["keeper"], keeper_length, "pmos"),
              Gate("DYN", widths["out_p"], length, "pmos")]
    if stack:
        pgates[0], pgates[1] = pgates[1], pgates[0]
    phigh = PMOS_HIGH_CONTACT_BOTTOM + cut + enclosure - pbottom
    column_heights(pcolumns, pgates, {0: phigh, 1: low_height, 2: phigh, 3: low_height})
    place_chain(pcolumns, pgates, 0, {})
    inverter_centre = t_x - x_half - m1_space - cut // 2
    place_chain(pcolumns, pgates, inverter_centre - pgates[2].centre, {}, {3: t_x})
    if pcolumns[0].x - enclosure < strap_edge + m1_space:
        raise BuildError(f"{name}: the PMOS chain reaches the reserved column")
    precharge, keeper, inverter_p = (pgates[1], pgates[0], pgates[2]) if stack else pgates

    # CLK climbs from its pad to the precharge pad on CLK_RUN. Where X_RUN
    # reaches left of the precharge, CLK hops over it in Metal2.
    x_run_left = min(keeper.pad_x, n3.pad_x if stack else keeper.pad_x) - BAR_HALF
    hop = precharge.pad_x + BAR_HALF + m1_space > x_run_left
    t_hop = None
    if hop:
        t_hop = min((x for x in t.m2_tracks(64) if x not in (t_left, t_inv)),
                    key=lambda x: (abs(x - precharge.pad_x), x))
        landing = (min(t_hop, precharge.pad_x) - PIN_HALF, max(t_hop, precharge.pad_x) + PIN_HALF)
        if not (keeper.pad_x + BAR_HALF + m1_space <= landing[0] or landing[1] + m1_space <= keeper.pad_x - BAR_HALF):
            raise BuildError(f"{name}: no room for the CLK hop beside the keeper's pad")
    climb = t_hop if hop else precharge.pad_x
    if stack and min(climb, t_clk) - PIN_HALF - m1_space < n3.pad_x + BAR_HALF:
        raise BuildError(f"{name}: CLK_RUN would cross the bar of N3")

    # CELL OUTLINE
    right = max(tail[-1].x + cut, pcolumns[-1].x + cut) + enclosure
    sites = -(-(right + rule_nm("Act_b") + t.strip_width // 2) // t.site_width)
    cell = frame(name, sites)

    def stub(x: int, y1: int, y2: int, half_width: int = half) -> None:
        cell.add("metal1", Rect(x - half_width, y1, x + half_width, y2))

    # NMOS DIFFUSION, GATES AND CONTACTS
    found: dict[int, list[int]] = {}
    for chain, chain_gates in chains:
        diffusion(cell, "ndiff", chain, chain_gates, nbottom)
        for column in chain:
            top = nbottom + column.height - enclosure
            if column.contacts == "low":
                found[id(column)] = contacts(cell, "ndc", column, nbottom + enclosure, min(top, LOW_CONTACT_TOP), name)
            elif column.contacts == "high":
                found[id(column)] = contacts(cell, "ndc", column, HIGH_CONTACT_BOTTOM, min(top, FOOT_RUN[1]), name)
            elif column.contacts == "any":
                found[id(column)] = contacts(cell, "ndc", column, nbottom + enclosure, top, name)
        for gate in chain_gates:
            gate_poly(cell, gate, (nbottom, nbottom + gate.width), t.nmos_gate_pad, below=True)

    # PMOS DIFFUSION, GATES AND CONTACTS
    diffusion(cell, "pdiff", pcolumns, pgates, pbottom)
    for column in pcolumns:
        low = PMOS_HIGH_CONTACT_BOTTOM if column.contacts == "phigh" else pbottom + enclosure
        found[id(column)] = contacts(cell, "pdc", column, low, pbottom + column.height - enclosure, name)
    for gate in pgates:
        gate_poly(cell, gate, (pbottom, pbottom + gate.width), t.pmos_gate_pad, below=False)

    def low_end(column: Column) -> int:
        return found[id(column)][0]

    def high_end(column: Column) -> int:
        return found[id(column)][-1] + cut

    # NMOS METAL1
    all_columns = [column for chain, _ in chains for column in chain]
    dyn_columns = [column for column in all_columns if column.net == "DYN"]
    dyn_run = Rect(t_left - PIN_HALF, DYN_RUN_N[0], dyn_columns[-1].centre + half, DYN_RUN_N[1])
    cell.add("metal1", dyn_run)
    for column in dyn_columns:
        stub(column.centre, DYN_RUN_N[0], high_end(column))
    foot_columns = [column for column in all_columns if column.net == "FOOT"]
    foot_run = Rect(foot_columns[0].centre - half, FOOT_RUN[0], foot_columns[-1].centre + half, FOOT_RUN[1])
    cell.add("metal1", foot_run)
    for column in foot_columns:
        stub(column.centre, low_end(column), FOOT_RUN[1])
    for column in all_columns:
        if column.net == "VSS":
            stub(column.centre, -rail, high_end(column))

    # NMOS PADS
    pad_y = (t.nmos_gate_pad[0] + t.nmos_gate_pad[1]) // 2
    contact_y = (pad_y - cut // 2, pad_y + cut // 2)
    pins = {gate.net: Rect(gate.pad_x - PIN_HALF, PIN_PAD[0], gate.pad_x + PIN_HALF, PIN_PAD[1])
            for gate in leg_gates}
    pins["CLK"] = Rect(t_clk - PIN_HALF, PIN_PAD[0], t_clk + PIN_HALF, PIN_PAD[1])
    for rect in pins.values():
        cell.add("metal1", rect)
    cell.add("metal1", inverter_pad)
    metal2(cell, t_left, (DYN_RUN_N[0] + DYN_RUN_N[1]) // 2, (DYN_RUN_P[0] + DYN_RUN_P[1]) // 2)
    metal2(cell, t_inv, pad_y, (DYN_RUN_P[0] + DYN_RUN_P[1]) // 2)
    if stack:
        cell.add("metal1", Rect(n2.pad_x - half, FOOT_RUN[1] - 1, n2.pad_x + half, contact_y[1]))
        cell.add("metal1", Rect(n3.pad_x - BAR_HALF, contact_y[0] - m1_end, n3.pad_x + BAR_HALF, X_RUN[1]))

    # X COLUMN AND X_RUN
    x_wire = Rect(t_x - x_half, low_end(tail[-1]), t_x + x_half, high_end(pcolumns[3]))
    cell.add("metal1", x_wire)
    cell.add("metal1", Rect(x_run_left, X_RUN[0], t_x + x_half, X_RUN[1]))

    # CLK
    cell.add("metal1", Rect(t_clk - BAR_HALF, PIN_PAD[1] - 1, t_clk + BAR_HALF, CLK_RUN[1]))
    cell.add("metal1", Rect(min(climb, t_clk) - PIN_HALF, CLK_RUN[0], max(climb, t_clk) + PIN_HALF, CLK_RUN[1]))
    if hop:
        cell.add("metal1", Rect(min(t_hop, precharge.pad_x) - PIN_HALF, CLK_LANDING[0],
                                max(t_hop, precharge.pad_x) + PIN_HALF, CLK_LANDING[1]))
        metal2(cell, t_hop, (CLK_RUN[0] + CLK_RUN[1]) // 2, (CLK_LANDING[0] + CLK_LANDING[1]) // 2)
        cell.add("metal1", Rect(precharge.pad_x - BAR_HALF, CLK_LANDING[1] - 1, precharge.pad_x + BAR_HALF,
                                PMOS_PAD_M1[0] + 1))
    else:
        cell.add("metal1", Rect(precharge.pad_x - BAR_HALF, CLK_RUN[0], precharge.pad_x + BAR_HALF,
                                PMOS_PAD_M1[0] + 1))

    # PMOS PADS AND METAL1
    for gate in (precharge, keeper):
        cell.add("metal1", Rect(gate.pad_x - half, PMOS_PAD_M1[0], gate.pad_x + half, PMOS_PAD_M1[1]))
    cell.add("metal1", Rect(keeper.pad_x - BAR_HALF, X_RUN[0], keeper.pad_x + BAR_HALF, PMOS_PAD_M1[0] + 1))
    cell.add("metal1", Rect(inverter_p.pad_x - cut // 2, PMOS_PAD_M1[0] - m1_end, inverter_p.pad_x + cut // 2,
                            DYN_RUN_P[0] + 1))
    dyn_run_p = Rect(t_left - PIN_HALF, DYN_RUN_P[0], max(t_inv + PIN_HALF, inverter_p.pad_x + cut // 2),
                     DYN_RUN_P[1])
    cell.add("metal1", dyn_run_p)
    stub(pcolumns[1].centre, DYN_RUN_P[0], high_end(pcolumns[1]))
    for column in (pcolumns[0], pcolumns[2]):
        stub(column.centre, low_end(column), t.height + rail)

    # POLY PADS
    footer_bar = (min(fingers[0].x, t_clk - pad_half), max(fingers[1].x + length, t_clk + pad_half))
    check_pad_row(name, "NMOS", [pad_bar(gate) for _, chain_gates in chains for gate in chain_gates
                                 if gate.pad != "footer"] + [footer_bar])
    check_pad_row(name, "PMOS", [pad_bar(gate) for gate in pgates])
    for gate in [gate for _, chain_gates in chains for gate in chain_gates if gate.pad != "footer"]:
        gate_pad(cell, gate, t.nmos_gate_pad)
    cell.add("poly", Rect(footer_bar[0], t.nmos_gate_pad[0], footer_bar[1], t.nmos_gate_pad[1]))
    cell.add("pc", Rect(t_clk - cut // 2, contact_y[0], t_clk + cut // 2, contact_y[1]))
    for gate in pgates:
        gate_pad(cell, gate, t.pmos_gate_pad)

    # PORTS AND NODES
    for net in ("A", "B", "C", "D", "CLK"):
        cell.port(net, "signal", "input", pins[net])
    cell.port("X", "signal", "output", x_wire)
    supply_ports(cell)
    cell.label("DYN", "metal1", dyn_run)
    cell.label("FOOT", "metal1", foot_run)
    check_pins(cell)
    check_metal1(cell)
    check_tie_clearance(cell)
    check_metal2(cell)
    return cell
