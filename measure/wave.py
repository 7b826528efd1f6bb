import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def read_table(path, wanted=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header with time first")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise MeasureError(f"{path}: {data.shape} values for {len(names)} columns")
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time goes backwards or a value is not finite")
    table = {vector(name): data[:, index] for index, name in enumerate(names)}
    if missing := [name for name in wanted if vector(name) not in table]:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return table


def vector(name):
    """One spelling for a vector: v(node) is node, i(source) is source#branch."""
    name = name.lower()
    if match := re.fullmatch(r"v\((.*)\)", name):
        return match[1]
    if match := re.fullmatch(r"i\((.*)\)", name):
        return match[1] + "#branch"
    return name


def read_values(path, wanted):
    """The last 'name = number' of each wanted name in a log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", path.read_text()):
        found[name.lower()] = float(value)
    if missing := [name for name in wanted if name.lower() not in found]:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name.lower()] for name in wanted}


def crossings(time, value, level, rising=True):
    """Interpolated times at which value passes level, upwards or downwards."""
    above = value > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def at(time, value, moments):
    return np.interp(moments, time, value)


def bits(table, prefix, vdd, moment):
    """The bus prefix0..prefix5 read as an unsigned code at one moment."""
    return sum(1 << k for k in range(6) if at(table["time"], table[vector(f"{prefix}{k}")], moment) > vdd / 2)


def show(name, value):
    print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = nan")
