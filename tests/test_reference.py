from pathlib import Path

import pytest

from emberkeep import BuildError
from emberkeep.characterise import reference
from emberkeep.characterise.model import Leakage, Table
from emberkeep.characterise.sweep import Point

CASES = Path(__file__).parent / "cases" / "reference"
SMALL = CASES / "small.lib"
DELAY = ("inv_a", "Y", "A", "combinational", "cell_rise")
SETUP = ("flop_a", "D", "CLK", "setup_rising", "rise_constraint")


def grid_table(values, index_1=(0.0186, 0.0966), index_2=(0.001, 0.0234, 0.039)) -> Table:
    return Table(tuple(index_1), tuple(index_2), tuple(tuple(row) for row in values))


KIT = grid_table([[1.0, 1.0, 1.0], [1.0, 1.0, 1.0]])


# KIT LIBERTY
def test_kit_tables_skip_arcs_with_a_when():
    tables = reference.kit_tables(SMALL, ("inv_a", "flop_a"))
    assert tables[DELAY].values == ((0.010, 0.020, 0.030), (0.015, 0.025, 0.035))
    assert not any(key[4] == "cell_fall" for key in tables)
    assert tables[SETUP].index_2 == (0.0186, 2.5074)


def test_one_axis_table_keeps_its_values_as_one_row():
    table = reference.kit_tables(SMALL, ("flop_a",))[("flop_a", "CLK", "CLK", "min_pulse_width", "rise_constraint")]
    assert table.index_2 is None
    assert table.values == ((0.11, 0.85, 2.08, 4.13),)


@pytest.mark.parametrize("path, cells, message", [
    (CASES / "absent.lib", ("inv_a",), "not found"),
    (CASES / "garbled.lib", ("sg13g2_inv_2",), "not a Liberty file"),
    (SMALL, ("inv_b",), "holds no cell inv_b"),
    (SMALL, ("short_values",), "holds 3 values for a 2 by 3 index"),
])
def test_unreadable_kit_liberty_fails(path, cells, message):
    with pytest.raises(BuildError, match=message):
        reference.kit_tables(path, cells)


def test_delay_tables_of_a_cell_share_one_grid():
    tables = {DELAY: KIT, ("inv_a", "Y", "A", "combinational", "cell_fall"): KIT}
    assert reference.grid(tables, "inv_a") == (KIT.index_1, KIT.index_2)
    tables[("inv_a", "Y", "A", "combinational", "cell_fall")] = grid_table([[1.0, 1.0]], (0.0186,), (0.001, 0.3))
    with pytest.raises(BuildError, match="2 grids"):
        reference.grid(tables, "inv_a")


# COMPARISON
@pytest.mark.parametrize("values, worst, at", [
    ([[1.05, 0.92, 1.0], [1.0, 1.0, 1.0]], -0.08, (0.0186, 0.0234)),
    ([[0.92, 1.05, 1.0], [1.0, 1.0, 1.0]], -0.08, (0.0186, 0.001)),
    ([[1.0, 1.0, 1.0], [1.0, 0.95, 1.081]], 0.081, (0.0966, 0.039)),
    ([[1.0, 1.0, 1.0], [1.0, 1.081, 0.95]], 0.081, (0.0966, 0.0234)),
])
def test_worst_error_is_the_largest_either_way(values, worst, at):
    found = reference.agreement("tt", DELAY, grid_table(values), KIT)
    assert found.worst == pytest.approx(worst)
    assert found.points[found.worst_index] == at
    assert found.median == pytest.approx(0.0)


def test_median_is_of_the_signed_errors():
    ours = grid_table([[1.1, 1.1, 1.1], [1.1, 0.9, 1.2]])
    found = reference.agreement("tt", DELAY, ours, KIT)
    assert found.median == pytest.approx(0.1)
    assert found.worst == pytest.approx(0.2)


def test_constraints_are_compared_at_shared_points_in_ns():
    slews = (0.0186, 0.3294, 2.5074)
    ours = Table(slews, slews, ((0.15, 0.0, 0.02), (0.0, 0.0, 0.0), (0.6, 0.0, 0.25)))
    kit = reference.kit_tables(SMALL, ("flop_a",))[SETUP]
    found = reference.agreement("tt", SETUP, ours, kit)
    assert found.points == ((0.0186, 0.0186), (0.0186, 2.5074), (2.5074, 0.0186), (2.5074, 2.5074))
    assert found.errors == pytest.approx((0.038, 0.057, 0.085, -0.057))
    assert found.worst == pytest.approx(0.085)


def test_constraint_grids_that_share_no_point_are_left_out():
    ours = Table((0.3294,), (0.3294,), ((0.1,),))
    assert reference.agreement("tt", SETUP, ours, reference.kit_tables(SMALL, ("flop_a",))[SETUP]) is None


