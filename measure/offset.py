"""Figures of the offset bench: trip points referred to the TIA output, before and after trim."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .wave import MeasureError, at, crossings, read_table, read_values, show

COLUMNS = ["v(q)", "v(xdut.trk)", "v(xdut.tiap)", "v(xdut.tian)", "v(timer)", "v(start)"]
# bench timers in us: timer from ready, start from the beginning of the run
MARKS = {"tzero": ("timer", "xzero"), "ttrack": ("timer", "xtrack"), "twindow": ("timer", "xwindow"),
         "tend": ("timer", "xend"), "tbefore": ("start", "ywindow"), "tstop": ("start", "ystop")}
EARLY = 50e-12


def decisions(table, vdd):
    """(sampling moments, TIA output difference sampled there, the decision q shows at the next trk rise)."""
    time = table["time"]
    rises, falls = crossings(time, table["xdut.trk"], vdd / 2, True), crossings(time, table["xdut.trk"], vdd / 2, False)
    pairs = [(fall, rises[rises > fall][0]) for fall in falls if np.any(rises > fall)]
    if len(pairs) < 2:
        raise MeasureError("trk does not toggle")
    moments, reads = np.array(pairs).T
    sampled = at(time, table["xdut.tiap"] - table["xdut.tian"], moments - EARLY)
    return moments, sampled, at(time, table["q"], reads - EARLY) > vdd / 2


def trip(moments, sampled, decided, start, stop):
    """Midway between the mean sample decided high and the mean sample decided low in [start, stop).

    The bench moves its input against every decision, so inside the window the samples straddle the trip
    point and the two means lie at equal distances from it. A window with one kind of decision only has not
    reached the trip point and gives nan.
    """
    inside = (moments >= start) & (moments < stop)
    if np.sum(inside) < 4:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    high, low = sampled[inside & decided], sampled[inside & ~decided]
    if not len(high) or not len(low):
        return math.nan
    return 0.5 * (float(np.mean(high)) + float(np.mean(low)))


def figures(table, vdd, times):
    moments, sampled, decided = decisions(table, vdd)
    zero = (moments >= times["tzero"]) & (moments < times["ttrack"])
    if not np.any(zero):
        raise MeasureError("no samples in the zero-signal window")
    level = float(np.mean(sampled[zero]))
    after = trip(moments, sampled, decided, times["twindow"], times["tend"]) - level
    before = trip(moments, sampled, decided, times["tbefore"], times["tstop"]) - level
    return {"before_mv": before * 1e3, "after_mv": after * 1e3, "after_abs_mv": abs(after) * 1e3, "zero_mv": level * 1e3}


def schedule(table, marks):
    """The moments at which each bench timer passes its mark."""
    times = {}
    for name, (timer, mark) in MARKS.items():
        passed = crossings(table["time"], table[timer], marks[mark], True)
        if not len(passed):
            raise MeasureError(f"the run ended before {timer} reached {mark} = {marks[mark]:g}")
        times[name] = passed[0]
    return times


def main(folder):
    folder = Path(folder)
    table = read_table(folder / "offset.dat", COLUMNS)
    marks = read_values(folder / "run.log", [mark for _, mark in MARKS.values()])
    result = figures(table, float(os.environ["SIGNOFF_VDD"]), schedule(table, marks))
    for name, value in result.items():
        show(name, value)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        sys.exit(f"offset: {error}")
