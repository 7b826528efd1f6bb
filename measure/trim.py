"""Trim reach and step of the comparator banks, referred to the TIA output.

The trip point of a code pair (dp, dn) is the input difference tiap - tian at
which q flips, with q = 1 above it. dp counts up while q = 1, because q = 1
means lp stayed high. Raising dp removes load from lp, so lp falls sooner and
q = 1 becomes less likely, which must move the trip point up. Raising dn must
move it down. Every figure here is signed so that a move in the direction of
correction is positive and a bank that moves the trip the wrong way gives a
negative number.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIRST_CODE = 1
LAST_CODE = 62
CARRY_STEPS = ((1, 2), (31, 32), (61, 62))
GUESS_LSB_MV = 1.0
BRACKET_STEPS = 8
HALVINGS = 3
WORKERS = 2

CELLS = ("wef_core.spice",)


def code_pairs():
    pairs = {(FIRST_CODE, FIRST_CODE)}
    for low, high in CARRY_STEPS:
        for code in (low, high):
            pairs.add((code, FIRST_CODE))
            pairs.add((FIRST_CODE, code))
    return sorted(pairs)


def code_bits(code):
    if not isinstance(code, int) or not 0 <= code <= 63:
        raise ValueError(f"code {code!r} is not a 6-bit value")
    return [(code >> bit) & 1 for bit in range(6)]


def secant_zero(x0, f0, x1, f1):
    if f1 == f0:
        raise ValueError("secant through two equal values has no zero")
    return x1 - f1 * (x1 - x0) / (f1 - f0)


def trip_from_points(points):
    """Zero of the latch split from the last two (input, split) points."""
    if len(points) < 2:
        raise ValueError("a trip point needs at least two simulated inputs")
    (x0, f0), (x1, f1) = points[-2], points[-1]
    return secant_zero(x0, f0, x1, f1)


def trip_from_ramp(inputs, decisions):
    """Input at which sampled decisions on a rising ramp first flip from 0 to 1.

    The flip is placed halfway between the last 0 and the first 1, and the
    decisions must change exactly once.
    """
    if len(inputs) != len(decisions) or len(inputs) < 2:
        raise ValueError("ramp inputs and decisions must pair up, two at least")
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise ValueError("ramp inputs must rise")
    if any(d not in (0, 1) for d in decisions):
        raise ValueError("decisions must be 0 or 1")
    flips = [i for i in range(1, len(decisions)) if decisions[i] != decisions[i - 1]]
    if len(flips) != 1 or decisions[0] != 0:
        raise ValueError(f"ramp decisions do not flip once from 0 to 1: {decisions}")
    i = flips[0]
    return 0.5 * (inputs[i - 1] + inputs[i])


def trim_figures(trips):
    """Signed reach, mean step and largest step, in the unit of trips."""
    try:
        base = trips[(FIRST_CODE, FIRST_CODE)]
        range_pos = trips[(LAST_CODE, FIRST_CODE)] - base
        range_neg = base - trips[(FIRST_CODE, LAST_CODE)]
        steps = []
        for low, high in CARRY_STEPS:
            steps.append(trips[(high, FIRST_CODE)] - trips[(low, FIRST_CODE)])
            steps.append(trips[(FIRST_CODE, low)] - trips[(FIRST_CODE, high)])
    except KeyError as missing:
        raise ValueError(f"no trip point for codes {missing}") from None
    counts = 2 * (LAST_CODE - FIRST_CODE)
    return {
        "range_pos_mv": range_pos,
        "range_neg_mv": range_neg,
        "lsb_mv": (range_pos + range_neg) / counts,
        "step_max_mv": max(steps),
        "step_min_mv": min(steps),
    }


BENCH = """\
trip point of the core at codes {dp} and {dn}
.include {header}
.include {netlist}
.include {stdcells}
{cells}
.param vcm={{0.58*vdd}}
.csparam vdd_cs={{vdd}}
.csparam vcm_cs={{vcm}}
vdd vdd 0 {{vdd}}

* clock through a kit buffer; the reset, released at 1 ns through a kit buffer, starts the
* clock generator in one phase at every corner, so clk1 rises near 5 ns and stays high past 12 ns
vclk clk_src 0 pulse(0 {{vdd}} 0.5n 50p 50p 1.95n 4n)
xclk_buf clk clk_src vdd 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
xrst_buf rst rst_src vdd 0 sg13g2_buf_1
xclock vdd 0 clk rst clk1 clks trk trkb wef_clockgen

* input and threshold through 10 kohm
vsp sp 0 {{vcm}}
vsn sn 0 {{vcm}}
rsp sp tiap 10k
rsn sn tian 10k
vth th 0 {{vcm}}
rthp th vthp 10k
rthn th vthn 10k

