"""The real-number model against the transistors: final trim codes of a noiseless dark calibration at one corner."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import noise, trim
from measure.wave import MeasureError, bits, crossings, read_table

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / name for name in (
    "wef_channel_model.sv", "wef_tia_model.sv", "wef_sampler_model.sv",
    "wef_clockgen_model.sv", "wef_comparator_model.sv")] + [
    ROOT / "rtl" / "wef_calctrl.sv", ROOT / "rtl" / "sim" / "sg13g2_lgcp_1.sv"]
BENCHES = {"calibrate": ROOT / "model" / "tb_calibrate.sv", "encoder": ROOT / "model" / "tb_encoder.sv"}

STRAYS = (2e-7, -2e-7)
DARK_A = 0.1e-6
CODE_FIRST, CODE_LAST = 1, 62

# first guess of the move of one count, before two trips of a bank are known
STEP_GUESS_V = 1.0e-3
MAX_TRIPS = 8


# trips at the search's operating point are bisected over twice the width around their estimate,
# down to about RESOLUTION_V, and over the trim bench's whole window if the flip lies outside
RESOLUTION_V = 0.1e-3
WIDTH_FIRST_V = 3e-3
WIDTH_GUESSED_V = 1.5e-3
WIDTH_MEASURED_V = 0.5e-3

# the codes before the last decision, which make it follow a decision of 1 or of 0 for any input
# near the trip at codes 1 and 1, and the search's own codes around its flip
PREVIOUS_ONE = (CODE_FIRST, CODE_LAST)
PREVIOUS_ZERO = (CODE_LAST, CODE_FIRST)
PREVIOUS_SEARCH = (CODE_FIRST, CODE_FIRST)

KICK_BODY = """\
let vp = {common_mode:.6g} + ({x:.6g})/2
let vn = {common_mode:.6g} - ({x:.6g})/2
alter vsp dc = $&vp
alter vsn dc = $&vn
save v(xcore.refp) v(xcore.refn)
tran 50p {stop:g}n
meas tran q_one find v(q) at={read_one:g}n
meas tran q_zero find v(q) at={read_zero:g}n
let ref_held = v(xcore.refp) - v(xcore.refn)
meas tran ref_one find ref_held at={before_zero:g}n
meas tran ref_zero find ref_held at={before_next:g}n
"""

# clk1 to q near the decision bench's figure, which this bench does not rerun since it moves edges and not codes
DECISION_NS = 1.1

PARAMETERS = ("tia_gain_ohm", "tia_bandwidth_hz", "tia_offset_v", "noise_rms_v", "decision_ns")
# a parameter file without it leaves the held threshold free of the decision before it
OPTIONAL = ("kick_v",)

TIA_DECK = """\
tia of the model: transimpedance, output offset and bandwidth at the hold capacitors
.include {header}
.include {netlist}
.param vcm={{0.58*vdd}}
vsup vdd 0 {{vdd}}
vth vth 0 {{vcm}}

* 2 pF photodiodes in the dark, stray light on iinp alone, the track-and-hold in track as load
xbias vdd 0 0 ibias vocm ok icmp wef_bias
xtia vdd 0 in_p in_n out_p out_n vocm ibias 0 0 wef_tia
cpd_p in_p 0 2p
cpd_n in_n 0 2p
ipd_p in_p 0 dc {dark} ac 1
ipd_n in_n 0 dc {dark}
istray in_p 0 dc 0
xhold vdd 0 out_p out_n vth vth vdd 0 0 0 0 0 0 {codes} hold_q hold_qb wef_core

.control
set num_threads=1
alter istray dc = {stray_pos}
op
let out_pos_mv = 1e3 * (v(xhold.inp) - v(xhold.inn))
let cm_pos_mv = 1e3 * (v(out_p) + v(out_n)) / 2
print out_pos_mv
print cm_pos_mv
alter istray dc = {stray_neg}
op
let out_neg_mv = 1e3 * (v(xhold.inp) - v(xhold.inn))
let cm_neg_mv = 1e3 * (v(out_p) + v(out_n)) / 2
print out_neg_mv
print cm_neg_mv
alter istray dc = 0
ac dec 40 1k 1g
let z = mag(v(xhold.inp) - v(xhold.inn))
let z_rel = z / z[0]
meas ac bw when z_rel=0.7071 fall=last
let z_low_kohm = z[0] / 1e3
print z_low_kohm
.endc
.end
"""

# the whole channel as in the wake bench, stopped at ready
CALIBRATION_DECK = """\
whole channel from the pd-high operating point to ready, stray light {stray:g} A
.include {header}
.include {netlist}
.include {stdcells}
{includes}
.param tclk=4n trel=20n

