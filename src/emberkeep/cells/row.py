from ..geometry import CellLayout, Rect
from ..tech import GRID_NM, rule_nm, template


def contact_cuts(span_low: int, span_high: int, size: int) -> list[int]:
    """Lower edges of the most contacts of one column that fit a span, centred in it."""
    pitch = size + rule_nm("Cnt_b")
    room = span_high - span_low
    if room < size:
        return []
    count = (room - size) // pitch + 1
    used = size + (count - 1) * pitch
    start = span_low + (room - used) // 2
    start -= start % GRID_NM
    return [start + k * pitch for k in range(count)]


def frame(name: str, sites: int) -> CellLayout:
    """Rails, ring strips, supply straps and NWell of the template."""
    t = template()
    width = t.width(sites)
    cell = CellLayout(name, sites, width, t.height)
    half = t.strip_width // 2
    cut = t.contact
    top = t.height

    # RAILS
    rail = t.rail_width // 2
    vss = Rect(0, -rail, width, rail)
    vdd = Rect(0, top - rail, width, top + rail)
    cell.add("metal1", vss)
    cell.add("metal1", vdd)

    # RING STRIPS
    ptap_low, ptap_high = t.ptap_middle
    ntap_low, ntap_high = t.ntap_middle
    if sites == 1:
        # One site: each strip is one solid band, because two edge strips
        # 0.18 um apart would break Act.b and pSD.b.
        cell.add("psd", Rect(-half, -half, width + half, ptap_high))
        cell.add("nsd", Rect(-half, ntap_low, width + half, top + half))
    else:
        cell.add("psd", Rect(0, -half, width, half))
        cell.add("nsd", Rect(0, top - half, width, top + half))
        cell.add("psd", Rect(0, ptap_low, width, ptap_high))
        cell.add("nsd", Rect(0, ntap_low, width, ntap_high))
        for edge in (0, width):
            cell.add("psd", Rect(edge - half, -half, edge + half, ptap_high))
            cell.add("nsd", Rect(edge - half, ntap_low, edge + half, top + half))

    # INNER RESERVED COLUMNS
    # Uncontacted vertical strips tie the middle strips through diffusion to
    # the rail strips, which are contacted at every site, and leave the
    # column free for Metal1.
    for centre in t.vertical_strips(sites)[1:-1]:
        cell.add("psd", Rect(centre - half, -half, centre + half, ptap_high))
        cell.add("nsd", Rect(centre - half, ntap_low, centre + half, top + half))

    # RAIL STRIP CONTACTS, EVERY SITE
    for site in range(sites):
        centre = site * t.site_width + t.site_width // 2
        cell.add("psc", Rect(centre - cut // 2, -cut // 2, centre + cut // 2, cut // 2))
        cell.add("nsc", Rect(centre - cut // 2, top - cut // 2, centre + cut // 2, top + cut // 2))

    # MIDDLE STRIP CONTACTS AND SUPPLY STRAPS
    # The pads are joined to their rails in Metal1 so that the middle strips
    # are tied by metal, not through tie diffusion from the rail strips.
    strap = t.strap_width // 2
    for column in t.contact_columns(sites):
        centre = column * t.site_width + t.site_width // 2
        middle_p = (ptap_low + ptap_high) // 2
        middle_n = (ntap_low + ntap_high) // 2
        cell.add("psc", Rect(centre - cut // 2, middle_p - cut // 2, centre + cut // 2, middle_p + cut // 2))
        cell.add("nsc", Rect(centre - cut // 2, middle_n - cut // 2, centre + cut // 2, middle_n + cut // 2))
        cell.add("metal1", Rect(centre - strap, -rail, centre + strap, ptap_high))
        cell.add("metal1", Rect(centre - strap, ntap_low, centre + strap, top + rail))

    # NWELL
    cell.add("nwell", Rect(-t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, t.nwell_top))

    cell.rails = {"VSS": vss, "VDD": vdd}
    return cell


def supply_ports(cell: CellLayout) -> None:
    """Rail ports, after the signal ports so that the order follows the schematic."""
    cell.port("VDD", "power", "inout", cell.rails["VDD"])
    cell.port("VSS", "ground", "inout", cell.rails["VSS"])

