import math
import re
import subprocess
from pathlib import Path

import pytest

from emberkeep import BuildError
from emberkeep.benches import domino, fdstdl_readings, keeper_sweep
from emberkeep.kit import environment, kit_root

ROOT = Path(__file__).resolve().parents[1]
FOOTED = ROOT / "schematics" / "ek_dor4_foot_1.cdl"
FDSTDL = ROOT / "schematics" / "ek_dor4_fdst_1.cdl"
CASES = Path(__file__).parent / "cases" / "domino"
TT = domino.corners()["tt"]
VDD = TT.vdd


# SIMULATOR STAND-INS
def input_level(deck: str) -> float:
    """The DC level or the pulse amplitude on input A of a bench deck."""
    source = re.search(r"^VA a 0 (.*)$", deck, re.M).group(1)
    numbers = [float(word) for word in re.findall(r"[-+]?\d[\d.e+-]*", source)]
    return numbers[0] if len(numbers) == 1 else max(numbers[1::2])


def fake(monkeypatch, respond):
    calls = []

    def run_deck(deck, run_dir, name):
        calls.append(input_level(deck))
        return respond(deck, Path(run_dir), name)

    monkeypatch.setattr(domino, "run_deck", run_deck)
    return calls


def dc_gate(threshold: float):
    """DYN falls just past the floor from `threshold` upward."""
    floor = domino.DYN_FLOOR * VDD
    return lambda deck, run_dir, name: {"dyn_low": floor - 1e-6 if input_level(deck) >= threshold else floor + 1e-6}


def pulse_gate(output):
    return lambda deck, run_dir, name: {"x_base": 0.0, "x_peak": output(input_level(deck))}


# BISECTION
def test_bisection_stops_after_its_count():
    calls = []

    def fails(value):
        calls.append(value)
        return value >= 0.4321

    passing, failing = domino.bisect(fails, 0.0, 1.2, 7)
    assert len(calls) == 7
    assert passing < 0.4321 <= failing and failing - passing == pytest.approx(1.2 / 2 ** 7)


def test_dc_noise_finds_the_level_and_checks_its_bracket_first(monkeypatch, tmp_path):
    calls = fake(monkeypatch, dc_gate(0.3456))
    search = domino.dc_noise(FOOTED, TT, tmp_path, steps=8)
    assert calls[:2] == [0.0, VDD] and len(calls) == 10 and search.runs == 10
    assert search.value < 0.3456 <= search.bracket[1]
    assert search.bracket[1] - search.value == pytest.approx(VDD / 2 ** 8)


@pytest.mark.parametrize("threshold, message", [(0.0, "no passing end"), (2 * VDD, "no failing end")])
def test_dc_bracket_without_a_crossing_raises(monkeypatch, tmp_path, threshold, message):
    calls = fake(monkeypatch, dc_gate(threshold))
    with pytest.raises(BuildError, match=message):
        domino.dc_noise(FOOTED, TT, tmp_path)
    assert len(calls) <= 2


def test_gate_that_never_crosses_at_full_swing_reports_vdd(monkeypatch, tmp_path):
    calls = fake(monkeypatch, pulse_gate(lambda amplitude: 0.5 * amplitude))
    search = domino.unity_noise_gain(FOOTED, TT, tmp_path)
    assert search.bound and search.value == VDD and calls == [VDD]


def test_unity_gain_is_bisected_in_twelve_steps(monkeypatch, tmp_path):
    calls = fake(monkeypatch, pulse_gate(lambda amplitude: amplitude + (1e-6 if amplitude >= 0.7 else -1e-6)))
    search = domino.unity_noise_gain(FOOTED, TT, tmp_path)
    assert not search.bound and calls[0] == VDD and len(calls) == 1 + 12
    assert search.bracket[0] < 0.7 <= search.value and search.value - search.bracket[0] == pytest.approx(VDD / 4096)


def test_output_that_stops_at_the_rail_counts_as_crossing(monkeypatch, tmp_path):
    # The output of a flipped gate settles a hair below VDD; full swing must still bisect.
    fake(monkeypatch, pulse_gate(lambda amplitude: VDD - 1e-7 if amplitude >= 0.81 else 0.2 * amplitude))
    search = domino.unity_noise_gain(FOOTED, TT, tmp_path)
    assert not search.bound and search.bracket[0] < 0.81 <= search.value


# KEEPER HOLD
SAMPLES = [(0.0, 1.20), (1e-9, 1.19), (2e-9, 1.05), (3e-9, 1.18), (4e-9, 1.07), (5e-9, 1.20)]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_dyn_is_picked_whichever_order_samples_come_in(order):
    assert domino.lowest(SAMPLES[::order], 0.0, 5e-9) == (1.05, 2e-9)
    assert domino.lowest(SAMPLES[::order], 3e-9, 5e-9) == (1.07, 4e-9)


