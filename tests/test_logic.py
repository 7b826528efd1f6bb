import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "tests" / "logic" / "tb_wef_calctrl.sv",
    ROOT / "rtl" / "wef_calctrl.sv",
    ROOT / "rtl" / "sim" / "sg13g2_lgcp_1.sv",
]


def figure(log, name):
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        pytest.fail(f"{name} is missing from the testbench log")
    return int(found[0])


def simulate(folder, sources):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on PATH")

    image = folder / "bench.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), *map(str, sources)], check=True)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    return run.stdout + f"\nexit = {run.returncode}\n"


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("logic"), SOURCES)


@pytest.fixture(scope="module")
def reset_log(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("reset"), [ROOT / "tests" / "logic" / "tb_reset.sv", *SOURCES[1:]])


def test_bench_completes(log):
    assert re.search(r"^done$", log, re.MULTILINE)
    assert figure(log, "exit") == 0
    assert figure(log, "runs") >= 300
    assert figure(log, "readies") == figure(log, "runs")


def test_search_matches_reference(log):
    assert figure(log, "failures") == 0, "\n".join(line for line in log.splitlines() if line.startswith("FAIL"))


def test_no_unknown_output_after_reset(log):
    assert figure(log, "reset_unknowns") == 0


def test_worst_noiseless_ready_edge(log):
    # a flip at code 61 with its vote stops at edge 97 and ready follows eight edges later, which with
    # the 70 ns bias start fits the 2 us of the wake time; noise adds four edges for each outvoted sample
    assert figure(log, "worst_ready_edge") == 105
    assert 0.07 + figure(log, "worst_ready_edge") * 0.016 <= 2.0


def test_reset_from_unknown_state(reset_log):
    assert re.search(r"^done$", reset_log, re.MULTILINE)
    assert figure(reset_log, "reset_unknowns") == 0, "\n".join(
        line for line in reset_log.splitlines() if line.startswith("FAIL")
    )
    assert figure(reset_log, "reset_failures") == 0
