import importlib.util

from conftest import ROOT

spec = importlib.util.spec_from_file_location("second_review", ROOT / "doc" / "review" / "second_review.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def counted(threshold: float):
    calls = []

    def flips(value: float) -> bool:
        calls.append(value)
        return value >= threshold

    return flips, calls


def test_search_stops_after_its_count():
    flips, calls = counted(123.4)
    good, bad, status = study.search(flips, 1.0, 1000.0, geometric=True)
    assert status == "" and len(calls) == 2 + study.STEPS
    assert good < 123.4 <= bad and bad / good < 1.02


def test_linear_search_in_a_falling_direction():
    flips, _ = counted(-77.3)
    good, bad, status = study.search(lambda value: not flips(value), 500.0, -200.0)
    assert status == "" and bad < -77.3 <= good + 1.0


def test_bracket_that_never_fails_is_a_bound():
    flips, calls = counted(5000.0)
    assert study.search(flips, 1.0, 1000.0)[2] == "never fails" and len(calls) == 1


def test_bracket_that_always_fails_is_reported():
    flips, calls = counted(0.5)
    assert study.search(flips, 1.0, 1000.0)[2] == "always fails" and len(calls) == 2