def test_samples_that_do_not_cover_the_window_raise():
    with pytest.raises(BuildError, match="cover"):
        domino.lowest(SAMPLES, 0.0, 6e-9)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 1.2\n 1e-9 1.1 7\n", "not a time and a value"),
    (" 0.0 1.2\n 1e-9 nan\n", "not a time and a value"),
    (" 0.0 1.2\n 1e-9 Error\n", "not a time and a value"),
])
def test_garbled_waveform_raises(tmp_path, text, message):
    (tmp_path / "dyn.txt").write_text(text)
    with pytest.raises(BuildError, match=message):
        domino.read_waveform(tmp_path / "dyn.txt")


def test_keeper_hold_reads_the_lowest_dyn_of_its_run(monkeypatch, tmp_path):
    stop = domino.CLK_RISE_S + domino.HOLD_S

    def respond(deck, run_dir, name):
        data = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
        (run_dir / data).write_text(f" 0 1.2\n {stop / 2:.6e} 1.0799\n {stop:.6e} 1.19\n")
        return {}

    fake(monkeypatch, respond)
    held = domino.keeper_hold(FOOTED, TT, tmp_path)
    assert held == pytest.approx(100 * 1.0799 / VDD) and not domino.meets(1, 1, held)["hold"]


def test_keeper_hold_without_its_waveform_raises(monkeypatch, tmp_path):
    fake(monkeypatch, lambda deck, run_dir, name: {})
    with pytest.raises(BuildError, match="not found"):
        domino.keeper_hold(FOOTED, TT, tmp_path)


# NGSPICE RESULTS
def test_missing_measurement_raises(monkeypatch, tmp_path):
    fake(monkeypatch, lambda deck, run_dir, name: {"tphh": 1e-10})
    with pytest.raises(BuildError, match="gave no"):
        domino.evaluate(FOOTED, TT, tmp_path)


def test_measurement_that_is_not_a_number_raises(monkeypatch, tmp_path):
    fake(monkeypatch, lambda deck, run_dir, name: {"supply_mean": math.nan, "foot_low": 0.0})
    with pytest.raises(BuildError, match="nan"):
        domino.standby_power(FOOTED, TT, tmp_path)


def test_power_is_the_current_drawn_from_vdd(monkeypatch, tmp_path):
    fake(monkeypatch, lambda deck, run_dir, name: {"supply_mean": -2e-9, "foot_low": -0.1})
    assert domino.standby_power(FOOTED, TT, tmp_path).power == pytest.approx(2.4e-9)
    assert domino.average_power(FOOTED, TT, tmp_path / "average") == pytest.approx(2.4e-9)


# SPEC LIMITS
@pytest.mark.parametrize("row, values", [
    ("dc_noise", (domino.DC_NOISE_MIN_V, 1.0, 100.0)),
    ("ung", (1.0, domino.UNG_MIN_V, 100.0)),
    ("hold", (1.0, 1.0, domino.HOLD_MIN_PCT)),
])
def test_each_row_fails_just_below_its_limit(row, values):
    index = ("dc_noise", "ung", "hold").index(row)
    below = list(values)
    below[index] -= 1e-4
    above = list(values)
    above[index] += 1e-4
    assert not domino.meets(*below)[row] and domino.meets(*above)[row]


# SCHEMATICS
def test_cdl_becomes_an_ngspice_subckt_with_a_probe():
    schematic = domino.read_schematic(FDSTDL)
    text = domino.subckt_text(schematic, ("MN2",))
    assert "PININFO" not in text and not re.search(r"^M", text, re.M)
    assert re.search(r"^XMNA DYN A FOOT VSS sg13_lv_nmos ", text, re.M)
    assert re.search(r"^VPROBE_MN2 DYN DYN_MN2 0$", text, re.M)
    assert re.search(r"^XMN2 DYN_MN2 FOOT MID VSS ", text, re.M)
    assert "MN2" in FDSTDL.read_text() and "XMN2" not in FDSTDL.read_text()


def test_keeper_ratio_follows_the_schematic_widths():
    for path in (FOOTED, FDSTDL):
        lines = {line.split()[0]: line for line in path.read_text().splitlines() if line.startswith("M")}
        width = lambda name: float(re.search(r"w=([\d.]+)u", lines[name]).group(1))
        assert domino.keeper_ratio(domino.read_schematic(path)) == pytest.approx(width("MKEEP") / width("MNA"))


def test_variant_rewires_and_resizes_one_device(tmp_path):
    target = domino.write_variant(FDSTDL, tmp_path / "b.cdl", {"MN3": {"w": "0.3u"}},
                                  {"MN2": ("FOOT", "FOOT", "MID", "VSS")})
    schematic = domino.read_schematic(target)
    assert schematic.device("MN2").nets == ("FOOT", "FOOT", "MID", "VSS")
    assert schematic.device("MN3").params["w"] == "0.3u"
    assert schematic.device("MNA") == domino.read_schematic(FDSTDL).device("MNA")


@pytest.mark.parametrize("case, message", [
    ("short_device", "four nets"),
    ("no_ends", "no .ENDS"),
    ("no_clk", "no port CLK"),
    ("bad_parameter", "not a parameter"),
])
def test_garbled_schematic_raises(tmp_path, case, message):
    with pytest.raises(BuildError, match=message):
        domino.Bench(CASES / f"{case}.cdl", TT)