vmacro vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}
xclock vddb 0 clk bench_clock
xpd vddb 0 pd bench_pd
vth vth 0 0
xthreshold 0 vthp vthn vth bench_threshold

cjp iinp 0 2p
cjn iinn 0 2p
idiodep iinp 0 dc {current_p:g}
idioden iinn 0 dc {current_n:g}

xdut vdd 0 iinp iinn vthp vthn clk pd q qb ready wef_top
cq q 0 5f
cqb qb 0 5f
cready ready 0 5f

.tran 100p 3u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
stop when v(ready) > {half:g}
run
wrdata calibration.dat {vectors}
.endc
.end
"""

CODE_VECTORS = [f"v(xdut.d{side}{k})" for side in "pn" for k in range(6)]
CALIBRATION_VECTORS = ["v(ready)"] + CODE_VECTORS
TREL_S = 20e-9


def code_error(model_codes, spice_codes):
    """Largest difference of any code over both signs; each argument maps a sign to (dp, dn)."""
    if set(model_codes) != set(spice_codes) or not model_codes:
        raise ValueError(f"codes for signs {sorted(model_codes)} against {sorted(spice_codes)}")
    worst = 0
    for sign in model_codes:
        for model, spice in zip(model_codes[sign], spice_codes[sign]):
            if not isinstance(model, int) or not isinstance(spice, int):
                raise ValueError(f"code {model!r} or {spice!r} is not a whole number")
            worst = max(worst, abs(model - spice))
    return worst


def stop_code(trips, x, bank_p):
    """The code at which a noiseless search stops, from a complete table of one bank.

    The bank's own table maps codes 1 to 62 to trip points with the other bank at 1. The
    search moves from code 2 until the decision flips, or stops at 62.
    """
    sign = 1 if bank_p else -1
    for code in range(CODE_FIRST + 1, CODE_LAST + 1):
        if sign * (trips[code] - x) > 0:
            return code
    return CODE_LAST


def next_probe(measured, x, sign, step_guess=STEP_GUESS_V):
    """The code to measure next, or None once the flip lies between two measured neighbours.

    measured maps codes to trips of the moving bank; the flip is the first code from 2 on
    whose trip lies past x in the direction sign.
    """
    past = sorted(code for code, trip in measured.items() if sign * (trip - x) > 0 and code > CODE_FIRST)
    short = sorted(code for code, trip in measured.items() if sign * (trip - x) <= 0)
    if not short:
        raise ValueError("the first code already lies past the input, so this bank does not move")
    low = max(short)
    high = past[0] if past else None
    if high is not None and low > high:
        raise ValueError(f"the bank is not monotonic: code {low} short of the input, {high} past it")
    if high == low + 1:
        return None
    if high is None and low == CODE_LAST:
        return None
    if high is not None:
        slope = (measured[high] - measured[low]) / (high - low)
    else:
        codes = sorted(measured)
        slope = (measured[codes[-1]] - measured[codes[-2]]) / (codes[-1] - codes[-2]) if len(codes) > 1 else sign * step_guess
    if sign * slope <= 0:
        raise ValueError("the measured trips move the wrong way")
    estimate = low + (x - measured[low]) / slope
    probe = math.ceil(estimate - 1e-9)
    # an estimate on a code already measured tries the code below it, kept inside the bracket
    if probe in measured:
        probe -= 1
    top = high - 1 if high is not None else CODE_LAST
    return min(max(probe, low + 1), top)


def fill_table(measured):
    """A trip for every code 1 to 62, linear between measured codes and beyond the outer ones."""
    codes = sorted(measured)
    if len(codes) < 2:
        raise ValueError("a bank needs two measured trips at least")
    table = {}
    for code in range(CODE_FIRST, CODE_LAST + 1):
        if code in measured:
            table[code] = measured[code]
            continue
        above = [c for c in codes if c > code]
        below = [c for c in codes if c < code]
        if below and above:
            low, high = below[-1], above[0]
        elif above:
            low, high = above[0], above[1]
        else:
            low, high = below[-2], below[-1]
        table[code] = measured[low] + (measured[high] - measured[low]) * (code - low) / (high - low)
    return table


def write_parameters(path, values, table_p, table_n):
    lines = [f"{name} {values[name]:.9g}" for name in PARAMETERS + OPTIONAL if name in values]
    lines += [f"trip_p {code} {table_p[code]:.9g}" for code in range(CODE_FIRST, CODE_LAST + 1)]
    lines += [f"trip_n {code} {table_n[code]:.9g}" for code in range(CODE_FIRST, CODE_LAST + 1)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """(values, trip table of bank p, of bank n) of a parameter file, every code 1 to 62 required."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    values, tables = {}, {"trip_p": {}, "trip_n": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in tables and len(words) == 3:
                tables[words[0]][int(words[1])] = float(words[2])
            elif words[0] in PARAMETERS + OPTIONAL and len(words) == 2:
                values[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled line {line!r}") from None
    if missing := [name for name in PARAMETERS if name not in values]:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    for name, table in tables.items():
        if sorted(table) != list(range(CODE_FIRST, CODE_LAST + 1)):
            raise ValueError(f"{path}: {name} does not hold exactly the codes 1 to 62")
    if not all(math.isfinite(v) for v in values.values()) or values["tia_bandwidth_hz"] <= 0:
        raise ValueError(f"{path}: a parameter is not finite, or the bandwidth is not positive")
    return values, tables["trip_p"], tables["trip_n"]


CALIBRATION_LINE = re.compile(r"^calibration (\d+) dp (\d+) dn (\d+) residual_mv (\S+) ready_ns (\S+) offset_mv (\S+)$")


def parse_calibrations(text):
    """[(dp, dn, residual_mv, ready_ns, offset_mv)] of a tb_calibrate log, which must end cleanly with no timeout."""
    runs = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("calibration") and " timeout " in f"{line} ":
            raise ValueError(f"a calibration did not finish: {line!r}")
        match = CALIBRATION_LINE.match(line)
        if line.startswith("calibration ") and not match:
            raise ValueError(f"garbled calibration line {line!r}")
        if match:
            try:
                runs.append((int(match[2]), int(match[3]), float(match[4]), float(match[5]), float(match[6])))
            except ValueError:
                raise ValueError(f"garbled calibration line {line!r}") from None
    if not runs or not re.search(r"(?m)^done$", text):
        raise ValueError("the model log lacks its calibrations or its end")
    for dp, dn, *_ in runs:
        if not (CODE_FIRST <= dp <= CODE_LAST and CODE_FIRST <= dn <= CODE_LAST):
            raise ValueError(f"codes {dp} and {dn} lie outside 1 to 62")
    return runs


def compile_model(folder, bench="calibrate"):
    image = Path(folder) / f"model_{bench}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCHES[bench]), *map(str, MODEL_SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return image


def run_model(image, parameters, *arguments, timeout=3600):
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}", *arguments],
                            capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"the model failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def model_calibration(image, parameters, stray):
    dp, dn, residual_mv, ready_ns, _ = parse_calibrations(run_model(image, parameters, f"+istray={stray:g}"))[0]
    return dp, dn, residual_mv, ready_ns


