import math

import numpy as np
import pytest

from measure import offset
from measure.wave import MeasureError

VDD, CYCLE = 1.2, 16e-9
TIMES = {"tzero": 0.2e-6, "tup": 0.36e-6, "tdown": 0.36e-6 + 48 * CYCLE, "tend": 0.36e-6 + 96 * CYCLE}
TIMES |= {"tbefore": TIMES["tend"] + 10 * CYCLE, "tstop": TIMES["tend"] + 34 * CYCLE}


def channel(trip_mv, before_mv=-20.0, hysteresis_mv=0.0, level=0.012):
    """TIA output that ramps +-3 mV after trim and +-40 mV before it; q trips at the given points."""
    time = np.arange(0, TIMES["tstop"], 0.25e-9)
    phase = time % CYCLE
    trk = np.where(phase < 4e-9, VDD, 0.0)
    ramp = np.interp(time, [0, TIMES["tup"] - 5 * CYCLE, TIMES["tup"], TIMES["tdown"], TIMES["tend"], TIMES["tbefore"], TIMES["tstop"]],
                     [0, 0, -3e-3, 3e-3, -3e-3, -40e-3, 40e-3])
    diff = level + ramp
    moment = np.where(phase >= 10e-9, time - phase + 4e-9, time - phase - 12e-9)
    sampled = np.interp(moment, time, diff) - level
    rising = np.interp(moment, time, np.gradient(ramp)) > 0
    point = np.where(time > TIMES["tbefore"], before_mv, trip_mv + np.where(rising, 0.5, -0.5) * hysteresis_mv) * 1e-3
    q = np.where(sampled > point, VDD, 0.0)
    return {"time": time, "xdut.trk": trk, "q": q, "xdut.tiap": 0.7 + diff / 2, "xdut.tian": 0.7 - diff / 2}


@pytest.mark.parametrize("trip_mv", [0.9, -1.3])
def test_trip_points_keep_their_sign(trip_mv):
    result = offset.figures(channel(trip_mv), VDD, TIMES)
    assert result["after_mv"] == pytest.approx(trip_mv, abs=0.1)
    assert result["after_abs_mv"] == pytest.approx(abs(trip_mv), abs=0.1)
    assert result["before_mv"] == pytest.approx(-20.0, abs=2.0)
    assert result["zero_mv"] == pytest.approx(12.0, abs=0.01)


def test_hysteresis_is_split_about_the_trip():
    result = offset.figures(channel(0.4, hysteresis_mv=1.0), VDD, TIMES)
    assert result["hysteresis_mv"] == pytest.approx(1.0, abs=0.15)
    assert result["after_mv"] == pytest.approx(0.4, abs=0.1)


def test_trip_outside_the_ramp_has_no_value():
    result = offset.figures(channel(5.0), VDD, TIMES)
    assert math.isnan(result["after_abs_mv"])


def test_missing_window_and_signals_fail():
    with pytest.raises(MeasureError):
        offset.figures(channel(0.5), VDD, TIMES | {"tzero": 1.0, "tup": 1.1})
    table = channel(0.5)
    table["xdut.trk"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        offset.figures(table, VDD, TIMES)


def test_schedule_follows_the_timers():
    time = np.linspace(0, 3e-6, 3001)
    table = {"time": time, "timer": np.clip(time - 1e-6, 0, 0.9e-6) * 1e6, "pulse": np.clip(time - 2e-6, 0, None) * 1e6}
    marks = {"xzero": 0.3, "xup": 0.46, "xdown": 0.6, "xend": 0.8, "ybefore": 0.1, "ystop": 0.5}
    times = offset.schedule(table, marks)
    assert times["tzero"] == pytest.approx(1.3e-6, abs=2e-9)
    assert times["tend"] == pytest.approx(1.8e-6, abs=2e-9)
    assert times["tbefore"] == pytest.approx(2.1e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        offset.schedule(table, marks | {"xend": 0.95})
