import re
from pathlib import Path

import pytest

from emberkeep import BuildError
from emberkeep.benches.deck import compose, run_bench
from emberkeep.catalogue import configuration
from emberkeep.flow.extract import extract

from conftest import ROOT

CASES = Path(__file__).parent / "cases" / "supply"
LIBRARY_DECK = ROOT / "benches" / "supply.sp"
TEMPLATE_DECK = ROOT / "benches" / "supply_template.sp"
STRIPS = ["ek_strip_1", "ek_strip_2", "ek_strip_16", "ek_strip_25", "ek_strip_26", "ek_strip_48"]
LEAK_OHM = 1e6
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def corners(config: str) -> list[dict]:
    return configuration(config)["corner"]


def limit(config: str, cell: str) -> float:
    rows = [row for row in configuration(config)["spec"]
            if row.get("cell") == cell and row["figure"] == f"supply.{cell}_leak_pa"]
    assert len(rows) == 1, f"{config}: one supply row for {cell}"
    return rows[0]["max"]


def value(text: str) -> float:
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"not a SPICE value: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def capacitance(path: Path, one: str, other: str) -> float:
    """Sum of the capacitors between two nets of a netlist, by hand."""
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and {words[1], words[2]} == {one, other}:
            total += value(words[3])
    return total


@pytest.fixture(scope="module")
def netlists(built_layout) -> dict[str, Path]:
    library = extract(["ek_tap_1"], "ember_keep", "build/supply/library")
    template = extract(STRIPS, "template", "build/supply/template")
    found = {"ek_tap_1": library / "ek_tap_1.spice"}
    found.update({cell: template / f"{cell}.spice" for cell in STRIPS})
    return found


# HAND CHECKS
def test_hand_capacitance_reads_every_form():
    assert value("2.2159e-16") == pytest.approx(2.2159e-16)
    assert value("1.5f") == pytest.approx(1.5e-15)
    with pytest.raises(ValueError):
        value("1.5x")


@pytest.mark.tools
@pytest.mark.parametrize("corner", corners("ember_keep"), ids=lambda corner: corner["name"])
def test_tap_capacitance_is_its_netlist_capacitance(netlists, corner, tmp_path):
    figures = run_bench(LIBRARY_DECK, [netlists["ek_tap_1"]], corner, tmp_path)
    hand_ff = capacitance(netlists["ek_tap_1"], "VDD", "VSS") * 1e15
    assert hand_ff > 0
    assert figures["ek_tap_1_decap_ff"] == pytest.approx(hand_ff, rel=0.05)
    assert 0 <= figures["ek_tap_1_leak_pa"] <= limit("ember_keep", "ek_tap_1")


@pytest.mark.tools
def test_each_strip_gets_its_own_capacitance(netlists, tmp_path):
    # The strips differ, so a figure printed under another cell's name fails.
    figures = run_bench(TEMPLATE_DECK, [netlists[cell] for cell in STRIPS], corners("template")[0], tmp_path)
    hand = {cell: capacitance(netlists[cell], "VDD", "VSS") * 1e15 for cell in STRIPS}
    assert len({round(value, 4) for value in hand.values()}) == len(STRIPS)
    for cell in STRIPS:
        assert figures[f"{cell}_decap_ff"] == pytest.approx(hand[cell], rel=0.05)


# LEAKING NETLIST
@pytest.mark.tools
@pytest.mark.parametrize("corner", corners("template"), ids=lambda corner: corner["name"])
def test_leaking_strip_exceeds_the_supply_limit(netlists, corner, tmp_path):
    cells = [CASES / "ek_strip_1_leaky.spice"] + [netlists[cell] for cell in STRIPS[1:]]
    figures = run_bench(TEMPLATE_DECK, cells, corner, tmp_path)
    assert figures["ek_strip_1_leak_pa"] == pytest.approx(corner["vdd"] / LEAK_OHM * 1e12, rel=0.01)
    assert figures["ek_strip_1_leak_pa"] > limit("template", "ek_strip_1")
    for cell in STRIPS[1:]:
        assert 0 <= figures[f"{cell}_leak_pa"] <= limit("template", cell)


# EVERY ROW HAS ITS FIGURE
@pytest.mark.tools
@pytest.mark.parametrize("config, deck, cells", [
    ("ember_keep", LIBRARY_DECK, ["ek_tap_1"]),
    ("template", TEMPLATE_DECK, STRIPS),
])
def test_deck_prints_every_supply_row(netlists, tmp_path, config, deck, cells):
    figures = run_bench(deck, [netlists[cell] for cell in cells], corners(config)[0], tmp_path)
    bench_rows = [row for row in configuration(config)["spec"] if row["figure"].startswith("supply.")
                  and row.get("cell") in cells]
    assert {row["cell"] for row in bench_rows} == set(cells)
    for row in bench_rows:
        assert row["figure"].removeprefix("supply.") in figures
    assert {f"{cell}_decap_ff" for cell in cells} <= set(figures)


# UNUSABLE INPUT
def test_missing_netlist_raises():
    with pytest.raises(BuildError, match="netlist not found"):
        compose(LIBRARY_DECK.read_text(), [CASES / "ek_tap_1.spice"], corners("ember_keep")[0])


def test_missing_deck_raises(tmp_path):
    with pytest.raises(BuildError, match="bench deck not found"):
        run_bench(tmp_path / "supply.sp", [], corners("ember_keep")[0], tmp_path)


def test_corner_without_process_raises():
    corner = {key: value for key, value in corners("ember_keep")[0].items() if key != "process"}
    with pytest.raises(BuildError, match="has no process"):
        compose(LIBRARY_DECK.read_text(), [], corner)


def test_deck_without_title_raises():
    with pytest.raises(BuildError, match="title line"):
        compose("Vtap VDD 0 1\n", [], corners("ember_keep")[0])


@pytest.mark.tools
def test_garbled_netlist_fails_the_run(netlists, tmp_path):
    cells = [CASES / "ek_strip_1_garbled.spice"] + [netlists[cell] for cell in STRIPS[1:]]
    with pytest.raises(BuildError, match="ngspice failed"):
        run_bench(TEMPLATE_DECK, cells, corners("template")[0], tmp_path)


@pytest.mark.tools
def test_missing_cell_fails_the_run(netlists, tmp_path):
    with pytest.raises(BuildError, match="ngspice failed"):
        run_bench(TEMPLATE_DECK, [netlists["ek_strip_1"]], corners("template")[0], tmp_path)