def tia_deck(folder, header, netlist):
    path = Path(folder) / "model_tia.sp"
    path.write_text(TIA_DECK.format(header=header, netlist=netlist, dark=f"{DARK_A:g}", codes=" ".join(["0"] * 12),
                                    stray_pos=f"{STRAYS[0]:g}", stray_neg=f"{STRAYS[1]:g}"))
    return path


def tia_parameters(text):
    """Transimpedance in ohm, output offset in V and bandwidth in Hz from the TIA deck's log."""
    found = noise.read_figures(text, ["out_pos_mv", "out_neg_mv", "bw", "z_low_kohm", "cm_pos_mv", "cm_neg_mv"])
    gain = (found["out_pos_mv"] - found["out_neg_mv"]) * 1e-3 / (STRAYS[0] - STRAYS[1])
    if not gain > 0 or not found["bw"] > 0:
        raise ValueError(f"the TIA gives {gain:g} ohm and {found['bw']:g} Hz")
    return {"tia_gain_ohm": gain, "tia_offset_v": 0.5e-3 * (found["out_pos_mv"] + found["out_neg_mv"]),
            "tia_bandwidth_hz": found["bw"], "ac_gain_ohm": 1e3 * found["z_low_kohm"],
            "common_mode_v": {STRAYS[0]: 1e-3 * found["cm_pos_mv"], STRAYS[1]: 1e-3 * found["cm_neg_mv"]}}


