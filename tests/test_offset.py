import math

import numpy as np
import pytest

from measure import offset
from measure.wave import MeasureError

VDD, CYCLE = 1.2, 16e-9
TIMES = {"tzero": 0.2e-6, "ttrack": 0.3e-6, "twindow": 0.572e-6, "tend": 0.828e-6, "tbefore": 1.3e-6, "tstop": 1.428e-6}
LEVEL = 12e-3


def steps(start, schedule, window, count, fine):
    """Input step of each cycle, as the bench halves it, and zero outside the tracking."""
    size = np.zeros(count)
    first = int(round(start / CYCLE))
    for value, cycles in schedule:
        size[first:first + cycles] = value
        first += cycles
    size[first:int(round(window / CYCLE))] = fine
    return size


def channel(trip_mv, before_mv=-20.0, hysteresis_mv=0.0):
    """A comparator with the given trip points, tracked by the bench's input one step a cycle."""
    count = int(round(1.5e-6 / CYCLE))
    after = steps(TIMES["ttrack"], [(1.6, 4), (0.8, 3), (0.4, 3), (0.2, 3)], TIMES["tend"], count, 0.1)
    prior = steps(TIMES["tbefore"] - 14 * CYCLE, [(10, 4), (5, 3), (2.5, 3)], TIMES["tstop"], count, 1.25)
    swept, decision, last = 0.0, np.zeros(count, dtype=bool), False
    inputs = np.zeros(count)
    for k in range(count):
        if k == int(round((TIMES["tend"] + 2 * CYCLE) / CYCLE)):
            swept = 0.0
        point = (before_mv if k * CYCLE > TIMES["tend"] else trip_mv) + (-0.5 if last else 0.5) * hysteresis_mv
        inputs[k] = swept
        last = decision[k] = swept > point
        swept += (-1 if last else 1) * (after[k] + prior[k])
    time = np.arange(0, count * CYCLE, 0.25e-9)
    index = np.minimum((time // CYCLE).astype(int), count - 1)
    phase = time - index * CYCLE
    trk = np.where(phase < 4e-9, VDD, 0.0)
    diff = LEVEL + 1e-3 * inputs[index]
    shown = np.where(phase >= 10e-9, decision[index], decision[np.maximum(index - 1, 0)])
    return {"time": time, "xdut.trk": trk, "q": np.where(shown, VDD, 0.0), "xdut.tiap": 0.7 + diff / 2, "xdut.tian": 0.7 - diff / 2}


@pytest.mark.parametrize("trip_mv", [0.93, -1.27])
def test_trip_points_keep_their_sign(trip_mv):
    result = offset.figures(channel(trip_mv), VDD, TIMES)
    assert result["after_mv"] == pytest.approx(trip_mv, abs=0.05)
    assert result["after_abs_mv"] == pytest.approx(abs(trip_mv), abs=0.05)
    # the window resolves a trip to half its step, 0.05 mV after trim and 0.63 mV before
    assert result["before_mv"] == pytest.approx(-20.0, abs=0.63)
    assert result["zero_mv"] == pytest.approx(12.0, abs=0.01)


def test_hysteresis_is_split_about_the_trip():
    result = offset.figures(channel(0.43, hysteresis_mv=0.6), VDD, TIMES)
    assert result["after_mv"] == pytest.approx(0.43, abs=0.06)


def test_trip_out_of_reach_has_no_value():
    result = offset.figures(channel(15.0), VDD, TIMES)
    assert math.isnan(result["after_abs_mv"])


def test_missing_window_and_signals_fail():
    with pytest.raises(MeasureError):
        offset.figures(channel(0.5), VDD, TIMES | {"tzero": 1.0e-6, "ttrack": 1.01e-6})
    with pytest.raises(MeasureError):
        offset.figures(channel(0.5), VDD, TIMES | {"twindow": 2.0e-6, "tend": 2.1e-6})
    table = channel(0.5)
    table["xdut.trk"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        offset.figures(table, VDD, TIMES)


def test_schedule_follows_the_timers():
    time = np.linspace(0, 3e-6, 3001)
    table = {"time": time, "timer": np.clip(time - 1e-6, 0, 0.9e-6) * 1e6, "start": np.clip(time - 2e-6, 0, None) * 1e6}
    marks = {"xzero": 0.2, "xtrack": 0.3, "xwindow": 0.6, "xend": 0.8, "ywindow": 0.1, "ystop": 0.5}
    times = offset.schedule(table, marks)
    assert times["tzero"] == pytest.approx(1.2e-6, abs=2e-9)
    assert times["tend"] == pytest.approx(1.8e-6, abs=2e-9)
    assert times["tbefore"] == pytest.approx(2.1e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        offset.schedule(table, marks | {"xend": 0.95})
