"""Figures of the wake bench: wake-up time, convergence, final codes and wrong count-bit samples."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .wave import MeasureError, at, bits, crossings, read_table, read_values, show

# a decision whose TIA difference lies this close to the threshold is not judged
MARGIN = 3e-3
CODE_FIRST, CODE_END = 1, 62

COLUMNS = ["v(ready)", "v(q)", "v(xdut.trk)", "v(xdut.trkb)", "v(vth)", "v(xdut.tiap)", "v(xdut.tian)", "v(timer)", "i(vmacro)",
           *(f"v(xdut.d{side}{k})" for side in "pn" for k in range(6))]


def samples(time, trk, trkb, vdd):
    """(rising edges of trk, the sampling moment before each).

    The sampling moment is where trkb starts to rise (0.1 vdd) before the trk fall that precedes each
    rise: the switches are still fully on there, so the TIA difference read then is the one that the
    hold nodes take, and not the spike that the switches' own turn-off injects into the TIA output.
    """
    rises, falls = crossings(time, trk, vdd / 2, True), crossings(time, trk, vdd / 2, False)
    starts = crossings(time, trkb, 0.1 * vdd, True)
    pairs = []
    for rise in rises:
        fall = falls[falls < rise]
        if not len(fall):
            continue
        start = starts[(starts <= fall[-1]) & (starts > fall[-1] - 2e-9)]
        if not len(start):
            raise MeasureError(f"no trkb rise within 2 ns before the trk fall at {fall[-1] * 1e9:.2f} ns")
        pairs.append((rise, start[-1]))
    if not pairs:
        raise MeasureError("trk never toggles")
    return np.array([rise for rise, _ in pairs]), np.array([moment for _, moment in pairs])


def figures(table, vdd, trel, xdark, xend):
    """Each q after ready is judged against the TIA difference sampled for it, less its dark level.

    The dark level is the mean difference over the decisions between ready and the LED turning on at xdark,
    which holds the stray light and the TIA's own offset that calibration trims out. The encoder period ends
    at xend, and the bench timer reads 1 V/us from ready.
    """
    time = table["time"]
    tstop = time[-1]
    rises, moments = samples(time, table["xdut.trk"], table["xdut.trkb"], vdd)
    tia = at(time, table["xdut.tiap"] - table["xdut.tian"], moments)
    threshold = at(time, table["vth"], moments)
    q = at(time, table["q"], rises - 50e-12) > vdd / 2
    led = crossings(time, table["timer"], xdark, True)
    end = crossings(time, table["timer"], xend, True)
    ready_rise = crossings(time, table["ready"], vdd / 2, True)
    ready_rise = ready_rise[ready_rise > trel]
    out = {"ready_us": math.nan, "cal_converged": 0.0, "code_p": math.nan, "code_n": math.nan,
           "func_errors": math.nan, "func_samples": 0.0, "dark_mv": math.nan,
           "active_mw": active_power(table, vdd, led[0], end[0]) if len(led) and len(end) else math.nan}
    if not len(ready_rise):
        return out

    moment = min(ready_rise[0] + 20e-9, tstop)
    code_p, code_n = bits(table, "xdut.dp", vdd, moment), bits(table, "xdut.dn", vdd, moment)
    out["code_p"], out["code_n"] = float(code_p), float(code_n)
    out["cal_converged"] = float(converged(code_p, code_n))

    after = moments > ready_rise[0]
    dark = after & (moments < (led[0] if len(led) else tstop))
    if np.sum(dark) < 2:
        return out
    level = float(np.mean(tia[dark]))
    out["dark_mv"] = level * 1e3
    error = tia - level - threshold
    judged = after & (np.abs(error) > MARGIN)
    wrong = judged & (q != (error > 0))
    out["func_samples"] = float(np.sum(judged & ~dark))

    # a wrong decision in the dark after ready delays the valid output to the next right one
    bad = np.flatnonzero(dark & wrong)
    if not len(bad):
        out["ready_us"] = (ready_rise[0] - trel) * 1e6
    elif len(good := np.flatnonzero(dark & judged & (np.arange(len(moments)) > bad[-1]))):
        out["ready_us"] = (rises[good[0]] - trel) * 1e6

    # a run that did not cover the encoder period, or whose ready fell again, gives no count
    ready_fall = crossings(time, table["ready"], vdd / 2, False)
    if len(end) and not np.any(ready_fall > ready_rise[0]):
        out["func_errors"] = float(np.sum(wrong))
    return out


def active_power(table, vdd, start, stop):
    """Mean supply power in mW over the encoder period."""
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    if stop - start < 1e-6 or np.sum(inside) < 2:
        return math.nan
    return float(-np.trapezoid(table["vmacro#branch"][inside], time[inside]) / (time[inside][-1] - time[inside][0]) * vdd * 1e3)


def converged(code_p, code_n):
    """True when the search stopped on a flip: exactly one counter moved, and not to its end."""
    return (code_p == CODE_FIRST and CODE_FIRST < code_n < CODE_END) or (code_n == CODE_FIRST and CODE_FIRST < code_p < CODE_END)


def main(folder):
    folder = Path(folder)
    table = read_table(folder / "wake.dat", COLUMNS)
    values = read_values(folder / "run.log", ["trel", "xdark", "xend"])
    result = figures(table, float(os.environ["SIGNOFF_VDD"]), values["trel"], values["xdark"], values["xend"])
    for name in ("ready_us", "cal_converged", "func_errors", "func_samples", "dark_mv", "code_p", "code_n", "active_mw"):
        show(name, result[name])


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        sys.exit(f"wake: {error}")