def test_delay_grid_must_match_the_kit():
    ours = grid_table([[1.0, 1.0, 1.0], [1.0, 1.0, 1.0]], index_2=(0.001, 0.0234, 0.04))
    with pytest.raises(BuildError, match="grid differs"):
        reference.agreement("tt", DELAY, ours, KIT)


def test_kit_value_must_be_positive():
    kit = grid_table([[1.0, 0.0, 1.0], [1.0, 1.0, 1.0]])
    with pytest.raises(BuildError, match="not positive"):
        reference.agreement("tt", DELAY, KIT, kit)


def test_tables_on_one_side_are_listed():
    extra = ("inv_a", "Y", "A", "combinational", "rise_transition")
    found, alone = reference.compare("tt", {DELAY: KIT, extra: KIT}, {DELAY: KIT, SETUP: KIT})
    assert [item.key for item in found] == [DELAY]
    assert alone == sorted([extra, SETUP])



# CHARACTERISATION
def test_inverter_on_the_kit_grid_takes_its_capacitance_from_the_point_itself(tmp_path):
    slews = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    loads = (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)
    work = reference.inverter_work(reference.INVERTER, tmp_path / "unused.spice", reference.CORNERS["tt"][0],
                                   slews, loads, tmp_path)
    labels = [job.label for job in work.jobs]
    assert labels == ["A_rise_alone", "A_fall_alone", "capacitance_A_rise_alone", "capacitance_A_fall_alone",
                      "leakage"]

    def swept(charge_fc: float) -> Point:
        return Point(20e-12, 20e-12, 0.0, charge_fc * 1e-15, 1e-9, 0.0)

    # 9.6 fC at every grid point, so that reading (1, 1) or any other point of the grid gives 8 fF
    results = {label: [[swept(9.6 if "rise" in label else -9.6)] * len(loads)] * len(slews)
               for label in labels[:2]}
    results["capacitance_A_rise_alone"] = [[swept(6.0)]]
    results["capacitance_A_fall_alone"] = [[swept(-4.8)]]
    results["leakage"] = [Leakage("!A", 100.0), Leakage("A", 200.0)]
    pin = next(pin for pin in work.build(results).pins if pin.name == "A")
    assert (pin.rise_capacitance, pin.fall_capacitance) == pytest.approx((0.005, 0.004))


# COST
MEASURED = [reference.Cost(reference.FLOP, "table point", 10, 30.0),
            reference.Cost(reference.FLOP, "bisection step", 20, 20.0),
            reference.Cost(reference.FLOP, "leakage state", 4, 8.0),
            reference.Cost(reference.FLOP, "capacitance", 2, 1.0),
            reference.Cost(reference.OURS, "table point", 10, 5.0),
            reference.Cost(reference.OURS, "leakage state", 2, 0.2)]


def test_projection_is_runs_times_mean_over_cores():
    basis = {(reference.FLOP, "table point"): 700, (reference.FLOP, "bisection step"): 1000,
             (reference.OURS, "table point"): 98}
    corners_per_core = reference.PLAN_CORNERS / reference.PLAN_CORES
    assert reference.projection(MEASURED, basis) == pytest.approx((700 * 3.0 + 1000 * 1.0 + 98 * 0.5)
                                                                  * corners_per_core)


def test_projection_needs_every_mean():
    with pytest.raises(BuildError, match="no measured run time for sg13g2_dfrbp_1 capacitance"):
        reference.projection(MEASURED[:3], {(reference.FLOP, "capacitance"): 28})


def test_our_counts_take_half_the_flop_table_points():
    counts = {f"{reference.FLOP} at tt": {"table point": 588, "bisection step": 600, "leakage state": 12,
                                          "capacitance": 14},
              f"{reference.INVERTER} at tt": {"table point": 98, "leakage state": 2}}
    plan_flop, plan_inverter, ours = reference.bases(counts)
    assert plan_flop[1][(reference.FLOP, "table point")] == reference.PLAN_TABLE_POINTS
    assert plan_inverter[1][(reference.OURS, "table point")] == reference.PLAN_TABLE_POINTS
    assert plan_flop[1][(reference.FLOP, "leakage state")] == 24
    assert ours[1][(reference.FLOP, "table point")] == 294
    assert ours[1][(reference.OURS, "table point")] == 98
    assert reference.cost_report(MEASURED, counts)[-1].endswith("min")


def test_plan_alone_without_our_counts():
    assert [label for label, _ in reference.bases({})] == [
        f"plan, 700 table points at {reference.FLOP}'s mean", f"plan, 700 table points at {reference.OURS}'s mean"]
