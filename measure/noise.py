"""Noise of one decision, referred to the TIA output, against the smallest trim step.

Transients are noiseless, so the figure is an estimate built from .noise and
kT/C. Three parts add as powers:

- kT/C of the four hold nodes. The decision compares (inp - inn) with
  (refp - refn), each node holds its own independent sample of variance
  kT/C_i, and the hold is unity gain from the TIA output, so the sampled
  variance is kT/C_inp + kT/C_inn + kT/C_refp + kT/C_refn, near 4 kT/C.
- the comparator's input-referred noise during integration, from .noise of the
  first stage held at the start of its integration and integrated over an
  equivalent noise bandwidth of 1/(2 T_int).
- the TIA's differential output noise as the hold capacitors see it: its
  density weighed by the track-and-hold's transfer from the TIA output to the
  hold nodes, integrated to the top of the sweep, well past the hold bandwidth.
  The noise-gain peak of the photodiode capacitance against the feedback
  capacitance lies past the TIA's closed-loop bandwidth and reaches the hold
  capacitors up to their own bandwidth.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import trim

BOLTZMANN = 1.380649e-23

# integration time of the first stage, an estimate held fixed over the corners
INTEGRATION_S = 0.3e-9

# noise below 1 kHz is a drift of the offset over many decisions, not noise of one
LOW_HZ = 1e3

# the first carry is the smallest step of either bank, since the step grows as a higher code
# leaves the latch node lighter; the trim bench checks every carry
STEP_PAIRS = ((1, 1), (2, 1), (1, 2))
HOLD_NODES = ("inp", "inn", "refp", "refn")

TIA_DECK = """\
noise of the tia with its photodiodes and the track-and-hold in track
.include {header}
.include {netlist}
.param vcm={{0.58*vdd}}
vsup vdd 0 {{vdd}}
vth vth 0 {{vcm}}

* channel as in tia_loop, 2 pF photodiodes; the source drives one input only, which is
* enough for the differential transimpedance and leaves one input source for .noise
xbias vdd 0 0 ibias vocm ok icmp wef_bias
xtia vdd 0 in_p in_n out_p out_n vocm ibias 0 0 wef_tia
cpd_p in_p 0 2p
cpd_n in_n 0 2p
ipd_p in_p 0 dc 0.1u ac 1
ipd_n in_n 0 dc 0.1u
xhold vdd 0 out_p out_n vth vth vdd 0 0 0 0 0 0 {codes} hold_q hold_qb wef_core

* hold bandwidth, ideal drive in track
vdrive_cm drive_cm 0 {{vcm}}
vdrive_p drive_p drive_cm dc 0 ac 0.5
vdrive_n drive_n drive_cm dc 0 ac 0.5 180
xband vdd 0 drive_p drive_n vth vth vdd 0 0 0 0 0 0 {codes} band_q band_qb wef_core

* hold node capacitance, read in hold through an ac probe on each node
vhold_cm hold_cm 0 {{vcm}}
xcap vdd 0 hold_cm hold_cm hold_cm hold_cm 0 vdd 0 0 0 0 0 {codes} cap_q cap_qb wef_core
vprobe_inp xcap.inp 0 dc {{vcm}} ac 1
vprobe_inn xcap.inn 0 dc {{vcm}} ac 1
vprobe_refp xcap.refp 0 dc {{vcm}} ac 1
vprobe_refn xcap.refn 0 dc {{vcm}} ac 1

* rf on its own, to show that rhigh is noisy in .noise
irf_test rf_test 0 dc 0 ac 1
xrf_test rf_test 0 0 rhigh w=3.7u l=266u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g

let hold_gain = mag((v(xhold.inp) - v(xhold.inn)) / (v(out_p) - v(out_n)))
wrdata hold_gain.txt hold_gain
let tia_z = mag(v(out_p) - v(out_n))
let tia_rel = tia_z / tia_z[0]
meas ac tia_bw when tia_rel=0.7071 fall=last
let band_rel = mag(v(xband.inp) - v(xband.inn)) / mag(v(xband.inp)[0] - v(xband.inn)[0])
meas ac hold_bw when band_rel=0.7071 fall=1
let rf_ohm = mag(v(rf_test))
meas ac rf_low find rf_ohm at=1e3
{capacitors}
print tia_bw hold_bw rf_low {capacitor_names}

