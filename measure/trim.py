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
CARRY_STEPS = ((1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (61, 62))
WINDOW_MV = 90.0
HALVINGS = 12
WORKERS = 2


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


def carry_steps(trips):
    """Signed step of each carry of each bank, keyed by bank side and codes."""
    steps = {}
    try:
        for low, high in CARRY_STEPS:
            steps[("p", low, high)] = trips[(high, FIRST_CODE)] - trips[(low, FIRST_CODE)]
            steps[("n", low, high)] = trips[(FIRST_CODE, low)] - trips[(FIRST_CODE, high)]
    except KeyError as missing:
        raise ValueError(f"no trip point for codes {missing}") from None
    return steps


def trim_figures(trips):
    """Signed reach, mean step, largest and smallest step, in the unit of trips."""
    try:
        base = trips[(FIRST_CODE, FIRST_CODE)]
        range_pos = trips[(LAST_CODE, FIRST_CODE)] - base
        range_neg = base - trips[(FIRST_CODE, LAST_CODE)]
    except KeyError as missing:
        raise ValueError(f"no trip point for codes {missing}") from None
    steps = carry_steps(trips).values()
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
.include {drivers}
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

* input through 1 kohm, about the closed-loop output of the tia, and threshold through 10 kohm
vsp sp 0 {{vcm}}
vsn sn 0 {{vcm}}
rsp sp tiap 1k
rsn sn tian 1k
vth th 0 {{vcm}}
rthp th vthp 10k
rthn th vthn 10k

* forced codes through the macro's own bit drivers
xlow zero vdd 0 sg13g2_tielo
xhigh one vdd 0 sg13g2_tiehi
xcodes vdd 0 {dp_nets} {dn_nets}
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 wef_codedrive
xbias vdd 0 zero ibias vocm bias_ok icmp wef_bias
{flags}xcore vdd 0 tiap tian vthp vthn trk trkb {cal} {byp} clk1 clks icmp
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 q qb wef_core
cq q 0 5f
cqb qb 0 5f
xload_q q_logic q vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(q)
{declare}
let xlow = {start_low}
let xhigh = {start_high}
{body}
.endc
.end
"""

# every trip is bisected on q over the whole window, to 0.044 mV, since the load of the
# last codes makes any estimate from the latch split unreliable
RUN = """\
let vp = vcm_cs + xmid/2
let vn = vcm_cs - xmid/2
alter vsp dc = $&vp
alter vsn dc = $&vn
* q is read 4 ns after clk1 rises, over twice the slowest decision time
tran 50p {stop:g}n
meas tran q_run find v(q) at={read:g}n
let qv = q_run
echo "decision $&xmid $&q_run"
"""

BISECT = """\
let count = 0
while count < {halvings}
  let xmid = (xlow + xhigh)/2
{run}  if qv gt half
    let xhigh = xmid
  else
    let xlow = xmid
  end
  let count = count + 1
end
"""

# vectors made after the first tran would belong to that plot alone, so
# every result is declared in the constant plot first
DECLARE = "\n".join(f"let {name} = 0" for name in (
    "qv", "xmid", "count")) + "\nlet half = vdd_cs/2"


def indent(text, spaces):
    return "".join(" " * spaces + line + "\n" for line in text.splitlines())


def deck_body(halvings=HALVINGS, cycles=0):
    stop = 9 + CYCLE_NS * cycles
    return BISECT.format(halvings=halvings, run=indent(RUN.format(stop=stop, read=stop - 0.1), 2))


# calibration's own conditions: the logic's cal and byp through its output buffers, byp falling
# just after a rise of trk as the logic clocks it, and the codes of the decision before the last
# one, switched just after the last rise of trk as the logic switches them
CYCLE_NS = 16
FLAGS = """\
vcal_src cal_src 0 {{vdd}}
xcal_buf cal cal_src vdd 0 sg13g2_buf_1
vbyp_src byp_src 0 pwl(0 {{vdd}} {byp_fall:g}n {{vdd}} {byp_edge:g}n 0)
xbyp_buf byp byp_src vdd 0 sg13g2_buf_1
cw_cal cal 0 5f
cw_byp byp 0 15f
"""
CODE_SOURCE = "vcode_{name} {name} 0 pwl(0 {before} {switch:g}n {before} {edge:g}n {after})\n"


# the bit drivers are no listed cell, so the decks include them as wef_logic has them
DRIVERS = Path(__file__).resolve().parent.parent / "spice" / "wef_codedrive.spice"


def write_deck(folder, dp, dn, header, netlist, common_mode=None, calibrating=False, bypass_cycles=2, cycles=2,
               previous=None, window=None, halvings=HALVINGS, body=None, name=None):
    """The trip deck of one code pair.

    By default the input pair and both threshold pins sit at 0.58 vdd, cal and byp are low and
    one decision is bisected over the whole window. common_mode sets the input pair's common
    mode in volts. calibrating holds cal high and byp high for bypass_cycles, then low, and
    takes the decision after cycles more; previous is the code pair of every decision before
    the last one. window is the (low, high) range of the bisection in volts, and body replaces
    the bisection in the control section.
    """
    low, high = window if window is not None else (-WINDOW_MV * 1e-3, WINDOW_MV * 1e-3)
    if not low < high:
        raise ValueError(f"window {low:g} to {high:g} V is empty")
    if calibrating and (cycles < 1 or bypass_cycles < 1):
        raise ValueError("a calibrating deck needs one cycle at least with byp high and one after it falls")
    if previous is not None and not calibrating:
        raise ValueError("codes before the last decision need a calibrating deck")
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    flags, sources, cal, byp, run_cycles = "", "", "zero", "zero", 0
    nets = {side: ["one" if bit else "zero" for bit in code_bits(code)] for side, code in (("p", dp), ("n", dn))}
    if calibrating:
        # trk rises near 13.6 ns and every 16 ns after it, and the logic's outputs follow about 0.3 ns later
        byp_fall = 13.8 + CYCLE_NS * (bypass_cycles - 1)
        run_cycles = bypass_cycles - 1 + cycles
        flags = FLAGS.format(byp_fall=byp_fall, byp_edge=byp_fall + 0.05)
        cal, byp = "cal", "byp"
        if previous is not None:
            switch = 13.8 + CYCLE_NS * (run_cycles - 1)
            for side, before_code, code in (("p", previous[0], dp), ("n", previous[1], dn)):
                for bit, (before, after) in enumerate(zip(code_bits(before_code), code_bits(code))):
                    if before != after:
                        net = f"d{side}_in{bit}"
                        nets[side][bit] = net
                        sources += CODE_SOURCE.format(name=net, before="{vdd}" if before else "0",
                                                      after="{vdd}" if after else "0", switch=switch,
                                                      edge=switch + 0.05)
    text = BENCH.format(
        dp=dp, dn=dn, header=header, netlist=netlist, stdcells=stdcells, drivers=DRIVERS,
        dp_nets=" ".join(nets["p"]), dn_nets=" ".join(nets["n"]), flags=flags + sources, cal=cal, byp=byp,
        start_low=f"{low:.6g}", start_high=f"{high:.6g}",
        declare=DECLARE, body=body if body is not None else deck_body(halvings, run_cycles))
    if common_mode is not None:
        text = text.replace("vcm_cs + xmid/2", f"{common_mode:.6g} + xmid/2").replace(
            "vcm_cs - xmid/2", f"{common_mode:.6g} - xmid/2")
    path = Path(folder) / f"{name or f'trip_{dp}_{dn}'}.sp"
    path.write_text(text)
    return path


LINE = re.compile(r"^decision\s+(\S+)\s+(\S+)\s*$")


def parse_log(text):
    """(input, q) decisions of one trip search."""
    decisions = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            decisions.append((float(match.group(1)), float(match.group(2))))
        except ValueError:
            raise ValueError(f"garbled result line: {line!r}") from None
    if len(decisions) < 2:
        raise ValueError("simulation log lacks its decisions")
    return decisions


def trip_from_log(text, vdd):
    """Trip from every decision of the search, which must flip exactly once."""
    decisions = parse_log(text)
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
    pairs = code_pairs()
    decks = [write_deck(folder, dp, dn, header, netlist) for dp, dn in pairs]
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            logs = list(pool.map(simulate, decks))
        trips = {pair: 1e3 * trip_from_log(text, vdd) for pair, text in zip(pairs, logs)}
    except (RuntimeError, ValueError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1
    for (dp, dn), trip in trips.items():
        print(f"trip_{dp}_{dn}_mv = {trip:.4f}")
    for (side, low, high), step in carry_steps(trips).items():
        print(f"step_{side}_{low}_{high}_mv = {step:.4f}")
    for name, value in trim_figures(trips).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
