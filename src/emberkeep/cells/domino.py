from dataclasses import dataclass

from .. import BuildError
from ..geometry import CellLayout, Rect
from ..tech import GRID_NM, nm, rule_nm, template
from .intent import check_device, check_metal1, check_metal2, check_pins
from .row import contact_cuts, frame, supply_ports

# ROUTING LEVELS (nm)
# Horizontal Metal1 runs of the cell, bottom to top. FOOT runs under the
# NMOS band, DYN over it, three runs cross the middle strips and DYN runs
# again over the PMOS band. Vertical links between the NMOS and PMOS halves
# are Metal2 on a site-centre track wherever a Metal1 run is in the way.
FOOT_RUN = (440, 600)            # M1.e from the wide VSS rail
DYN_RUN_N = (1185, 1395)
LOW_CONTACT_TOP = 1005          # contacts under DYN_RUN_N
HIGH_CONTACT_BOTTOM = 780       # contacts over FOOT_RUN
PIN_PAD = (1575, 1910)          # NMOS gate pad as a pin, with room for a Via1 on track 1.68
CLK_RUN = (2090, 2300)
X_RUN = (2480, 2640)
CLK_LANDING = (2820, 3030)
PMOS_PAD_M1 = (3220, 3380)
DYN_RUN_P = (3560, 3770)
PMOS_HIGH_CONTACT_BOTTOM = 3950  # contacts over DYN_RUN_P
PAD_OFFSET = 85                 # largest offset of a gate from its pad's centre
PIN_HALF = 145                  # half width of a pin pad, a Via1 with its end cap
BAR_HALF = 105                  # half width of a vertical Metal1 bar, a Via1 with its side enclosure
VIA_HALF = 100                  # half of Magic's via1 region, one 0.19 cut with a 0.005 border
M2_END = 145                    # Metal2 past a via centre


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
    pad: str          # pin, inverter, stack_x, stack_foot, pmos
    x: int = 0        # left edge of the poly
    pad_x: int = 0    # centre of the poly contact

    @property
    def centre(self) -> int:
        return self.x + self.length // 2


@dataclass
class Column:
    net: str
    contacts: str     # low, high, any, none
    height: int = 0   # diffusion height above the band edge
    x: int = 0        # left edge of the contact (or of the gap, when uncontacted)
    width: int = 0

    @property
    def centre(self) -> int:
        return self.x + self.width // 2


def snap(value: int) -> int:
    return value - value % GRID_NM


# CHAIN PLACEMENT
def gap(column: Column, gate: Gate) -> int:
    """Contact to gate spacing; a taller column keeps Gat.d from the poly of a shorter gate."""
    space = rule_nm("Cnt_f")
    if column.height > gate.width:
        space = max(space, rule_nm("Gat_d") + rule_nm("Cnt_c"))
    return space


