from pathlib import Path

import pytest

from measure import logic

CASES = Path(__file__).parent / "cases"


def test_figures_of_a_finished_bench():
    log = (CASES / "logic_model_log_good.txt").read_text()
    counts = logic.figures(log, logic.LEAST["model"])
    assert counts["failures"] == 1
    assert counts["calibrations"] == 107
    assert counts["edge_checks"] == 8930
    assert logic.short_runs(counts, logic.LEAST["model"]) == []


def test_garbled_or_unfinished_log_fails():
    with pytest.raises(ValueError):
        logic.figures((CASES / "logic_model_log_garbled.txt").read_text(), logic.LEAST["model"])
    good = (CASES / "logic_model_log_good.txt").read_text()
    with pytest.raises(ValueError):
        logic.figures(good.replace("done", ""), logic.LEAST["model"])
    with pytest.raises(ValueError):
        logic.figures(good + "failures = 0\n", logic.LEAST["model"])


def test_short_runs_are_listed():
    counts = {"calibrations": 53, "reached_last": 4, "failures": 0}
    least = {"calibrations": 107, "reached_last": 4, "failures": None}
    assert logic.short_runs(counts, least) == ["calibrations = 53, expected 107 at least"]


def test_bank_trips_of_an_exact_binary_bank():
    rng = logic.random.Random(1)
    trips = logic.bank_trips(1e-3, 0.0, 0.0, rng, 1.0)
    assert trips[1] == 0.0
    assert trips[2] == pytest.approx(1e-3)
    assert trips[32] == pytest.approx(31e-3)
    assert trips[62] == pytest.approx(61e-3)
    falling = logic.bank_trips(1e-3, 0.0, 0.0, rng, -1.0)
    assert falling[62] == pytest.approx(-61e-3)


def test_heavier_upper_bits_make_the_top_carry_larger():
    trips = logic.bank_trips(1e-3, 0.02, 0.0, logic.random.Random(1), 1.0)
    assert trips[32] - trips[31] > trips[2] - trips[1]
    assert all(trips[code + 1] > trips[code] for code in range(1, 62))


def test_parameter_file_is_complete_and_repeatable():
    text = logic.model_parameters()
    assert text == logic.model_parameters()
    names = [line.split()[0] for line in text.splitlines()]
    assert names.count("trip_p") == 62
    assert names.count("trip_n") == 62
    for name in ("tia_gain_ohm", "tia_bandwidth_hz", "tia_offset_v", "noise_rms_v", "decision_ns"):
        assert names.count(name) == 1
    trips = {(line.split()[0], int(line.split()[1])): float(line.split()[2])
             for line in text.splitlines() if line.startswith("trip_")}
    assert trips["trip_p", 1] == trips["trip_n", 1] == 0.0
    assert trips["trip_p", 62] > 0.04
    assert trips["trip_n", 62] < -0.04
