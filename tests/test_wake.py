import math

import numpy as np
import pytest

from measure import wake
from measure.wave import MeasureError, read_table

VDD, TREL, TLED, FENC, RF = 1.2, 20e-9, 1.2e-6, 500e3, 100e3
TSTOP = TLED + 1 / FENC
XLED = 0.2


def channel(ready_at=1.0e-6, code_p=5, code_n=1, flip=False):
    """An ideal channel: q follows signal minus threshold as sampled at the trk fall."""
    time = np.arange(0, TSTOP, 0.25e-9)
    phase = time % 16e-9
    trk = np.where(phase < 4e-9, VDD, 0.0)
    lit = time > TLED
    diff = np.where(lit, -2e-6 * np.cos(2 * np.pi * FENC * (time - TLED)), 0.0)
    vth = np.where(lit & ((time - TLED) % (1 / FENC) >= 0.5 / FENC), -0.1, 0.1)
    error = diff * RF - vth
    moment = np.where(phase >= 10e-9, time - phase + 4e-9, time - phase - 12e-9)
    decision = (np.interp(moment, time, error) > 0) != flip
    q = np.where(decision, VDD, 0.0)
    table = {"time": time, "xdut.trk": trk, "q": q, "vth": vth, "ready": np.where(time > ready_at, VDD, 0.0),
             "vamp#branch": 1e-6 + diff / 2, "vamn#branch": 1e-6 - diff / 2,
             "timer": np.clip(time - ready_at, 0, None) * 1e6, "vmacro#branch": np.where(lit, -0.5e-3, -0.1e-3)}
    for side, code in (("p", code_p), ("n", code_n)):
        for k in range(6):
            table[f"xdut.d{side}{k}"] = np.full_like(time, VDD if code >> k & 1 else 0.0)
    return table


def test_ideal_channel_has_no_errors():
    result = wake.figures(channel(), VDD, 0.0, RF, TREL, XLED)
    assert result["func_errors"] == 0
    assert result["func_samples"] > 90
    assert result["ready_us"] == pytest.approx(0.98, abs=0.01)
    assert (result["code_p"], result["code_n"], result["cal_converged"]) == (5, 1, 1)
    assert result["active_mw"] == pytest.approx(0.6, rel=0.01)


def test_inverted_output_is_counted():
    result = wake.figures(channel(flip=True), VDD, 0.0, RF, TREL, XLED)
    assert result["func_errors"] > 100
    assert math.isnan(result["ready_us"])


def test_swapped_photocurrents_are_counted():
    table = channel()
    table["vamp#branch"], table["vamn#branch"] = table["vamn#branch"], table["vamp#branch"]
    assert wake.figures(table, VDD, 0.0, RF, TREL, XLED)["func_errors"] > 50


def test_stray_light_is_taken_out_of_the_signal():
    table = channel()
    table["vamp#branch"] = table["vamp#branch"] + 2e-7
    assert wake.figures(table, VDD, 2e-7, RF, TREL, XLED)["func_errors"] == 0
    assert wake.figures(table, VDD, 0.0, RF / 2, TREL, XLED)["func_errors"] > 10


def test_search_that_ran_to_the_end_did_not_converge():
    for code_p, code_n, converged in ((62, 1, 0), (1, 62, 0), (1, 61, 1), (61, 1, 1), (1, 1, 1), (5, 7, 0)):
        result = wake.figures(channel(code_p=code_p, code_n=code_n), VDD, 0.0, RF, TREL, XLED)
        assert result["cal_converged"] == converged, (code_p, code_n)


def test_no_ready_leaves_no_figure():
    result = wake.figures(channel(ready_at=10.0), VDD, 0.0, RF, TREL, XLED)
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
