"""Figures of the wake bench: wake-up time, convergence, final codes and wrong count-bit samples."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .wave import MeasureError, at, bits, crossings, read_table, read_values, show

# samples whose ideal decision changes this close to the sampling moment are not judged
GUARD = 100e-9
CODE_END = 62

COLUMNS = ["v(ready)", "v(q)", "v(xdut.trk)", "v(vth)", "i(vamp)", "i(vamn)", "v(timer)", "i(vmacro)",
           *(f"v(xdut.d{side}{k})" for side in "pn" for k in range(6))]


def expected(time, signal, threshold, moments, guard=GUARD):
    """(judged, decision) at each sampling moment: the ideal channel's sign of signal minus threshold."""
    error = signal - threshold
    flips = np.concatenate([crossings(time, error, 0.0, True), crossings(time, error, 0.0, False)])
    judged = np.array([not np.any(np.abs(flips - moment) < guard) for moment in moments], dtype=bool)
    return judged, at(time, error, moments) > 0


def samples(time, trk, vdd):
    """(rising edges of trk, the trk fall before each)."""
    rises, falls = crossings(time, trk, vdd / 2, True), crossings(time, trk, vdd / 2, False)
    pairs = [(rise, falls[falls < rise][-1]) for rise in rises if np.any(falls < rise)]
    if not pairs:
        raise MeasureError("trk never toggles")
    return np.array([rise for rise, _ in pairs]), np.array([fall for _, fall in pairs])


def figures(table, vdd, istray, rf, trel, xled):
    """The bench timer reads 1 V/us from ready, and the encoder period starts when it passes xled."""
    time = table["time"]
    tstop = time[-1]
    led = crossings(time, table["timer"], xled, True)
    tled = led[0] if len(led) else tstop
    rises, falls = samples(time, table["xdut.trk"], vdd)
    signal = (table["vamp#branch"] - table["vamn#branch"] - istray) * rf
    judged, right = expected(time, signal, table["vth"], falls)
    q = at(time, table["q"], rises - 50e-12) > vdd / 2
    ready_rise = crossings(time, table["ready"], vdd / 2, True)
    ready_rise = ready_rise[ready_rise > trel]
    out = {"func_samples": float(np.sum(judged & (rises > tled))), "active_mw": active_power(table, vdd, tled, tstop)}
    if not len(ready_rise):
        out |= {"ready_us": math.nan, "cal_converged": 0.0, "code_p": math.nan, "code_n": math.nan, "func_errors": math.nan}
        return out
    after = rises > ready_rise[0]
    wrong = judged & after & (q != right)
    out["func_errors"] = float(np.sum(wrong))
    dark = after & (rises < tled) & judged
    bad = np.flatnonzero(dark & (q != right))
    good = np.flatnonzero(dark & (np.arange(len(rises)) > (bad[-1] if len(bad) else -1)))
    valid = ready_rise[0] if not len(bad) else rises[good[0]] if len(good) else math.nan
    out["ready_us"] = (valid - trel) * 1e6
    moment = min(ready_rise[0] + 20e-9, tstop)
    code_p, code_n = bits(table, "xdut.dp", vdd, moment), bits(table, "xdut.dn", vdd, moment)
    out["code_p"], out["code_n"] = float(code_p), float(code_n)
    out["cal_converged"] = float(converged(code_p, code_n))
    return out


def active_power(table, vdd, start, stop):
    """Mean supply power in mW over the encoder period; nan where the run never got there."""
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    if stop - start < 1e-6 or np.sum(inside) < 2:
        return math.nan
    return float(-np.trapezoid(table["vmacro#branch"][inside], time[inside]) / (time[inside][-1] - time[inside][0]) * vdd * 1e3)


def converged(code_p, code_n):
    """True when the search stopped on a flip: one counter moved, and not to its end."""
    return (code_p == 1 and code_n < CODE_END) or (code_n == 1 and code_p < CODE_END)


def main(folder):
    folder = Path(folder)
    table = read_table(folder / "wake.dat", COLUMNS)
    values = read_values(folder / "run.log", ["rf_kohm", "trel", "xled"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    istray = float(os.environ.get("SIGNOFF_ISTRAY", "0") or 0)
    result = figures(table, vdd, istray, values["rf_kohm"] * 1e3, values["trel"], values["xled"])
    for name in ("ready_us", "cal_converged", "func_errors", "func_samples", "code_p", "code_n", "active_mw"):
        show(name, result[name])


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        sys.exit(f"wake: {error}")
