from pathlib import Path

import pytest

from measure import logic_flow

CASES = Path(__file__).parent / "cases"


def slack_case():
    return (CASES / "logic_flow_slack_fast_min.rpt").read_text()


def power(total, leakage):
    return {"internal": total - leakage, "switching": 0.0, "leakage": leakage, "total": total}


def test_slack_table_of_each_group():
    slacks = logic_flow.parse_slack_table(slack_case())
    assert slacks == {"asynchronous": pytest.approx(0.0991), "trk": pytest.approx(0.0931)}


def test_negative_slack_keeps_its_sign():
    text = slack_case().replace("0.0931", "-0.2500")
    assert logic_flow.parse_slack_table(text)["trk"] == pytest.approx(-0.25)


def test_slack_table_without_the_clock_fails():
    with pytest.raises(ValueError):
        logic_flow.parse_slack_table(slack_case().replace("trk", "other"))
    with pytest.raises(ValueError):
        logic_flow.parse_slack_table("")


def test_power_total_in_watts():
    figures = logic_flow.parse_power_total((CASES / "logic_flow_power.rpt").read_text())
    assert figures["total"] == pytest.approx(1.675195e-4)
    assert figures["leakage"] == pytest.approx(1.707632e-7)
    assert figures["switching"] == pytest.approx(4.517845e-5)


def test_garbled_power_report_fails():
    text = (CASES / "logic_flow_power.rpt").read_text()
    with pytest.raises(ValueError):
        logic_flow.parse_power_total(text.replace("Total ", "Sum "))
    with pytest.raises(ValueError):
        logic_flow.parse_power_total(text.replace("1.675195e-04", "3.350390e-04"))


def test_worst_slack_over_both_corners_in_either_order():
    powers = {name: power(1e-4, 1e-7) for name in ("calibration", "ready", "ready_slow")}
    slacks = {
        ("slow", "max"): {"trk": 4.5, "asynchronous": 14.0},
        ("fast", "max"): {"trk": 5.7, "asynchronous": 15.0},
        ("slow", "min"): {"trk": 0.37, "asynchronous": 0.41},
        ("fast", "min"): {"trk": 0.09, "asynchronous": 0.10},
    }
    figures = logic_flow.flow_figures(slacks, powers, 0, 0)
    assert figures["setup_slack_ns"] == pytest.approx(4.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.09)

    slacks[("fast", "max")]["asynchronous"] = 3.0
    slacks[("slow", "min")]["asynchronous"] = -0.02
    figures = logic_flow.flow_figures(slacks, powers, 0, 0)
    assert figures["setup_slack_ns"] == pytest.approx(3.0)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)


def test_power_figures_and_violations():
    powers = {
        "calibration": power(1.675e-4, 1.7e-7),
        "ready": power(5.56e-6, 1.7e-7),
        "ready_slow": power(4.61e-6, 3.12e-7),
    }
    slacks = {(scene, delay): {"trk": 1.0} for scene in ("slow", "fast") for delay in ("max", "min")}
    figures = logic_flow.flow_figures(slacks, powers, 2, 1)
    assert figures["power_uw"] == pytest.approx(167.5)
    assert figures["power_ready_uw"] == pytest.approx(5.56)
    assert figures["leakage_nw"] == pytest.approx(170.0)
    assert figures["leakage_hot_nw"] == pytest.approx(312.0)
    assert figures["route_violations"] == 3


def test_only_the_lost_flop_and_asynchronous_inputs_go_untimed():
    text = (CASES / "logic_flow_check_setup.rpt").read_text()
    assert logic_flow.unexpected_warnings(logic_flow.parse_setup_warnings(text)) == []

    extra = text.replace("  lost$_DFFE_NP0P_/CLK", "  lost$_DFFE_NP0P_/CLK\n  ready_q$_DFFE_PN0P_/CLK")
    extra = extra.replace("There is 1 unclocked register/latch pin", "There are 2 unclocked register/latch pins")
    assert logic_flow.unexpected_warnings(logic_flow.parse_setup_warnings(extra)) == [
        "unclocked register/latch pin: ready_q$_DFFE_PN0P_/CLK"
    ]

    loop = text + "Warning: There is 1 combinational loop in the design.\n  _123_/A\n"
    assert logic_flow.unexpected_warnings(logic_flow.parse_setup_warnings(loop)) == [
        "combinational loop in the design: _123_/A"
    ]


def test_antenna_and_route_counts():
    log = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert logic_flow.parse_antennas(log) == 5
    with pytest.raises(ValueError):
        logic_flow.parse_antennas("[INFO ANT-0002] Found 0 net violations.\n")
    assert logic_flow.route_drc_errors({"detailedroute__route__drc_errors": 4}) == 4
    with pytest.raises(ValueError):
        logic_flow.route_drc_errors({})
