from .. import BuildError
from ..geometry import CellLayout, Rect
from ..tech import nm, rule_nm, template
from .row import contact_cuts, frame, supply_ports
from .intent import check_device, check_metal1, check_pins, check_tie_clearance


def inverter(name: str, fingers: int, nmos_width: float, pmos_width: float) -> CellLayout:
    """Inverter with a shared drain in the middle: S G D G S."""
    t = template()
    if fingers != 2:
        raise BuildError(f"{name}: parameter fingers {fingers} is not supported (only 2)")
    wn, wp = nm(nmos_width), nm(pmos_width)
    check_device(name, "nmos_width", wn, t.nmos_band)
    check_device(name, "pmos_width", wp, t.pmos_band)

    cut = t.contact
    length = t.gate_length
    to_gate = rule_nm("Cnt_f")
    in_diff = rule_nm("Cnt_c")
    m1_space = rule_nm("M1_b")
    m1_over = rule_nm("M1_c1")
    in_poly = rule_nm("Cnt_d")
    end_cap = rule_nm("Gat_c")
    act_space = rule_nm("Act_b")
    half_strip = t.strip_width // 2
    wire = t.pad

    # COLUMNS
    # The input column and the left source keep M1.b from the strap of
    # reserved column 0 rather than merging with it, because a merged source
    # and strap is Metal1 wider than 0.30 um (M1.e) at the cell side.
    strap_edge = t.site_width // 2 + t.strap_width // 2
    to_source = cut // 2 + to_gate + length + to_gate + cut
    drain = max(strap_edge + m1_space + wire + m1_space + wire // 2,
                strap_edge + m1_space + m1_over + to_source)
    reach = to_source + in_diff
    active = (drain - reach, drain + reach)
    sites = -(-(active[1] + act_space + half_strip) // t.site_width)
    if active[0] - act_space < half_strip:
        raise BuildError(f"{name}: diffusion starts {active[0]} nm from the edge, inside Act.b of the edge strip")

    cell = frame(name, sites)
    gates = [drain - cut // 2 - to_gate - length, drain + cut // 2 + to_gate]
    sources = [gates[0] - to_gate - cut, gates[1] + length + to_gate]
    if gates[0] < t.first_gate_from_edge:
        raise BuildError(f"{name}: first gate {gates[0]} nm from the edge, under {t.first_gate_from_edge} nm")

    # The input column runs over the left source, so contacts keep M1.b
    # from the gate pads.
    nmos = Rect(active[0], t.nmos_band[0], active[1], t.nmos_band[0] + wn)
    pmos = Rect(active[0], t.pmos_band[0], active[1], t.pmos_band[0] + wp)
    nmos_cuts = contact_cuts(nmos.y1 + in_diff, min(nmos.y2 - in_diff, t.nmos_gate_pad[0] - m1_space), cut)
    pmos_cuts = contact_cuts(max(pmos.y1 + in_diff, t.pmos_gate_pad[1] + m1_space), pmos.y2 - in_diff, cut)
    if not nmos_cuts or not pmos_cuts:
        raise BuildError(f"{name}: a finger is too narrow for one contact")

    # DIFFUSION AND CONTACTS
    cell.add("ndiff", nmos)
    cell.add("pdiff", pmos)
    for x in (sources[0], drain - cut // 2, sources[1]):
        for y in nmos_cuts:
            cell.add("ndc", Rect(x, y, x + cut, y + cut))
        for y in pmos_cuts:
            cell.add("pdc", Rect(x, y, x + cut, y + cut))

    # GATES AND GATE PADS
    input_wire = Rect(drain - wire // 2 - m1_space - wire, t.nmos_gate_pad[0],
                      drain - wire // 2 - m1_space, t.pmos_gate_pad[1])
    for x in gates:
        cell.add("poly", Rect(x, nmos.y1 - end_cap, x + length, t.nmos_gate_pad[0]))
        cell.add("poly", Rect(x, t.pmos_gate_pad[1], x + length, pmos.y2 + end_cap))
    for pad in (t.nmos_gate_pad, t.pmos_gate_pad):
        cell.add("poly", Rect(input_wire.x1, pad[0], gates[1] + length, pad[1]))
        middle = (pad[0] + pad[1]) // 2
        left = input_wire.x1 + in_poly
        cell.add("pc", Rect(left, middle - cut // 2, left + cut, middle + cut // 2))

    # METAL1
    # Source wires enclose their contacts by M1.c1 across the finger and end
    # flush along it, which keeps them short of the gate pads.
    rail = t.rail_width // 2
    for x in sources:
        cell.add("metal1", Rect(x - m1_over, -rail, x + cut + m1_over, nmos_cuts[-1] + cut))
        cell.add("metal1", Rect(x - m1_over, pmos_cuts[0], x + cut + m1_over, t.height + rail))
    output_wire = Rect(drain - wire // 2, nmos_cuts[0] - m1_over, drain + wire // 2, pmos_cuts[-1] + cut + m1_over)
    cell.add("metal1", output_wire)
    cell.add("metal1", input_wire)

    # PORTS
    cell.port("A", "signal", "input", input_wire)
    cell.port("Y", "signal", "output", output_wire)
    supply_ports(cell)
    check_pins(cell)
    check_metal1(cell)
    check_tie_clearance(cell)
    return cell