noise v(out_p, out_n) ipd_p dec 20 1k 10g
setplot noise1
wrdata tia_noise.txt onoise_spectrum

noise v(rf_test) irf_test dec 10 1k 10k
setplot noise3
wrdata rf_noise.txt onoise_spectrum
.endc
.end
"""

CAPACITOR = "let c_{node} = mag(i(vprobe_{node})) / (2*pi*frequency)\nmeas ac cap_{node} find c_{node} at=1e6"

# the first stage as at the start of integration: clk1 high, drains at vdd, latch
# nodes at vdd, each input pair on its own mirrored tail; the two drain currents are
# read by 0 V sources on the internal nodes xn and xp and turned into a voltage by
# noiseless current-controlled sources. The core holds, and its hold nodes are driven
# directly, so the gates' noise stays in kT/C alone.
COMPARATOR_DECK = """\
input-referred noise of the comparator's first stage at the start of integration
.include {header}
.include {netlist}
.include {stdcells}
.param vcm={{0.58*vdd}}
vsup vdd 0 {{vdd}}
xlow zero vdd 0 sg13g2_tielo
xbias vdd 0 zero ibias vocm bias_ok icmp wef_bias

vcm_src cm 0 {{vcm}}
xcore vdd 0 cm cm cm cm 0 vdd 0 0 vdd 0 icmp {codes} q qb wef_core
vin xcore.inp cm dc 0 ac 1
vhold_inn xcore.inn cm 0
vhold_refp xcore.refp cm 0
vhold_refn xcore.refn cm 0
vlatch_p vdd xcore.lp 0
vlatch_n vdd xcore.ln 0
vsense_n vdd xcore.xcompare_xn 0
vsense_p vdd xcore.xcompare_xp 0
hout_n out_n 0 vsense_n 1k
hout_p out_p 0 vsense_p 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail_ua = 1e6 * (i(vsense_n) + i(vsense_p))
print tail_ua
noise v(out_p, out_n) vin dec 20 1k 100g
setplot noise1
wrdata comparator_noise.txt inoise_spectrum
.endc
.end
"""

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def ktc_variance(temp_c, capacitances):
    """Sampled variance in V^2 of independent hold nodes, kT/C each."""
    if not capacitances:
        raise ValueError("no hold capacitances")
    if any(not c > 0 for c in capacitances):
        raise ValueError(f"hold capacitance not positive: {capacitances}")
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return sum(BOLTZMANN * kelvin / c for c in capacitances)


def band_variance(freqs, density, low, high):
    """Integral of density^2 (density in V/sqrt(Hz)) from low to high, in V^2.

    Between sweep points the power density is taken as linear in frequency,
    and the band edges are interpolated the same way.
    """
    if len(freqs) != len(density) or len(freqs) < 2:
        raise ValueError("a spectrum needs frequencies and densities in pairs, two at least")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise ValueError("spectrum frequencies must rise")
    if any(not math.isfinite(d) or d < 0 for d in density):
        raise ValueError("spectrum density is negative or not finite")
    if not freqs[0] <= low < high <= freqs[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz is outside the sweep {freqs[0]:g} to {freqs[-1]:g} Hz")
    power = [d * d for d in density]

    def at(f):
        for i in range(1, len(freqs)):
            if f <= freqs[i]:
                share = (f - freqs[i - 1]) / (freqs[i] - freqs[i - 1])
                return power[i - 1] + share * (power[i] - power[i - 1])
        return power[-1]

    points = [(low, at(low))]
    points += [(f, p) for f, p in zip(freqs, power) if low < f < high]
    points.append((high, at(high)))
    return sum(0.5 * (p0 + p1) * (f1 - f0) for (f0, p0), (f1, p1) in zip(points, points[1:]))


def held_variance(freqs, density, gain_freqs, gain, low):
    """Integral from low to the top of the sweep of density^2 weighed by gain^2, in V^2.

    The transfer is taken at the spectrum's frequencies, with gain^2 linear in
    log frequency between its own points, and it must cover the whole spectrum.
    """
    if len(gain_freqs) != len(gain) or len(gain_freqs) < 2:
        raise ValueError("a transfer needs frequencies and gains in pairs, two at least")
    if any(b <= a for a, b in zip(gain_freqs, gain_freqs[1:])) or gain_freqs[0] <= 0:
        raise ValueError("transfer frequencies must be positive and rise")
    if any(not math.isfinite(g) or g < 0 for g in gain):
        raise ValueError("transfer gain is negative or not finite")
    if len(freqs) != len(density) or len(freqs) < 2:
        raise ValueError("a spectrum needs frequencies and densities in pairs, two at least")
    if freqs[0] < gain_freqs[0] * (1 - 1e-9) or freqs[-1] > gain_freqs[-1] * (1 + 1e-9):
        raise ValueError(f"transfer {gain_freqs[0]:g} to {gain_freqs[-1]:g} Hz does not cover "
                         f"the spectrum {freqs[0]:g} to {freqs[-1]:g} Hz")
    logs = [math.log10(f) for f in gain_freqs]
    power_gain = [g * g for g in gain]

    def gain_at(f):
        x = math.log10(f)
        for i in range(1, len(logs)):
            if x <= logs[i]:
                share = max(0.0, (x - logs[i - 1]) / (logs[i] - logs[i - 1]))
                return math.sqrt(power_gain[i - 1] + share * (power_gain[i] - power_gain[i - 1]))
        return gain[-1]

    weighed = [d * gain_at(f) for f, d in zip(freqs, density)]
    return band_variance(freqs, weighed, low, freqs[-1])


def read_columns(path, name):
    """Frequencies and values of a two-column wrdata file whose header names the value."""
    path = Path(path)
    if path.is_file():
        words = path.read_text().split(None, 2)
        if len(words) < 2 or words[1] != name:
            raise ValueError(f"{path} does not hold {name}")
    return read_spectrum(path)


def noise_figures(ktc_v2, comparator_v2, tia_v2, step_min_mv):
    """Total rms noise in mV, its parts, and its ratio to the smallest step."""
    parts = {"ktc_mv": ktc_v2, "comparator_mv": comparator_v2, "tia_mv": tia_v2}
    if any(not v >= 0 for v in parts.values()):
        raise ValueError(f"a noise power is negative or missing: {parts}")
    # a bank that moves the trip the wrong way gives a negative step and ratio
    if step_min_mv == 0 or not math.isfinite(step_min_mv):
        raise ValueError(f"smallest step {step_min_mv} mV gives no ratio")
    total_mv = 1e3 * math.sqrt(ktc_v2 + comparator_v2 + tia_v2)
    figures = {name: 1e3 * math.sqrt(v) for name, v in parts.items()}
    figures.update(noise_mv=total_mv, step_min_mv=step_min_mv, noise_to_step=total_mv / step_min_mv)
    return figures


def smallest_step(trips):
    """Smallest first-carry step of either bank, signed toward correction."""
    try:
        base = trips[(1, 1)]
        steps = (trips[(2, 1)] - base, base - trips[(1, 2)])
    except KeyError as missing:
        raise ValueError(f"no trip point for codes {missing}") from None
    return min(steps)


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled result line: {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"simulation log lacks {', '.join(missing)}")
    return found


def read_spectrum(path):
    """Frequencies and densities of a two-column wrdata file with its header."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split()[0] != "frequency":
        raise ValueError(f"{path} has no frequency header or too few rows")
    freqs, density = [], []
    for line in lines[1:]:
        words = line.split()
        try:
            freqs.append(float(words[0]))
            density.append(float(words[1]))
        except (IndexError, ValueError):
            raise ValueError(f"{path}: garbled row {line!r}") from None
    return freqs, density


