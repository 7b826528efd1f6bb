"""Long records of the real-number model: edge-position error over encoder periods, and calibrations under noise.

Each corner's parameters come from the model bench's own run at that corner. The
records are written to a CSV file with the command, commit and corner of each row.
"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import model

CORNERS = ("tt", "ss_cold", "ff_hot")
PERIODS = 2000
CALIBRATIONS = 1000
RESIDUAL_LIMIT_MV = 1.5
# comparator offsets drawn uniformly within this, so that the input falls anywhere within a step
SPREAD_V = 1e-3
WORKERS = 2

EDGE_LINE = re.compile(r"^edge (rise|fall) (\d+) (\S+)$")


def parse_edges(text):
    """{'rise': {period: [errors in ns]}, 'fall': ...} of a tb_encoder log, which must end cleanly."""
    if not re.search(r"(?m)^done$", text):
        raise ValueError("the encoder log lacks its end")
    edges = {"rise": {}, "fall": {}}
    for line in text.splitlines():
        if line.startswith("edge"):
            match = EDGE_LINE.match(line.strip())
            if not match:
                raise ValueError(f"garbled edge line {line!r}")
            try:
                edges[match[1]].setdefault(int(match[2]), []).append(float(match[3]))
            except ValueError:
                raise ValueError(f"garbled edge line {line!r}") from None
    return edges


def edge_statistics(edges, periods):
    """Mean, spread and extremes of the edge error of each direction, the first period left out.

    The first period starts from the dark calibration, so the TIA is still settling on the
    lit signal. A period with no edge of a direction is missed. Where noise makes Q chatter,
    the edge nearest the ideal crossing is the period's edge and the others are extra.
    """
    if periods < 2:
        raise ValueError("an edge record needs two periods at least")
    result = {}
    for direction, by_period in edges.items():
        errors, missed, extra = [], 0, 0
        for period in range(1, periods):
            found = by_period.get(period, [])
            missed += not found
            extra += max(len(found) - 1, 0)
            errors += [min(found, key=abs)] if found else []
        if len(errors) < 2:
            raise ValueError(f"fewer than two {direction} edges")
        mean = sum(errors) / len(errors)
        spread = math.sqrt(sum((e - mean) ** 2 for e in errors) / (len(errors) - 1))
        result[direction] = {"edges": len(errors), "mean_ns": mean, "sigma_ns": spread,
                             "min_ns": min(errors), "max_ns": max(errors), "missed": missed, "extra": extra}
    return result


def calibration_statistics(noisy, noiseless, limit_mv=RESIDUAL_LIMIT_MV):
    """Residuals past the limit with noise and without it, over the same offsets, and how the codes moved."""
    if len(noisy) != len(noiseless) or not noisy:
        raise ValueError(f"{len(noisy)} noisy calibrations against {len(noiseless)} noiseless ones")
    early = late = 0
    for (dp, dn, *_, offset), (dp0, dn0, *_, offset0) in zip(noisy, noiseless):
        if abs(offset - offset0) > 1e-3:
            raise ValueError("the noisy and noiseless calibrations did not take the same offsets")
        moved = (dp - dp0) + (dn - dn0)
        # both counters move away from 1, so a stop before the noiseless one leaves the sum lower
        early += moved < 0
        late += moved > 0
    return {
        "calibrations": len(noisy),
        "over_noisy": sum(abs(run[2]) > limit_mv for run in noisy),
        "over_noiseless": sum(abs(run[2]) > limit_mv for run in noiseless),
        "early": early,
        "late": late,
        "worst_noisy_mv": max(abs(run[2]) for run in noisy),
        "worst_noiseless_mv": max(abs(run[2]) for run in noiseless),
    }


def early_estimate(step_v, noise_v):
    """Share of calibrations that stop one step early, as the noise budget counts them.

    A decision one whole step short of the flip errs with Q(step / noise), and a candidate
    flip stands on three of five such decisions.
    """
    if not step_v > 0 or not noise_v > 0:
        raise ValueError(f"step {step_v:g} V and noise {noise_v:g} V must both be positive")
    wrong = 0.5 * math.erfc(step_v / noise_v / math.sqrt(2))
    return sum(math.comb(5, k) * wrong ** k * (1 - wrong) ** (5 - k) for k in range(3, 6))


def commit():
    try:
        text = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              cwd=model.ROOT, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, cwd=model.ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return text + ("+changes" if dirty else "")


def parameters_of(runs, corner):
    path = Path(runs) / corner / "spec" / "model" / corner / "model_params.txt"
    model.read_parameters(path)
    return path


def record_corner(corner, parameters, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    encoder = model.compile_model(folder, "encoder")
    calibrate = model.compile_model(folder, "calibrate")
    values, trip_p, trip_n = model.read_parameters(parameters)
    rows = []
    for stray in model.STRAYS:
        seed = 1 if stray > 0 else 2
        x = values["tia_gain_ohm"] * stray + values["tia_offset_v"]
        bank_p = x > trip_p[model.CODE_FIRST]
        table = trip_p if bank_p else trip_n
        flip = model.stop_code(table, x, bank_p)
        step = abs(table[flip] - table[flip - 1])
        text = model.run_model(encoder, parameters, f"+istray={stray:g}", "+noise", f"+seed={seed}", f"+periods={PERIODS}")
        (folder / f"encoder_{stray:g}.log").write_text(text)
        codes = re.search(r"(?m)^calibration dp (\d+) dn (\d+) residual_mv (\S+)$", text)
        if not codes:
            raise ValueError(f"{corner}: the encoder log lacks its calibration")
        for direction, figures in edge_statistics(parse_edges(text), PERIODS).items():
            rows.append({"record": f"edges_{direction}", "corner": corner, "stray_na": round(stray * 1e9),
                         "count": figures["edges"], "dp": int(codes[1]), "dn": int(codes[2]),
                         **{key: figures[key] for key in ("mean_ns", "sigma_ns", "min_ns", "max_ns", "missed", "extra")}})

        common = [f"+istray={stray:g}", f"+calibrations={CALIBRATIONS}", f"+spread={SPREAD_V:g}", f"+spread_seed={seed + 10}"]
        noiseless = model.parse_calibrations(model.run_model(calibrate, parameters, *common))
        noisy_text = model.run_model(calibrate, parameters, *common, "+noise", f"+seed={seed + 20}")
        (folder / f"calibrations_{stray:g}.log").write_text(noisy_text)
        figures = calibration_statistics(model.parse_calibrations(noisy_text), noiseless)
        rows.append({"record": "calibrations", "corner": corner, "stray_na": round(stray * 1e9), "count": figures["calibrations"],
                     "step_mv": 1e3 * step, "estimate_early": early_estimate(step, values["noise_rms_v"]),
                     **{key: figures[key] for key in ("over_noisy", "over_noiseless", "early", "late",
                                                       "worst_noisy_mv", "worst_noiseless_mv")}})
    return rows


COLUMNS = ["record", "corner", "stray_na", "count", "dp", "dn", "mean_ns", "sigma_ns", "min_ns", "max_ns", "missed", "extra",
           "over_noisy", "over_noiseless", "early", "late", "worst_noisy_mv", "worst_noiseless_mv", "step_mv", "noise_mv",
           "estimate_early", "commit"]


def format_row(row):
    def text(value):
        if value is None:
            return ""
        return f"{value:.4g}" if isinstance(value, float) else str(value)
    return ",".join(text(row.get(name)) for name in COLUMNS)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder of the model bench's runs, one subfolder a corner")
    parser.add_argument("out", help="CSV file to write")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--source", default="signoff sim signoff/frontend.toml model --corner CORNER",
                        help="where the parameter files came from, for the file's first line")
    options = parser.parse_args(arguments)
    revision = commit()
    rows, failures = [], []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        for corner in options.corners:
            try:
                parameters = parameters_of(options.runs, corner)
            except ValueError as failure:
                failures.append(f"{corner}: {failure}")
                continue
            jobs[corner] = (parameters, pool.submit(record_corner, corner, parameters, Path(options.runs) / corner / "records"))
        for corner, (parameters, job) in jobs.items():
            try:
                noise_mv = 1e3 * model.read_parameters(parameters)[0]["noise_rms_v"]
                rows += [{**row, "noise_mv": noise_mv, "commit": revision} for row in job.result()]
            except (RuntimeError, ValueError, subprocess.TimeoutExpired) as failure:
                failures.append(f"{corner}: {failure}")
    lines = [f"# python3 -m measure.model_records at {revision}; parameters from {options.source}",
             *(f"# failed: {failure}" for failure in failures), ",".join(COLUMNS), *map(format_row, rows)]
    Path(options.out).write_text("\n".join(lines) + "\n")
    for failure in failures:
        print(f"model_records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
