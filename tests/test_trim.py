from pathlib import Path

import pytest

from measure import trim

CASES = Path(__file__).parent / "cases"


def linear_trips(lsb_p, lsb_n, base=0.5):
    trips = {}
    for dp, dn in trim.code_pairs():
        trips[(dp, dn)] = base + lsb_p * (dp - 1) - lsb_n * (dn - 1)
    return trips


def test_code_bits_lsb_first():
    assert trim.code_bits(1) == [1, 0, 0, 0, 0, 0]
    assert trim.code_bits(62) == [0, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        trim.code_bits(64)


def test_ramp_trip_is_halfway_at_the_flip():
    inputs = [0.0, 0.1, 0.2, 0.3, 0.4]
    assert trim.trip_from_ramp(inputs, [0, 0, 0, 1, 1]) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        trim.trip_from_ramp(inputs, [1, 1, 0, 0, 0])
    with pytest.raises(ValueError):
        trim.trip_from_ramp(inputs, [0, 1, 0, 1, 1])
    with pytest.raises(ValueError):
        trim.trip_from_ramp(inputs, [0, 0, 1])


def test_figures_of_a_correct_bank():
    figures = trim.trim_figures(linear_trips(0.9, 1.1))
    assert figures["range_pos_mv"] == pytest.approx(54.9)
    assert figures["range_neg_mv"] == pytest.approx(67.1)
    assert figures["lsb_mv"] == pytest.approx(1.0)
    assert figures["step_max_mv"] == pytest.approx(1.1)
    assert figures["step_min_mv"] == pytest.approx(0.9)


def test_figures_of_a_wrong_sign_bank_are_negative():
    figures = trim.trim_figures(linear_trips(-0.9, -0.9))
    assert figures["range_pos_mv"] == pytest.approx(-54.9)
    assert figures["range_neg_mv"] == pytest.approx(-54.9)
    assert figures["lsb_mv"] == pytest.approx(-0.9)
    assert figures["step_max_mv"] < 0


def test_largest_step_in_either_order():
    trips = linear_trips(1.0, 1.0)
    trips[(32, 1)] += 1.5
    trips[(62, 1)] += 1.5
    trips[(61, 1)] += 1.5
    assert trim.trim_figures(trips)["step_max_mv"] == pytest.approx(2.5)
    trips = linear_trips(1.0, 1.0)
    trips[(1, 2)] -= 1.5
    trips[(1, 32)] += 1.5
    assert trim.trim_figures(trips)["step_max_mv"] == pytest.approx(2.5)
    assert trim.trim_figures(trips)["step_min_mv"] == pytest.approx(-0.5)


def test_missing_code_raises():
    trips = linear_trips(1.0, 1.0)
    del trips[(1, 62)]
    with pytest.raises(ValueError):
        trim.trim_figures(trips)


def test_log_gives_trip_between_decisions():
    text = (CASES / "trim_log_good.txt").read_text()
    assert trim.trip_from_log(text, 1.2) == pytest.approx(0.0687125)
    # a wrong decision amid the search must not pass for a trip point
    bad = text.replace("decision 0.0684 8.09E-08", "decision 0.0684 1.2")
    with pytest.raises(ValueError):
        trim.trip_from_log(bad, 1.2)


def test_garbled_or_missing_log_raises():
    with pytest.raises(ValueError):
        trim.parse_log((CASES / "trim_log_garbled.txt").read_text())
    with pytest.raises(ValueError):
        trim.parse_log("decision 0.1 1.2\n")
    with pytest.raises(ValueError):
        trim.trip_from_log("decision 0.1 1.2\ndecision 0.2 1.2\n", 1.2)


def test_backwards_carry_gives_a_negative_smallest_step():
    # bit 5 alone weighs less than bits 0 to 4 together, so 31 to 32 moves the trip back 0.4 mV
    trips = linear_trips(1.0, 1.0)
    for dp in (32, 61, 62):
        trips[(dp, 1)] -= 1.4
    figures = trim.trim_figures(trips)
    assert figures["step_min_mv"] == pytest.approx(-0.4)
    assert trim.carry_steps(trips)[("p", 31, 32)] == pytest.approx(-0.4)
    assert figures["step_max_mv"] == pytest.approx(1.0)
    # the same on the other bank, where a backwards carry raises the trip
    trips = linear_trips(1.0, 1.0)
    for dn in (16, 31, 32, 61, 62):
        trips[(1, dn)] += 1.3
    assert trim.carry_steps(trips)[("n", 15, 16)] == pytest.approx(-0.3)
    assert trim.trim_figures(trips)["step_min_mv"] == pytest.approx(-0.3)


def test_every_carry_has_its_codes():
    pairs = set(trim.code_pairs())
    assert len(pairs) == 23
    for low, high in trim.CARRY_STEPS:
        assert {(low, 1), (high, 1), (1, low), (1, high)} <= pairs


def deck_text(path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    stdcells = "/kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return path.read_text().replace(stdcells, "STDCELLS").replace(str(trim.DRIVERS), "DRIVERS")


def test_default_deck_is_the_trim_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = trim.write_deck(tmp_path, 5, 2, "HEADER", "NETLIST")
    assert deck.name == "trip_5_2.sp"
    assert deck_text(deck, monkeypatch) == (CASES / "trim_deck_5_2.sp").read_text()


def test_calibrating_deck_switches_the_codes_before_its_decision(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = trim.write_deck(tmp_path, 35, 1, "HEADER", "NETLIST", common_mode=0.6165, calibrating=True,
                           bypass_cycles=2, cycles=2, previous=(1, 3), window=(0.026, 0.032), halvings=6,
                           name="near")
    text = deck.read_text()
    assert deck.name == "near.sp"
    assert "xcore vdd 0 tiap tian vthp vthn trk trkb cal byp clk1 clks" in text
    assert "vcal_src cal_src 0 {vdd}" in text
    # byp falls after the second rise of trk, and the codes switch after the third
    assert "vbyp_src byp_src 0 pwl(0 {vdd} 29.8n {vdd} 29.85n 0)" in text
    # 35 is 100011 and 1 is 000001 lsb first: dp bits 1 and 5 rise, dn bit 1 falls
    assert "xcodes vdd 0 one dp_in1 zero zero zero dp_in5 one dn_in1 zero zero zero zero" in text
    assert "vcode_dp_in1 dp_in1 0 pwl(0 0 45.8n 0 45.85n {vdd})" in text
    assert "vcode_dp_in5 dp_in5 0 pwl(0 0 45.8n 0 45.85n {vdd})" in text
    assert "vcode_dn_in1 dn_in1 0 pwl(0 {vdd} 45.8n {vdd} 45.85n 0)" in text
    assert "dp_in0" not in text and "dn_in0" not in text
    assert "let vp = 0.6165 + xmid/2" in text and "let vn = 0.6165 - xmid/2" in text
    assert "tran 50p 57n" in text and "at=56.9n" in text
    assert "let xlow = 0.026\n" in text and "let xhigh = 0.032\n" in text
    assert "while count < 6" in text


def test_deck_settings_out_of_range_raise(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(ValueError):
        trim.write_deck(tmp_path, 1, 1, "HEADER", "NETLIST", window=(0.01, 0.01))
    with pytest.raises(ValueError):
        trim.write_deck(tmp_path, 1, 1, "HEADER", "NETLIST", calibrating=True, cycles=0)
    with pytest.raises(ValueError):
        trim.write_deck(tmp_path, 1, 1, "HEADER", "NETLIST", calibrating=True, bypass_cycles=0)
    with pytest.raises(ValueError):
        trim.write_deck(tmp_path, 1, 1, "HEADER", "NETLIST", previous=(2, 1))
    with pytest.raises(ValueError):
        trim.write_deck(tmp_path, 1, 1, "HEADER", "NETLIST", calibrating=True, previous=(64, 1))