def test_missing_schematic_raises(tmp_path):
    with pytest.raises(BuildError, match="not found"):
        domino.evaluate(tmp_path / "absent.cdl", TT, tmp_path)


# KEEPER PICK
def point(width, length, corner="tt", dc=0.4, cell="ek_dor4_foot_1"):
    return keeper_sweep.Point(cell, corner, width, length, dc, 0.8, False, 99.9, 1e-10, 1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_weakest_keeper_that_meets(order):
    points = [point(0.15, 0.13), point(0.15, 0.13, "ss"),
              point(0.15, 0.4), point(0.15, 0.4, "ss"),
              point(0.15, 0.5), point(0.15, 0.5, "ss", dc=0.29),
              point(0.15, 1.0), point(0.15, 1.0, "ss"),
              point(0.3, 0.13), point(0.3, 0.13, "ss")]
    assert keeper_sweep.pick(points[::order], "ek_dor4_foot_1") == (0.15, 0.4)


def test_pick_without_a_passing_keeper_is_none_and_a_missing_corner_raises():
    assert keeper_sweep.pick([point(0.15, 0.13, dc=0.2)], "ek_dor4_foot_1") is None
    with pytest.raises(BuildError, match="lacks a corner"):
        keeper_sweep.pick([point(0.15, 0.13), point(0.3, 0.13, "ss")], "ek_dor4_foot_1")


# READING DECISION
def row(label, reading, corner, leakage_w, foot=0.8, x=0.0):
    evaluation = domino.Evaluation(1e-10, 3e-10, 0.05, 0.0, 0.0, 1.2, foot, x, 1.2,
                                   None if reading is None else 0.0, None, None)
    circuit = fdstdl_readings.Circuit(label, reading, Path(label))
    return fdstdl_readings.Row(circuit, corner, evaluation, domino.Standby(3e-9, -0.1), leakage_w)


FOOTED_LEAKAGE = (120e-12, 160e-12)   # clock held low, held high


def readings(leakage_a, leakage_b, foot_b=0.8):
    rows = []
    for corner in ("tt", "ss"):
        rows += [row("footed", None, corner, FOOTED_LEAKAGE), row("A", "A", corner, leakage_a),
                 row("B", "B", corner, leakage_b, foot=foot_b)]
    return rows


LOWER, HIGHER = (119e-12, 159e-12), (121e-12, 161e-12)


@pytest.mark.parametrize("leakage_a, leakage_b, foot_b, chosen, words", [
    (LOWER, HIGHER, 0.8, "A", "only reading A"),
    (HIGHER, LOWER, 0.8, "B", "only reading B"),
    (LOWER, LOWER, 0.3, "A", "only reading A"),
    (LOWER, LOWER, 0.8, "A", "both readings"),
    (HIGHER, HIGHER, 0.8, "A", "neither reading"),
    ((119e-12, 161e-12), (121e-12, 159e-12), 0.8, "A", "neither reading"),
])
def test_reading_decision(leakage_a, leakage_b, foot_b, chosen, words):
    reading, reason = fdstdl_readings.decide(readings(leakage_a, leakage_b, foot_b))
    assert reading == chosen and reason.startswith(words)


# SECOND SOURCE
@pytest.mark.tools
def test_tphh_agrees_with_a_plain_deck(tmp_path):
    bench = domino.evaluate(FOOTED, TT, tmp_path / "bench").tphh

    # The same point by hand: kit devices as X lines, ramps of 161 ps centred on 1 ns and 2 ns.
    devices = [f"X{line}" for line in FOOTED.read_text().splitlines() if line.startswith("M")]
    deck = "\n".join([
        "* ek_dor4_foot_1 tpHH by hand",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        ".subckt dut A B C D CLK X VDD VSS", *devices, ".ends",
        "VDD vdd 0 1.2",
        "VCLK clk 0 PWL(0 0 0.9195n 0 1.0805n 1.2)",
        "VA a 0 PWL(0 0 1.9195n 0 2.0805n 1.2)",
        "XDUT a 0 0 0 clk x vdd 0 dut",
        "CL x 0 23.4f",
        ".control", "set num_threads=1", "tran 1p 2.8n 0 2p", "wrdata plain.txt v(a) v(x)", ".endc", ".end", "",
    ])
    folder = tmp_path / "plain"
    folder.mkdir()
    (folder / ".spiceinit").write_text((kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    (folder / "plain.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=environment(), capture_output=True, check=True)

    rows = []
    for line in (folder / "plain.txt").read_text().splitlines():
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            continue

    def rising(column):
        for before, after in zip(rows, rows[1:]):
            if before[column] < 0.6 <= after[column] and before[0] > 1.5e-9:
                return before[0] + (0.6 - before[column]) * (after[0] - before[0]) / (after[column] - before[column])
        raise AssertionError("no rising crossing")

    plain = rising(3) - rising(1)
    assert 20e-12 < plain < 1e-9
    assert bench == pytest.approx(plain, rel=0.01)