def channel_files(wake_text, netlist_text):
    """The files that the wake bench includes, less those whose subcircuits the netlist already defines."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}
    files = []
    for name in re.findall(r"(?im)^\s*\.include\s+(\S+)", wake_text):
        path = (ROOT / "benches" / name).resolve()
        if not path.is_file():
            raise ValueError(f"the wake bench includes {name}, which is missing")
        own = {found.lower() for found in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())}
        if not own & defined:
            files.append(path)
    if not files:
        raise ValueError("the wake bench includes nothing beside the netlist's cells")
    return files


def calibration_deck(folder, header, netlist, stray, vdd):
    """The whole channel as the wake bench has it, with $ROOT resolved in each included file."""
    folder = Path(folder)
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    includes = []
    for path in channel_files((ROOT / "benches" / "wake.sp").read_text(), Path(netlist).read_text()):
        copy = folder / f"channel_{path.name}"
        copy.write_text(path.read_text().replace("$ROOT", str(ROOT)))
        includes.append(f".include {copy}")
    name = "pos" if stray > 0 else "neg"
    (folder / name).mkdir(exist_ok=True)
    path = folder / name / "calibration.sp"
    path.write_text(CALIBRATION_DECK.format(
        header=header, netlist=netlist, stdcells=stdcells, includes="\n".join(includes), stray=stray,
        current_p=DARK_A + stray, current_n=DARK_A, vectors=" ".join(CALIBRATION_VECTORS), half=vdd / 2))
    return path


def spice_codes(folder, vdd):
    """(dp, dn, ready in us from pd release) read where ready rises."""
    table = read_table(Path(folder) / "calibration.dat", CALIBRATION_VECTORS)
    rises = crossings(table["time"], table["ready"], vdd / 2, True)
    rises = rises[rises > TREL_S]
    if not len(rises):
        raise MeasureError("ready never rose")
    return bits(table, "xdut.dp", vdd, rises[0]), bits(table, "xdut.dn", vdd, rises[0]), (rises[0] - TREL_S) * 1e6


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set") from None


def calibration_trip(folder, header, netlist, vdd, pair, common_mode, previous, estimate, width):
    """Trip at the search's operating point, the decisions before it at the codes previous."""
    name = f"trip_{pair[0]}_{pair[1]}_after_{previous[0]}_{previous[1]}"
    halvings = max(3, math.ceil(math.log2(2 * width / RESOLUTION_V)))
    try:
        deck = trim.write_deck(folder, *pair, header, netlist, common_mode=common_mode, calibrating=True,
                               previous=previous, window=(estimate - width, estimate + width), halvings=halvings,
                               name=name)
        return trim.trip_from_log(trim.simulate(deck), vdd)
    except ValueError:
        deck = trim.write_deck(folder, *pair, header, netlist, common_mode=common_mode, calibrating=True,
                               previous=previous, name=name)
        return trim.trip_from_log(trim.simulate(deck), vdd)


def kick_deck(folder, header, netlist, common_mode, x):
    """A decision of 1 at codes 1 and 62 and one of 0 at 62 and 1, with the held threshold difference after each."""
    cycle = trim.CYCLE_NS
    # decisions at clk1 near 37.25 ns and 53.25 ns, q read at the end of each clk1 phase
    body = KICK_BODY.format(common_mode=common_mode, x=x, stop=12 + 3.6 * cycle, read_one=12 + 2 * cycle - 0.1,
                            read_zero=12 + 3 * cycle - 0.1, before_zero=5.0 + 3 * cycle, before_next=5.0 + 4 * cycle)
    return trim.write_deck(folder, *PREVIOUS_ZERO, header, netlist, common_mode=common_mode, calibrating=True,
                           previous=PREVIOUS_ONE, body=body, name="kick")