def write_decks(folder, header, netlist):
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    codes = " ".join(["0"] * 12)
    tia = folder / "noise_tia.sp"
    tia.write_text(TIA_DECK.format(
        header=header, netlist=netlist, codes=codes,
        capacitors="\n".join(CAPACITOR.format(node=node) for node in HOLD_NODES),
        capacitor_names=" ".join(f"cap_{node}" for node in HOLD_NODES)))
    comparator = folder / "noise_comparator.sp"
    comparator.write_text(COMPARATOR_DECK.format(header=header, netlist=netlist, stdcells=stdcells, codes=codes))
    return tia, comparator


def decision_noise(folder, tia_log, comparator_log, temp_c):
    """Noise powers of one decision and the readings behind them, from the two decks' runs."""
    found = read_figures(tia_log, ["tia_bw", "hold_bw", "rf_low"] + [f"cap_{node}" for node in HOLD_NODES])
    ktc = ktc_variance(temp_c, [found[f"cap_{node}"] for node in HOLD_NODES])

    # rhigh must add its thermal noise, or the tia part reads low
    freqs, density = read_spectrum(folder / "rf_noise.txt")
    rf_thermal = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * found["rf_low"])
    rf_ratio = density[-1] / rf_thermal
    if not 0.5 < rf_ratio < 2:
        raise ValueError(f"rhigh gives {rf_ratio:.3g} of its thermal noise in .noise")

    freqs, density = read_spectrum(folder / "tia_noise.txt")
    gain_freqs, gain = read_columns(folder / "hold_gain.txt", "hold_gain")
    if freqs[-1] < 10 * found["hold_bw"]:
        raise ValueError(f"the noise sweep ends at {freqs[-1]:g} Hz, short of ten hold bandwidths")
    tia = held_variance(freqs, density, gain_freqs, gain, LOW_HZ)
    # the former band, up to the closed-loop bandwidth alone, for comparison
    tia_to_tia_bw = band_variance(freqs, density, LOW_HZ, min(found["tia_bw"], found["hold_bw"]))

    tail_ua = read_figures(comparator_log, ["tail_ua"])["tail_ua"]
    freqs, density = read_spectrum(folder / "comparator_noise.txt")
    comparator = band_variance(freqs, density, LOW_HZ, 1 / (2 * INTEGRATION_S))
    return {"ktc": ktc, "comparator": comparator, "tia": tia, "tia_to_tia_bw": tia_to_tia_bw,
            "rf_ratio": rf_ratio, "tail_ua": tail_ua, **found}


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"noise: {missing} is not set", file=sys.stderr)
        return 2
    tia_deck, comparator_deck = write_decks(folder, header, netlist)
    trip_decks = [trim.write_deck(folder, dp, dn, header, netlist) for dp, dn in STEP_PAIRS]
    try:
        with ThreadPoolExecutor(max_workers=trim.WORKERS) as pool:
            logs = list(pool.map(trim.simulate, [tia_deck, comparator_deck] + trip_decks))
        found = decision_noise(folder, logs[0], logs[1], temp_c)
        trips = {pair: 1e3 * trim.trip_from_log(text, vdd) for pair, text in zip(STEP_PAIRS, logs[2:])}
        figures = noise_figures(found["ktc"], found["comparator"], found["tia"], smallest_step(trips))
    except (RuntimeError, ValueError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        return 1

    print(f"hold_cap_ff = {1e15 * min(found[f'cap_{node}'] for node in HOLD_NODES):.2f}")
    print(f"tia_bw_mhz = {found['tia_bw'] / 1e6:.2f}")
    print(f"hold_bw_mhz = {found['hold_bw'] / 1e6:.2f}")
    print(f"tail_ua = {found['tail_ua']:.2f}")
    print(f"rhigh_noise_ratio = {found['rf_ratio']:.3f}")
    print(f"tia_to_tia_bw_mv = {1e3 * math.sqrt(found['tia_to_tia_bw']):.4f}")
    for (dp, dn), trip in trips.items():
        print(f"trip_{dp}_{dn}_mv = {trip:.4f}")
    for name, value in figures.items():
        if name != "noise_to_step" or figures["step_min_mv"] > 0:
            print(f"{name} = {value:.4f}")

    # A negative ratio would pass a lone max, so a step the wrong way gives no ratio. The run
    # itself still ends normally, so the row on the first carry's sign reads the backwards step.
    if figures["step_min_mv"] <= 0:
        print(f"noise: the first carry moves the trip {figures['step_min_mv']:.4f} mV, the wrong way", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