def place_chain(columns: list[Column], gates: list[Gate], start: int, tracks: dict[int, int],
                column_tracks: dict[int, int] | None = None) -> None:
    """Place a diffusion chain from the left edge of its first contact.

    tracks maps a gate index to the x its pad is centred on; the gate is pushed
    right until it lies within PAD_OFFSET of it. column_tracks maps a column
    index to the x its contact is centred on.
    """
    cut = template().contact
    column_tracks = column_tracks or {}
    for index, column in enumerate(columns):
        if column.contacts == "none":
            before, after = gates[index - 1], gates[index]
            # Gat.b between the gates, or Act.c from the taller gate to the step of a notch
            space = rule_nm("Gat_b")
            if before.width != after.width:
                space = max(space, rule_nm("Act_c") + rule_nm("Gat_d"))
            column.x, column.width = before.x + before.length, space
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
        # Across an uncontacted node the taller gate's diffusion stops Gat.d short of the other gate.
        if left.contacts == "none" and gates[index - 1].width < gate.width:
            x1 = left.x + rule_nm("Gat_d")
        if right.contacts == "none" and gates[index + 1].width < gate.width:
            x2 = right.x + right.width - rule_nm("Gat_d")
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
            # A tab that lifts the contact of a narrow pair of gates over FOOT_RUN.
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
    half = cut // 2 + rule_nm("Cnt_d")
    cell.add("poly", Rect(min(gate.x, gate.pad_x - half), pad[0], max(gate.x + gate.length, gate.pad_x + half), pad[1]))
    middle = (pad[0] + pad[1]) // 2
    cell.add("pc", Rect(gate.pad_x - cut // 2, middle - cut // 2, gate.pad_x + cut // 2, middle + cut // 2))


# THE CELL
def domino_or4(name: str, sizes: Sizes, stack: str | None = None) -> CellLayout:
    """Domino OR4: footed, or FDSTDL with its N2 and N3 stack from FOOT to VSS (stack="foot")."""
    t = template()
    if stack not in (None, "foot"):
        raise BuildError(f"{name}: parameter stack {stack!r} is not supported (None or 'foot')")
    widths = {field: nm(getattr(sizes, field)) for field in
              ("leg", "foot", "precharge", "keeper", "out_n", "out_p")}
    keeper_length = nm(sizes.keeper_length)
    for field in ("leg", "foot", "out_n"):
        check_device(name, field, widths[field], t.nmos_band)
    for field in ("precharge", "keeper", "out_p"):
        check_device(name, field, widths[field], t.pmos_band)
    if keeper_length < t.gate_length:
        raise BuildError(f"{name}: parameter keeper_length {sizes.keeper_length} um is below "
                         f"{t.gate_length / 1000:.3f} um")
    if stack:
        for field in ("n2", "n3"):
            widths[field] = nm(getattr(sizes, field))
            check_device(name, field, widths[field], t.nmos_band)

    cut = t.contact
    length = t.gate_length
    m1_space = rule_nm("M1_b")
    m1_end = rule_nm("M1_c1")
    nbottom, pbottom = t.nmos_band[0], t.pmos_band[0]
    rail = t.rail_width // 2
    strap_edge = t.site_width // 2 + t.strap_width // 2

    # NMOS CHAIN
    # Legs share DYN and FOOT diffusion; the footer, the output inverter and
    # the X column follow on the right. The FDSTDL stack sits on the left and
    # shares the first FOOT column with the legs.
    columns = [Column("FOOT", "low"), Column("DYN", "high"), Column("FOOT", "low"), Column("DYN", "high"),
               Column("FOOT", "low"), Column("VSS", "low"), Column("X", "any")]
    gates = [Gate("A", widths["leg"], length, "pin"), Gate("B", widths["leg"], length, "pin"),
             Gate("C", widths["leg"], length, "pin"), Gate("D", widths["leg"], length, "pin"),
             Gate("CLK", widths["foot"], length, "pin"), Gate("DYN", widths["out_n"], length, "inverter")]
    if stack:
        columns = [Column("VSS", "low"), Column("MID", "none")] + columns
        gates = [Gate("X", widths["n3"], length, "stack_x"), Gate("FOOT", widths["n2"], length, "stack_foot")] + gates
    first_leg = 2 if stack else 0
    minimum = {index: HIGH_CONTACT_BOTTOM + cut + rule_nm("Cnt_c") - nbottom
               for index, column in enumerate(columns) if column.contacts == "high"}
    minimum.update({index: cut + 2 * rule_nm("Cnt_c")
                    for index, column in enumerate(columns) if column.contacts in ("low", "any")})
    column_heights(columns, gates, minimum)

    start = strap_edge + m1_space + m1_end
    # First pass finds the pads' tracks, second places the chain on them.
    place_chain(columns, gates, start, {})
    tracks = {}
    previous = None
    for index, gate in enumerate(gates):
        if gate.pad != "pin":
            continue
        wanted = gate.centre - PAD_OFFSET
        if previous is not None:
            wanted = max(wanted, previous + t.m2_pitch)
        if index == first_leg and stack:
            # The first FOOT column rises to the FDSTDL stack's pad beside this pin.
            wanted = max(wanted, columns[index].centre + cut // 2 + m1_space + PIN_HALF)
        tracks[index] = track_at_or_after(wanted)
        previous = tracks[index]
        place_chain(columns, gates, start, tracks)
    # The inverter's pad takes the next track, where DYN's Metal2 link lands,
    # and X the one after.
    inverter = len(gates) - 1
    x_index = len(columns) - 1
    tracks[inverter] = track_at_or_after(max(gates[inverter].centre - PAD_OFFSET, previous + t.m2_pitch))
    place_chain(columns, gates, start, tracks)
    x_track = track_at_or_after(max(tracks[inverter] + t.m2_pitch, gates[inverter].x + gates[inverter].length
                                    + gap(columns[x_index], gates[inverter]) + cut // 2))
    place_chain(columns, gates, start, tracks, {x_index: x_track})
    for index in list(tracks):
        if abs(gates[index].centre - tracks[index]) > PAD_OFFSET:
            raise BuildError(f"{name}: gate {gates[index].net} drifted off its pad")
    pin_tracks = {gates[index].net: tracks[index] for index in tracks}
    t_clk = pin_tracks["CLK"]
    t_d = pin_tracks["D"]
    inverter_gate = gates[inverter]
    t_dyn = inverter_gate.pad_x       # DYN's Metal2 link
    x_half = cut // 2 + m1_end        # the X column's Metal1 half width

    # PMOS CHAIN
    # VDD, precharge (CLK), DYN, keeper (X), VDD, inverter (DYN), X. X shares
    # the NMOS X column, and every pad sits over its own gate, the inverter's
    # far enough from the X column to keep M1.b.
    pcolumns = [Column("VDD", "any"), Column("DYN", "any"), Column("VDD", "phigh"), Column("X", "any")]
    pgates = [Gate("CLK", widths["precharge"], length, "pmos"), Gate("X", widths["keeper"], keeper_length, "pmos"),
              Gate("DYN", widths["out_p"], length, "pmos")]
    pminimum = {index: cut + 2 * rule_nm("Cnt_c") for index in range(len(pcolumns))}
    pminimum[2] = PMOS_HIGH_CONTACT_BOTTOM + cut + rule_nm("Cnt_c") - pbottom
    column_heights(pcolumns, pgates, pminimum)
    place_chain(pcolumns, pgates, 0, {})
    inverter_centre = x_track - x_half - m1_space - cut // 2
    place_chain(pcolumns, pgates, inverter_centre - pgates[2].centre, {}, {3: x_track})
    if pcolumns[0].x - rule_nm("Cnt_c") < strap_edge + m1_space:
        raise BuildError(f"{name}: the PMOS chain reaches the reserved column")
    precharge, keeper, inverter_p = pgates
    # CLK climbs from its NMOS pad to the precharge pad. In the FDSTDL cell X
    # runs left to the stack, so CLK hops over X_RUN in Metal2 on its own track.
    t_hop = min((track for track in t.m2_tracks(64) if track != t_dyn),
                key=lambda track: (abs(track - precharge.pad_x), track))
    if stack and keeper.pad_x - BAR_HALF - m1_space < max(t_hop, precharge.pad_x) + PIN_HALF:
        raise BuildError(f"{name}: no room for the CLK hop beside the keeper's pad")

    # CELL OUTLINE
    right = max(columns[-1].x + cut, pcolumns[-1].x + cut) + rule_nm("Cnt_c")
    sites = -(-(right + rule_nm("Act_b") + t.strip_width // 2) // t.site_width)
    cell = frame(name, sites)
    width = t.width(sites)

    # NMOS DIFFUSION, GATES AND CONTACTS
    diffusion(cell, "ndiff", columns, gates, nbottom)
    ncontacts: dict[int, list[int]] = {}
    for index, column in enumerate(columns):
        top = nbottom + column.height - rule_nm("Cnt_c")
        if column.contacts == "low":
            ncontacts[index] = contacts(cell, "ndc", column, nbottom + rule_nm("Cnt_c"), min(top, LOW_CONTACT_TOP), name)
        elif column.contacts == "high":
            ncontacts[index] = contacts(cell, "ndc", column, HIGH_CONTACT_BOTTOM, min(top, DYN_RUN_N[1]), name)
        elif column.contacts == "any":
            ncontacts[index] = contacts(cell, "ndc", column, nbottom + rule_nm("Cnt_c"), top, name)
    for gate in gates:
        gate_poly(cell, gate, (nbottom, nbottom + gate.width), t.nmos_gate_pad, below=True)

    # PMOS DIFFUSION, GATES AND CONTACTS
    diffusion(cell, "pdiff", pcolumns, pgates, pbottom)
    pcontacts: dict[int, list[int]] = {}
    for index, column in enumerate(pcolumns):
        top = pbottom + column.height - rule_nm("Cnt_c")
        low = PMOS_HIGH_CONTACT_BOTTOM if column.contacts == "phigh" else pbottom + rule_nm("Cnt_c")
        pcontacts[index] = contacts(cell, "pdc", column, low, top, name)
    for gate in pgates:
        gate_poly(cell, gate, (pbottom, pbottom + gate.width), t.pmos_gate_pad, below=False)

    def stub(column: Column, y1: int, y2: int, half: int = cut // 2 + m1_end) -> None:
        centre = column.centre
        cell.add("metal1", Rect(centre - half, y1, centre + half, y2))

    def top_of(found: list[int]) -> int:
        return found[-1] + cut

    # NMOS METAL1
    foot_columns = [i for i, c in enumerate(columns) if c.net == "FOOT"]
    dyn_columns = [i for i, c in enumerate(columns) if c.net == "DYN"]
    half = cut // 2 + m1_end
    foot_run = Rect(columns[foot_columns[0]].centre - half, FOOT_RUN[0], columns[foot_columns[-1]].centre + half,
                    FOOT_RUN[1])
    cell.add("metal1", foot_run)
    for index in foot_columns:
        stub(columns[index], FOOT_RUN[0], top_of(ncontacts[index]))
    dyn_run = Rect(columns[dyn_columns[0]].centre - half, DYN_RUN_N[0],
                   max(t_dyn + PIN_HALF, inverter_gate.pad_x + half), DYN_RUN_N[1])
    cell.add("metal1", dyn_run)
    for index in dyn_columns:
        stub(columns[index], ncontacts[index][0], DYN_RUN_N[1])
    for index, column in enumerate(columns):
        if column.net == "VSS":
            stub(column, -rail, top_of(ncontacts[index]))

    # NMOS PADS
    pad_y = (t.nmos_gate_pad[0] + t.nmos_gate_pad[1]) // 2
    contact_y = (pad_y - cut // 2, pad_y + cut // 2)
    pins: dict[str, Rect] = {}
    for index, gate in enumerate(gates):
        if gate.pad == "pin":
            pins[gate.net] = Rect(gate.pad_x - PIN_HALF, PIN_PAD[0], gate.pad_x + PIN_HALF, PIN_PAD[1])
            cell.add("metal1", pins[gate.net])
        elif gate.pad == "inverter":
            cell.add("metal1", Rect(gate.pad_x - half, DYN_RUN_N[1] - 1, gate.pad_x + half, contact_y[1]))
    metal2(cell, t_dyn, (DYN_RUN_N[0] + DYN_RUN_N[1]) // 2, (DYN_RUN_P[0] + DYN_RUN_P[1]) // 2)

    # X COLUMN
    x_column = columns[x_index]
    px_contacts = pcontacts[3]
    x_wire = Rect(x_track - x_half, ncontacts[x_index][0], x_track + x_half, top_of(px_contacts))
    cell.add("metal1", x_wire)

    # CLK
    clk = pins["CLK"]
    cell.add("metal1", Rect(t_clk - BAR_HALF, clk.y2 - 1, t_clk + BAR_HALF, CLK_RUN[1]))
    climb = t_hop if stack else precharge.pad_x
    cell.add("metal1", Rect(min(climb, t_clk) - PIN_HALF, CLK_RUN[0], t_clk + BAR_HALF, CLK_RUN[1]))
    x_run_left = keeper.pad_x - BAR_HALF
    if stack:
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
    dyn_run_p = Rect(pcolumns[1].centre - half, DYN_RUN_P[0], max(t_dyn + PIN_HALF, inverter_p.pad_x + cut // 2),
                     DYN_RUN_P[1])
    cell.add("metal1", dyn_run_p)
    stub(pcolumns[1], DYN_RUN_P[0], top_of(pcontacts[1]))
    for index in (0, 2):
        stub(pcolumns[index], pcontacts[index][0], t.height + rail)

    # FDSTDL STACK
    if stack:
        n3, n2 = gates[0], gates[1]
        n3.pad_x = n3.centre - PAD_OFFSET
        n2.pad_x = n2.centre + PAD_OFFSET
        x_run_left = n3.pad_x - BAR_HALF
        cell.add("metal1", Rect(n3.pad_x - BAR_HALF, contact_y[0] - m1_end, n3.pad_x + BAR_HALF, X_RUN[1]))
        first_foot = columns[first_leg]
        stub(first_foot, FOOT_RUN[0], contact_y[1], cut // 2)
        cell.add("metal1", Rect(n2.pad_x - half, contact_y[0], first_foot.centre + cut // 2, contact_y[1]))
    cell.add("metal1", Rect(x_run_left, X_RUN[0], x_track + x_half, X_RUN[1]))
    for gate in gates:
        if gate.pad in ("inverter", "stack_foot"):
            cell.add("metal1", Rect(gate.pad_x - half, contact_y[0], gate.pad_x + half, contact_y[1]))
    for gate in gates:
        gate_pad(cell, gate, t.nmos_gate_pad)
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
    check_metal2(cell)
    return cell


