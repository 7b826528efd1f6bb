"""Self-checking logic bench in Icarus: the reset test, the RTL against its
reference with an ideal comparator, and the RTL inside the channel model."""

import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "wef_calctrl.sv", ROOT / "rtl" / "sim" / "sg13g2_lgcp_1.sv"]
MODEL = [
    ROOT / "model" / name
    for name in (
        "wef_channel_model.sv",
        "wef_tia_model.sv",
        "wef_clockgen_model.sv",
        "wef_sampler_model.sv",
        "wef_comparator_model.sv",
    )
]
BENCHES = ROOT / "tests" / "logic"

FIRST_CODE = 1
LAST_CODE = 62
PARAMETER_SEED = 62
SHOWN = 20

# the least counts that show a bench ran its cases through
LEAST = {
    "reset": {"reset_unknowns": None, "reset_failures": None},
    "rtl": {"runs": 300, "readies": 300, "reset_unknowns": None, "failures": None},
    "model": {
        "calibrations": 107,
        "disturbances": 24,
        "reached_last": 4,
        "residual_checks": 68,
        "split_votes": 1,
        "outvoted": 5,
        "edge_checks": 8500,
        "failures": None,
    },
}


def bank_trips(unit_v, growth, mismatch, rng, sign):
    """Trip of one bank at codes 1 to 62, with the other bank at code 1.

    Bit k weighs 2**k units, grown by growth per bit as the heavier bits of the
    drawn banks are, and scattered by a relative mismatch. sign is +1 for dp,
    which raises the trip, and -1 for dn.
    """
    weights = [unit_v * 2**bit * (1.0 + growth * bit) * (1.0 + rng.gauss(0.0, mismatch)) for bit in range(6)]

    def load(code):
        return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)

    return {code: sign * (load(code) - load(FIRST_CODE)) for code in range(FIRST_CODE, LAST_CODE + 1)}


def model_parameters(seed=PARAMETER_SEED):
    """Parameter lines of a channel near the typical corner: 100 kohm, a step of
    about 0.8 mV and decision noise of half a step."""
    rng = random.Random(seed)
    lines = [
        "tia_gain_ohm 1e5",
        "tia_bandwidth_hz 1e7",
        "tia_offset_v 1.5e-3",
        "noise_rms_v 4e-4",
        "decision_ns 1.05",
    ]
    for name, sign in (("trip_p", 1.0), ("trip_n", -1.0)):
        for code, volts in bank_trips(0.78e-3, 0.02, 0.01, rng, sign).items():
            lines.append(f"{name} {code} {volts:.6e}")
    return "\n".join(lines) + "\n"


def figures(log, names):
    """Integer figures printed as 'name = value', each exactly once, after which
    the bench must have printed done."""
    if not re.search(r"^done$", log, re.MULTILINE):
        raise ValueError("the bench did not finish")
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (-?\d+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{name} is missing from the bench log or printed twice")
        found[name] = int(values[0])
    return found


def short_runs(counts, least):
    """Counts below the least that shows the cases ran."""
    return [f"{name} = {counts[name]}, expected {floor} at least"
            for name, floor in least.items() if floor is not None and counts[name] < floor]


def simulate(folder, name, sources, plusargs=()):
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, sources)], capture_output=True, text=True
    )
    if compiled.returncode != 0:
        raise SystemExit(f"{name} does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    return log


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} must be on PATH")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "model_params.txt"
    parameters.write_text(model_parameters())

    logs = {
        "reset": simulate(folder, "reset", [BENCHES / "tb_reset.sv", *RTL]),
        "rtl": simulate(folder, "rtl", [BENCHES / "tb_wef_calctrl.sv", *RTL]),
        "model": simulate(
            folder, "model", [BENCHES / "tb_logic_model.sv", *MODEL, *RTL], [f"+model_params={parameters}"]
        ),
    }

    failures = 0
    unknowns = 0
    short = []
    for name, log in logs.items():
        for line in [line for line in log.splitlines() if line.startswith("FAIL")][:SHOWN]:
            print(f"# {name}: {line}")
        try:
            counts = figures(log, LEAST[name])
        except ValueError as error:
            raise SystemExit(f"{name} bench: {error}\n{log[-2000:]}")
        for count, value in sorted(counts.items()):
            print(f"# {name} {count} {value}")
        failures += counts.get("failures", 0) + counts.get("reset_failures", 0)
        unknowns += counts.get("reset_unknowns", 0)
        short += [f"{name}: {entry}" for entry in short_runs(counts, LEAST[name])]

    # a case that never reached ready is a failure of the logic, not of the bench
    for entry in short:
        print(f"# ran short, {entry}")
    failures += len(short)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