* forced codes
xhigh one vdd 0 sg13g2_tiehi
xlow zero vdd 0 sg13g2_tielo
xcore vdd 0 tiap tian vthp vthn trk trkb zero clk1 clks
+ {dp_nets} {dn_nets} q qb wef_core
xload_q q_load q vdd 0 sg13g2_inv_1
xload_qb qb_load qb vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(xcore.lp) v(xcore.ln) v(q)
let xa = {start_low}
let xb = {start_high}
{declare}
{body}
.endc
.end
"""

# the split of lp and ln is read when their mean falls to 0.6 vdd; it points
# close to the trip, but the bank loads act later than that, so the trip
# itself is bracketed and bisected on q
RUN = """\
let vp = vcm_cs + {x}/2
let vn = vcm_cs - {x}/2
alter vsp dc = $&vp
alter vsn dc = $&vn
* q is read near the end of the clk1 phase, since a decision takes about 2 ns at ss_cold
tran 50p 12n
let common = (v(xcore.lp) + v(xcore.ln))/2
let split = v(xcore.lp) - v(xcore.ln)
let level = 0.6*vdd_cs
meas tran t_level when common=$&level fall=1 td=4n
meas tran f_run find split at=$&t_level
meas tran q_run find v(q) at=11.9n
let {store} = f_run
let qv = q_run
echo "{tag} $&{x} $&f_run $&q_run"
"""

PROXY = """\
let xt = xb - fb*(xb - xa)/(fb - fa + 1e-12)
let xq = xt
"""

# step 1 mV at a time away from the estimate until q flips, then halve
BRACKET = """\
let q_start = qv gt half
let direction = 1 - 2*q_start
let found = 0
let count = 0
while count < {steps}
  if found < 0.5
    let xnext = xq + direction*1m
{run_next}    let changed = abs((qv gt half) - q_start)
    if changed > 0.5
      let found = 1
    else
      let xq = xnext
    end
  end
  let count = count + 1
end
let xlow = xq
let xhigh = xnext
let count = 0
while count < {halvings}
  let xmid = (xlow + xhigh)/2
{run_mid}  let changed = abs((qv gt half) - q_start)
  if changed > 0.5
    let xhigh = xmid
  else
    let xlow = xmid
  end
  let count = count + 1
end
echo "found $&found"
"""

# vectors made after the first tran would belong to that plot alone, so
# every result is declared in the constant plot first
DECLARE = "\n".join(f"let {name} = 0" for name in (
    "fa", "fb", "fc", "xt", "xq", "qv", "xnext", "xlow", "xhigh", "xmid",
    "q_start", "direction", "found", "count", "changed")) + "\nlet half = vdd_cs/2"


def indent(text, spaces):
    return "".join(" " * spaces + line + "\n" for line in text.splitlines())


def deck_body():
    return "".join([
        RUN.format(x="xa", store="fa", tag="point"),
        RUN.format(x="xb", store="fb", tag="point"),
        PROXY,
        RUN.format(x="xq", store="fc", tag="decision"),
        BRACKET.format(steps=BRACKET_STEPS, halvings=HALVINGS,
                       run_next=indent(RUN.format(x="xnext", store="fc", tag="decision"), 4),
                       run_mid=indent(RUN.format(x="xmid", store="fc", tag="decision"), 2)),
    ])


def write_deck(folder, dp, dn, header, netlist, root):
    def nets(code):
        return " ".join("one" if bit else "zero" for bit in code_bits(code))

    guess = (dp - dn) * GUESS_LSB_MV * 1e-3
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = BENCH.format(
        dp=dp, dn=dn, header=header, netlist=netlist, stdcells=stdcells,
        cells="\n".join(f".include {root / 'spice' / name}" for name in CELLS),
        dp_nets=nets(dp), dn_nets=nets(dn),
        start_low=f"{guess - 3e-3:.6g}", start_high=f"{guess + 3e-3:.6g}",
        declare=DECLARE, body=deck_body())
    path = Path(folder) / f"trip_{dp}_{dn}.sp"
    path.write_text(text)
    return path


LINE = re.compile(r"^(point|decision)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_log(text):
    """Proxy points and (input, q) decisions of one trip search."""
    points, decisions = [], []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        tag, x, split, q = match.groups()
        try:
            values = float(x), float(split), float(q)
        except ValueError:
            raise ValueError(f"garbled result line: {line!r}") from None
        if tag == "point":
            points.append(values[:2])
        else:
            decisions.append((values[0], values[2]))
    if len(decisions) < 2:
        raise ValueError("simulation log lacks its decisions")
    return points, decisions


def trip_from_log(text, vdd):
    """Trip from every decision of the search, which must flip exactly once."""
    _, decisions = parse_log(text)
    by_input = {}
    for x, q in decisions:
        by_input.setdefault(x, set()).add(1 if q > vdd / 2 else 0)
    if any(len(seen) > 1 for seen in by_input.values()):
        raise ValueError("one input gave both decisions")
    inputs = sorted(by_input)
    return trip_from_ramp(inputs, [by_input[x].pop() for x in inputs])


def simulate(path):
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=out,
                                stderr=subprocess.STDOUT, cwd=path.parent)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path.name}, see {log}")
    return text


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"trim: {missing} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    pairs = code_pairs()
    decks = [write_deck(folder, dp, dn, header, netlist, root) for dp, dn in pairs]
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            logs = list(pool.map(simulate, decks))
        trips = {pair: 1e3 * trip_from_log(text, vdd) for pair, text in zip(pairs, logs)}
    except (RuntimeError, ValueError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1
    for (dp, dn), trip in trips.items():
        print(f"trip_{dp}_{dn}_mv = {trip:.4f}")
    for name, value in trim_figures(trips).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
