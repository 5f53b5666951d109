import os
from pathlib import Path

import pytest

from emberkeep import BuildError, spice

CASES = Path(__file__).parent / "cases" / "spice"
INVERTER = (CASES / "inverter_dc.sp").read_text()
VDD = 1.2


@pytest.mark.tools
def test_inverter_output_high_for_input_low(tmp_path):
    values = spice.run_deck(INVERTER, tmp_path, "inverter_dc")
    assert values["out"] == pytest.approx(VDD, abs=0.01)


@pytest.mark.tools
def test_kit_is_forced_whatever_the_shell_exports(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    values = spice.run_deck(INVERTER, tmp_path, "inverter_dc")
    assert values["out"] == pytest.approx(VDD, abs=0.01)


# GUARDS
@pytest.mark.tools
def test_wrong_library_section_raises(tmp_path):
    deck = INVERTER.replace("mos_tt", "mos_typical")
    assert deck != INVERTER
    with pytest.raises(BuildError, match="mos_typical"):
        spice.run_deck(deck, tmp_path, "wrong_section")


@pytest.mark.tools
def test_other_kit_raises(tmp_path, monkeypatch):
    # Stand in for an environment that does not pin PDK, to show the log scan catches it.
    monkeypatch.setattr(spice, "environment", lambda: {**os.environ, "PDK": "nokit"})
    with pytest.raises(BuildError, match="ngspice failed"):
        spice.run_deck(INVERTER, tmp_path, "other_kit")


@pytest.mark.parametrize("threads", ["", "set num_threads=4", "* set num_threads=1", "set num_threads=12"])
def test_deck_without_one_thread_raises(tmp_path, threads):
    deck = INVERTER.replace("set num_threads=1", threads)
    assert deck != INVERTER
    with pytest.raises(BuildError, match="num_threads"):
        spice.run_deck(deck, tmp_path, "threads")
    assert not (tmp_path / "threads.sp").exists()


def test_second_thread_count_raises(tmp_path):
    deck = INVERTER.replace("set num_threads=1", "set num_threads=1\nset num_threads=8")
    with pytest.raises(BuildError, match="num_threads=8"):
        spice.run_deck(deck, tmp_path, "threads")


@pytest.mark.tools
@pytest.mark.parametrize("case", ["garbled_device", "garbled_characters"])
def test_garbled_deck_raises(tmp_path, case):
    with pytest.raises(BuildError, match="ngspice failed"):
        spice.run_deck((CASES / f"{case}.sp").read_text(), tmp_path, case)


@pytest.mark.tools
def test_truncated_deck_raises(tmp_path):
    deck = INVERTER[: INVERTER.index("XN")] + ".control\nset num_threads=1\nop\n"
    with pytest.raises(BuildError):
        spice.run_deck(deck, tmp_path, "truncated")


@pytest.mark.tools
def test_failed_measurement_raises(tmp_path):
    deck = INVERTER.replace("op\n", "tran 1p 100p\nmeas tran never when v(y)=2.0\n")
    with pytest.raises(BuildError, match="ngspice failed"):
        spice.run_deck(deck, tmp_path, "never")
