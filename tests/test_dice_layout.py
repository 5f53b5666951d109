from dataclasses import replace
from pathlib import Path

import pytest

from emberkeep import BuildError
from emberkeep.cells import dice
from emberkeep.cells.dice import Gate, check_groups, chain, latch_plan, place, place_chain
from emberkeep.cells.dice_sizes import LATCH
from emberkeep.cells.route import MA, MB, MC, RN1, RN2, Pad, Router, path_vias
from emberkeep.cells.intent import check_pins
from emberkeep.checks import spacing
from emberkeep.geometry import Rect
from emberkeep.tech import template

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def latch():
    return dice.dice_latch("ek_dice_dlhq_1", LATCH)


@pytest.fixture(scope="module")
def placed():
    plan = latch_plan("ek_dice_dlhq_1", LATCH)
    return plan, place(plan)


# PLACEMENT
def test_drains_of_different_groups_keep_the_rule(placed):
    plan, _ = placed
    least = min(low_b - high_a
                for a in plan.chains for b in plan.chains
                if a.group and b.group and a.group != b.group
                for _, high_a, _ in a.drains() for low_b, _, _ in b.drains() if low_b >= high_a)
    assert least >= 2000


def test_no_diffusion_in_a_strip_keep_out(placed):
    plan, sites = placed
    t = template()
    keep = t.strip_width // 2 + 210
    for column in t.strip_columns(sites):
        centre = column * t.site_width + t.site_width // 2
        for item in plan.chains:
            low, high = item.activ()
            assert high <= centre - keep or low >= centre + keep


def test_drain_contacts_sit_on_their_tracks(placed):
    plan, _ = placed
    for item in plan.chains:
        for column in item.columns:
            if column.drain:
                assert abs(column.centre - column.track) <= dice.DRAIN_SLACK
                assert (column.track - template().m2_offset) % template().m2_pitch == 0


def test_wide_column_keeps_its_gap():
    gates = [Gate("A", "A", 300, 1100), Gate("B", "B", 300, 1100)]
    item = chain([("N", "wide"), gates[0], "S", gates[1], "M"], "X1")
    place_chain(item, 1000, template().m2_tracks(40))
    assert gates[0].x - (item.columns[0].x + template().contact) >= dice.WIDE_GAP
    assert gates[1].x - (item.columns[1].x + template().contact) == 110


def test_groups_must_match_the_hardening_rules(placed):
    plan, _ = placed
    groups = spacing.load_rules("ek_dice_dlhq_1").groups
    check_groups(plan, groups)
    with pytest.raises(BuildError, match="group X2 drains"):
        check_groups(plan, {**groups, "X2": groups["X2"] + ["Q"]})
    with pytest.raises(BuildError, match="node groups"):
        check_groups(plan, {name: nets for name, nets in groups.items() if name != "X4"})


def test_sizes_outside_the_layout_limits_stop():
    with pytest.raises(BuildError, match="pass_p = 1.05 um lies outside 1.1 to 1.88 um"):
        replace(LATCH, pass_p=1.05)
    with pytest.raises(BuildError, match="loop_n = 0.29 um lies outside 0.3 to 1.08 um"):
        replace(LATCH, loop_n=0.29)


# ROUTER
def router(pads=(), tracks=range(240, 4800, 480)):
    return Router(list(tracks), list(pads), left=240, right=4560)


def test_metal2_never_ends_two_vias_on_neighbouring_levels():
    """The pad can only be reached from MA, MB may not turn down near a pad, and
    the only Metal2 ways from MB to MA end in vias one level apart (V1.b)."""
    r = router(pads=[Pad("N", "n", 1200)] + [Pad("O", "n", x) for x in range(1500, 4600, 600)])
    r.reserved = {RN2: "O", MC: "O"}
    start = r.fix_bar("N", 720, MB, MB)
    r.fix_bar("O", 720, MA, MA)
    try:
        r.connect("N", start, [[("pad", 0, 1200)]])
    except BuildError:
        return
    vias = [via for path in r.paths["N"] for via in path_vias(path)]
    for level, x in vias:
        assert (level + 1, x) not in vias and (level - 1, x) not in vias


def test_router_gives_up_after_its_passes():
    r = router(pads=[Pad("A", "n", 1200)])
    r.fix_bar("B", 1200, RN2, MA)
    terminals = {"A": [[("pad", 0, 1200)], r.fix_bar("A", 3600, MC, MC)]}
    with pytest.raises(BuildError, match="cannot route A"):
        r.route(terminals, ["A"], 3)


# LATCH
def test_every_group_net_is_labelled(latch):
    labels = {name for name, _, _ in latch.labels}
    for nets in spacing.load_rules("ek_dice_dlhq_1").groups.values():
        assert set(nets) <= labels


def test_pins_in_schematic_order(latch):
    assert [port.name for port in latch.ports] == ["D", "GATE", "Q", "VDD", "VSS"]


def test_spacing_by_hand_equals_the_measured_one(placed):
    """The least spacing from the generator's coordinates against spacing.py on the built GDS."""
    gds = ROOT / "build" / "gds" / "ek_dice_dlhq_1.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is missing; run make layout first")
    plan, _ = placed
    by_hand = min((low_b - high_a, a.group, b.group)
                  for a in plan.chains for b in plan.chains
                  if a.group and b.group and a.group != b.group
                  for _, high_a, _ in a.drains() for low_b, _, _ in b.drains() if low_b >= high_a)
    measured = spacing.measure(gds, "ek_dice_dlhq_1", spacing.load_rules("ek_dice_dlhq_1"))
    assert measured.least().spacing == by_hand[0]


# PIN ACCESS
@pytest.mark.parametrize("space, fails", [(210, False), (205, True)])
def test_pin_under_a_metal2_blockage_is_refused(space, fails):
    """A pin whose only track crossing lies under the cell's own Metal2 cannot take the block router's via."""
    t = template()
    cell = dice.frame("ek_case", 4)
    x = t.m2_tracks(4)[1]
    cell.port("A", "signal", "input", Rect(x - 145, 2040, x + 145, 2640))
    # The pin holds the crossings at y = 2.10 and 2.52 um. A router's via reaches 0.145 um
    # along the track from each, and the cell's Metal2 stands `space` beyond below and above.
    cell.add("metal2", Rect(x - 100, 2100 - 145 - space - 720, x + 100, 2100 - 145 - space))
    cell.add("metal2", Rect(x - 100, 2520 + 145 + space, x + 100, 2520 + 145 + space + 720))
    if fails:
        with pytest.raises(BuildError, match="pin A has no track crossing whose Via1 keeps Mn.b"):
            check_pins(cell)
    else:
        check_pins(cell)
