import math

import numpy as np
import pytest

from measure import wake
from measure.wave import MeasureError, crossings, read_table

VDD, TREL, FENC, CYCLE = 1.2, 20e-9, 500e3, 16e-9
XDARK, XLED, XEND = 0.1, 0.2, 2.2


def channel(ready_at=1.0e-6, code_p=5, code_n=1, trip=0.0, dark=0.0, phase=0.0, flip=False, ready_fall=None, stop=None, spike=0.0):
    """An ideal channel whose q trips at the given offset from the threshold, with the TIA at dark plus signal.

    trkb rises 0.25 ns before trk falls; spike adds a differential step to the TIA output from the trkb rise
    to 1 ns after the trk fall, as the switches' turn-off injection does.
    """
    tled = ready_at + XLED * 1e-6
    time = np.arange(0, stop or tled + 1 / FENC + 20e-9, 0.25e-9)
    cycle = (time + phase) % CYCLE
    trk = np.where(cycle < 4e-9, VDD, 0.0)
    trkb = np.where(cycle >= 3.75e-9, VDD, 0.0)
    lit = time > tled
    signal = np.where(lit, -0.2 * np.cos(2 * np.pi * FENC * (time - tled)), 0.0)
    vth = np.where(lit & ((time - tled) % (1 / FENC) >= 0.5 / FENC), -0.1, 0.1)
    held = np.interp(np.where(cycle >= 4e-9, time - cycle + 4e-9, time - cycle - 12e-9), time, signal - vth)
    q = np.where((held > trip) != flip, VDD, 0.0)
    ready = np.where(time > ready_at, VDD, 0.0)
    if ready_fall is not None:
        ready[time > ready_fall] = 0.0
    injected = np.where((cycle >= 3.75e-9) & (cycle < 5e-9), spike, 0.0)
    table = {"time": time, "xdut.trk": trk, "xdut.trkb": trkb, "q": q, "vth": vth, "ready": ready,
             "xdut.tiap": 0.7 + (dark + signal + injected) / 2, "xdut.tian": 0.7 - (dark + signal + injected) / 2,
             "timer": np.clip(time - ready_at, 0, None) * 1e6, "vmacro#branch": np.where(time > ready_at + XDARK * 1e-6, -0.5e-3, -0.1e-3)}
    for side, code in (("p", code_p), ("n", code_n)):
        for k in range(6):
            table[f"xdut.d{side}{k}"] = np.full_like(time, VDD if code >> k & 1 else 0.0)
    return table


def figures(table):
    return wake.figures(table, VDD, TREL, XDARK, XEND)


def test_ideal_channel_has_no_errors():
    result = figures(channel())
    assert result["func_errors"] == 0
    assert result["func_samples"] > 100
    assert result["ready_us"] == pytest.approx(0.98, abs=0.01)
    assert (result["code_p"], result["code_n"], result["cal_converged"]) == (5, 1, 1)
    assert result["active_mw"] == pytest.approx(0.6, rel=0.01)


def test_inverted_output_is_counted():
    result = figures(channel(flip=True))
    assert result["func_errors"] > 100
    assert math.isnan(result["ready_us"])


@pytest.mark.parametrize("dark", [0.02, -0.02])
def test_dark_level_is_taken_out(dark):
    result = figures(channel(dark=dark))
    assert result["dark_mv"] == pytest.approx(dark * 1e3, abs=0.01)
    assert result["func_errors"] == 0


@pytest.mark.parametrize("trip", [5e-3, -5e-3])
def test_five_millivolt_trip_error_gives_errors(trip):
    # one period passes each threshold twice, 8.7 mV a decision apart, so only some sampling phases land
    # a decision between the 3 mV margin and the trip
    errors = [figures(channel(trip=trip, phase=phase * 2e-9))["func_errors"] for phase in range(8)]
    assert sum(error > 0 for error in errors) >= 3
    assert all(figures(channel(trip=trip / 3, phase=phase * 2e-9))["func_errors"] == 0 for phase in range(8))


@pytest.mark.parametrize("spike", [0.05, -0.05])
def test_turn_off_spike_is_not_taken_for_signal(spike):
    # the TIA difference is read where trkb starts to rise, before the switches inject into the TIA output
    table = channel()
    rises, moments = wake.samples(table["time"], table["xdut.trk"], table["xdut.trkb"], VDD)
    falls = crossings(table["time"], table["xdut.trk"], VDD / 2, False)
    ahead = np.array([falls[falls < rise][-1] for rise in rises]) - moments
    assert np.all((ahead > 0) & (ahead < 0.7e-9))
    assert figures(channel(spike=spike))["func_errors"] == 0


def test_missing_trkb_rise_fails():
    table = channel(stop=0.5e-6)
    table["xdut.trkb"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        figures(table)


def test_search_that_did_not_end_on_a_flip_did_not_converge():
    for code_p, code_n, converged in ((62, 1, 0), (1, 62, 0), (1, 1, 0), (5, 7, 0), (1, 61, 1), (61, 1, 1), (1, 2, 1), (2, 1, 1)):
        result = figures(channel(code_p=code_p, code_n=code_n))
        assert result["cal_converged"] == converged, (code_p, code_n)


def test_short_run_or_lost_ready_gives_no_count():
    assert math.isnan(figures(channel(stop=1.0e-6 + 1.5e-6))["func_errors"])
    result = figures(channel(ready_fall=2.0e-6))
    assert math.isnan(result["func_errors"])
    assert result["ready_us"] == pytest.approx(0.98, abs=0.01)


def test_no_ready_leaves_no_figure():
    result = figures(channel(ready_at=10.0, stop=3.4e-6))
    assert result["cal_converged"] == 0
    assert math.isnan(result["ready_us"]) and math.isnan(result["func_errors"]) and math.isnan(result["active_mw"])


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.dat")
    path = tmp_path / "bad.dat"
    path.write_text("time v(q)\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_table(path)
    path.write_text("time v(q)\n0 1\n1e-9 0\n")
    with pytest.raises(MeasureError):
        read_table(path, ["v(q)", "v(ready)"])
    assert list(read_table(path, ["v(q)"])) == ["time", "q"]
