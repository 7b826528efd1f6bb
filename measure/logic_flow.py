"""Calibration logic through the stock OpenROAD flow on sg13g2_stdcell.

The flow's work folder lies in $SIGNOFF_DIR. Slack, antennas and power are
read again from the routed database by flow/report.tcl, with the project SDC,
the extracted parasitics and one Liberty corner in each session.
"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "wef_calctrl"
CORES = 2
SCENES = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# the lost flop has no clock on purpose (flow/wef_calctrl.sdc), so these are
# the only pins that check_setup may list
EXPECTED_SETUP_WARNINGS = {
    "input ports missing set_input_delay": {"bias_ok", "pd"},
    "unclocked register/latch pin": {"lost*/CLK"},
    "unconstrained endpoint": {"lost*/D"},
}


def parse_slack_table(text):
    """Worst slack of each path group from report_checks -format slack_only."""
    slacks = {}
    for line in text.splitlines():
        found = re.match(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s*$", line)
        if found:
            slacks[found.group(1)] = float(found.group(2))
    if "trk" not in slacks:
        raise ValueError("no slack for the trk group in the report")
    return slacks


def parse_power_total(text):
    """Internal, switching, leakage and total power in watts from report_power."""
    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    found = re.search(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}", text, re.MULTILINE)
    if not found:
        raise ValueError("no Total line in the power report")
    internal, switching, leakage, total = (float(value) for value in found.groups())
    if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-15):
        raise ValueError("power report does not add up")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def parse_setup_warnings(text):
    """Pins listed under each check_setup warning, keyed by what the warning names."""
    warnings = {}
    current = None
    for line in text.splitlines():
        found = re.match(r"^Warning: There (?:is|are) (\d+) (.+?)\.$", line)
        if found:
            current = found.group(2)
            current = re.sub(r"\bpoints\b", "point", current)
            current = re.sub(r"\bpins\b", "pin", current)
            warnings[current] = set()
            continue
        if current and line.startswith("  ") and line.strip():
            warnings[current].add(line.strip())
        else:
            current = None
    return warnings


def unexpected_warnings(warnings):
    """Warnings other than the asynchronous inputs and the lost flop."""
    wrong = []
    for kind, pins in warnings.items():
        allowed = EXPECTED_SETUP_WARNINGS.get(kind, set())
        for pin in sorted(pins):
            if not any(re.fullmatch(pattern.replace("*", r"\S*"), pin) for pattern in allowed):
                wrong.append(f"{kind}: {pin}")
    return wrong


def parse_antennas(text):
    """Net and pin antenna violations from check_antennas."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise ValueError("check_antennas printed no counts")
    return int(nets[-1]) + int(pins[-1])


def route_drc_errors(metrics):
    """Violations left by the detailed router, from its metrics file."""
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, (int, float)):
        raise ValueError("the route metrics hold no DRC count")
    return int(value)


def flow_figures(slacks, powers, drc_errors, antennas):
    setup = min(min(slacks[scene, "max"].values()) for scene in SCENES)
    hold = min(min(slacks[scene, "min"].values()) for scene in SCENES)
    return {
        "route_violations": drc_errors + antennas,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "power_uw": powers["calibration"]["total"] * 1e6,
        "power_ready_uw": powers["ready"]["total"] * 1e6,
        "leakage_nw": powers["ready"]["leakage"] * 1e9,
        "leakage_hot_nw": powers["ready_slow"]["leakage"] * 1e9,
    }


def run(command, log, env):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        sys.stdout.write(Path(log).read_text()[-4000:])
        raise SystemExit(f"{command[0]} failed, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow")).resolve() / "flow"
    # a stale folder would let make skip steps and the times would read low
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")

    variables = [
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
    ]
    env = dict(os.environ)

    start = time.monotonic()
    run(["make", "-C", flow_home, *variables, "finish"], work / "make.log", env)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    env.update(
        WEF_RESULTS=str(results),
        WEF_REPORTS=str(reports),
        WEF_SDC_FILE=str(FLOW / "wef_calctrl.sdc"),
    )
    for corner, liberty in LIBERTY.items():
        env.update(WEF_CORNER=corner, WEF_LIBERTY=str(Path(flow_home) / "platforms" / PLATFORM / "lib" / liberty))
        run(["openroad", "-exit", "-no_init", str(FLOW / "report.tcl")], work / f"report_{corner}.log", env)
        wrong = unexpected_warnings(parse_setup_warnings((reports / f"wef_check_setup_{corner}.rpt").read_text()))
        if wrong:
            raise SystemExit(f"constraints leave paths untimed at the {corner} corner:\n  " + "\n  ".join(wrong))

    slacks = {}
    for scene in SCENES:
        for delay in ("max", "min"):
            slacks[scene, delay] = parse_slack_table((reports / f"wef_slack_{scene}_{delay}.rpt").read_text())
    powers = {
        "calibration": parse_power_total((reports / "wef_power_calibration_typ.rpt").read_text()),
        "ready": parse_power_total((reports / "wef_power_ready_typ.rpt").read_text()),
        "ready_slow": parse_power_total((reports / "wef_power_ready_slow.rpt").read_text()),
    }
    antennas = max(parse_antennas((work / f"report_{corner}.log").read_text()) for corner in LIBERTY)
    drc_errors = route_drc_errors(json.loads((logs / "5_2_route.json").read_text()))

    for (scene, delay), groups in sorted(slacks.items()):
        for group, slack in sorted(groups.items()):
            print(f"# {scene} {'setup' if delay == 'max' else 'hold'} {group}: {slack:.4f} ns")
    for name, value in flow_figures(slacks, powers, drc_errors, antennas).items():
        print(f"{name} = {value:.4g}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