def kick_from_log(text, vdd):
    """Held threshold difference after a decision of 1 less that after a decision of 0, in V."""
    found = noise.read_figures(text, ["q_one", "q_zero", "ref_one", "ref_zero"])
    if not (found["q_one"] > vdd / 2 > found["q_zero"]):
        raise ValueError(f"the kick deck decided {found['q_one']:g} V and {found['q_zero']:g} V, not 1 and 0")
    return found["ref_one"] - found["ref_zero"]


def search_bank(folder, header, netlist, vdd, x, base, common_mode, step_guess=None):
    """Measured trips of the bank that a calibration at input x moves, around its flip."""
    bank_p = x > base
    sign = 1 if bank_p else -1
    measured = {CODE_FIRST: base}
    while (code := next_probe(measured, x, sign, step_guess or STEP_GUESS_V)) is not None:
        if len(measured) > MAX_TRIPS:
            raise ValueError(f"no flip found in {MAX_TRIPS} trips")
        below = max(c for c in measured if c < code)
        above = [c for c in measured if c > code]
        if above:
            slope, width = (measured[min(above)] - measured[below]) / (min(above) - below), WIDTH_MEASURED_V
        elif len(measured) > 1:
            slope, width = (measured[below] - base) / (below - CODE_FIRST), WIDTH_MEASURED_V
        elif step_guess:
            slope, width = sign * step_guess, WIDTH_GUESSED_V
        else:
            slope, width = sign * STEP_GUESS_V, WIDTH_FIRST_V
        pair = (code, CODE_FIRST) if bank_p else (CODE_FIRST, code)
        measured[code] = calibration_trip(folder, header, netlist, vdd, pair, common_mode, PREVIOUS_SEARCH,
                                          measured[below] + slope * (code - below), width)
    return bank_p, measured


def block_runs(folder, header, netlist, vdd, temp_c):
    """TIA, trips around each flip at the search's operating point and decision noise, one simulation at a time."""
    tia = tia_parameters(trim.simulate(tia_deck(folder, header, netlist)))
    common_mode = tia["common_mode_v"]
    base_one = calibration_trip(folder, header, netlist, vdd, (CODE_FIRST, CODE_FIRST), common_mode[STRAYS[0]],
                                PREVIOUS_ONE, 0.0, WIDTH_FIRST_V)
    kick = kick_from_log(trim.simulate(kick_deck(folder, header, netlist, common_mode[STRAYS[0]], base_one)), vdd)
    bases = {True: base_one, False: base_one - kick}
    banks = {"p": {}, "n": {}}
    step_guess = None
    for stray in STRAYS:
        x = tia["tia_gain_ohm"] * stray + tia["tia_offset_v"]
        bank_p, measured = search_bank(folder, header, netlist, vdd, x, bases[x > base_one], common_mode[stray],
                                       step_guess)
        banks["p" if bank_p else "n"] = measured
        # the banks mirror each other, so the mean step of the first search starts the second
        far = max(measured)
        if far > CODE_FIRST:
            step_guess = abs(measured[far] - measured[CODE_FIRST]) / (far - CODE_FIRST)
    tia_noise, comparator_noise = noise.write_decks(folder, header, netlist)
    found = noise.decision_noise(folder, trim.simulate(tia_noise), trim.simulate(comparator_noise), temp_c)
    rms = math.sqrt(found["ktc"] + found["comparator"] + found["tia"])
    return tia, bases, kick, banks, rms


def kick_free(banks, bases, kick):
    """Both banks' tables without the step of the held threshold that the decision before each trip left.

    The p bank's trips follow decisions of 1 and the n bank's decisions of 0, so each table moves
    by half of kick_v towards the trip that neither decision would leave.
    """
    middle = bases[True] - kick / 2
    tables = {"p": {code: trip - kick / 2 for code, trip in banks["p"].items()},
              "n": {code: trip + kick / 2 for code, trip in banks["n"].items()}}
    for table in tables.values():
        table[CODE_FIRST] = middle
    return tables


def transistor_runs(folder, header, netlist, vdd):
    codes = {}
    for stray in STRAYS:
        deck = calibration_deck(folder, header, netlist, stray, vdd)
        trim.simulate(deck)
        codes[stray] = spice_codes(deck.parent, vdd)
    return codes


def main_model():
    header, netlist, folder, vdd, temp_c = environment()
    image = compile_model(folder)
    with ThreadPoolExecutor(max_workers=trim.WORKERS) as pool:
        spice_run = pool.submit(transistor_runs, folder, header, netlist, vdd)
        blocks = pool.submit(block_runs, folder, header, netlist, vdd, temp_c)
        tia, bases, kick, banks, rms = blocks.result()
        spice = spice_run.result()

    for side, stray in (("p", STRAYS[0]), ("n", STRAYS[1])):
        # a bank that neither sign moves still needs a slope, from its far end
        if len(banks[side]) < 2:
            pair = (CODE_LAST, CODE_FIRST) if side == "p" else (CODE_FIRST, CODE_LAST)
            base = bases[side == "p"]
            banks[side] = {CODE_FIRST: base, CODE_LAST: calibration_trip(
                folder, header, netlist, vdd, pair, tia["common_mode_v"][stray], PREVIOUS_SEARCH, base, 0.1)}
    tables = {side: fill_table(bank) for side, bank in kick_free(banks, bases, kick).items()}
    values = {name: tia[name] for name in ("tia_gain_ohm", "tia_bandwidth_hz", "tia_offset_v")}
    values.update(noise_rms_v=rms, decision_ns=DECISION_NS, kick_v=kick)
    parameters = folder / "model_params.txt"
    write_parameters(parameters, values, tables["p"], tables["n"])

    model = {}
    for stray in STRAYS:
        model[stray] = model_calibration(image, parameters, stray)
    error = code_error({s: model[s][:2] for s in STRAYS}, {s: spice[s][:2] for s in STRAYS})

    print(f"code_error = {error}")
    for stray in STRAYS:
        name = "pos" if stray > 0 else "neg"
        print(f"model_dp_{name} = {model[stray][0]}")
        print(f"model_dn_{name} = {model[stray][1]}")
        print(f"spice_dp_{name} = {spice[stray][0]}")
        print(f"spice_dn_{name} = {spice[stray][1]}")
        print(f"model_residual_{name}_mv = {model[stray][2]:.4f}")
        print(f"model_ready_{name}_us = {1e-3 * model[stray][3]:.4f}")
        print(f"spice_ready_{name}_us = {spice[stray][2]:.4f}")
    print(f"tia_gain_kohm = {1e-3 * values['tia_gain_ohm']:.4f}")
    print(f"tia_offset_mv = {1e3 * values['tia_offset_v']:.4f}")
    print(f"tia_bw_mhz = {1e-6 * values['tia_bandwidth_hz']:.4f}")
    print(f"noise_mv = {1e3 * rms:.4f}")
    print(f"kick_mv = {1e3 * kick:.4f}")
    for stray in STRAYS:
        name = "pos" if stray > 0 else "neg"
        print(f"common_mode_{name}_mv = {1e3 * tia['common_mode_v'][stray]:.4f}")
    for side, bank in banks.items():
        for code, trip in sorted(bank.items()):
            pair = (code, CODE_FIRST) if side == "p" else (CODE_FIRST, code)
            print(f"trip_{pair[0]}_{pair[1]}_{side}_mv = {1e3 * trip:.4f}")
    return 0


def main_tia():
    header, netlist, folder, _, _ = environment()
    tia = tia_parameters(trim.simulate(tia_deck(folder, header, netlist)))
    print(f"gain_kohm = {1e-3 * tia['tia_gain_ohm']:.4f}")
    print(f"ac_gain_kohm = {1e-3 * tia['ac_gain_ohm']:.4f}")
    print(f"offset_mv = {1e3 * tia['tia_offset_v']:.4f}")
    print(f"bw_mhz = {1e-6 * tia['tia_bandwidth_hz']:.4f}")
    return 0


def main(arguments):
    try:
        return main_tia() if arguments == ["tia"] else main_model()
    except (RuntimeError, ValueError, MeasureError, subprocess.TimeoutExpired) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
