import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.wave import MeasureError

CASES = Path(__file__).parent / "cases"

LINEAR = CASES / "model_params_linear.txt"


def linear_bank(start, step):
    return {code: start + step * (code - 1) for code in range(1, 63)}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    return model.compile_model(tmp_path_factory.mktemp("model"))


def test_code_error_in_either_order():
    model_codes = {2e-7: (23, 1), -2e-7: (1, 20)}
    spice_codes = {2e-7: (21, 1), -2e-7: (1, 21)}
    assert model.code_error(model_codes, spice_codes) == 2
    assert model.code_error(spice_codes, model_codes) == 2
    model_codes = {2e-7: (21, 1), -2e-7: (1, 24)}
    assert model.code_error(model_codes, spice_codes) == 3
    assert model.code_error(spice_codes, model_codes) == 3
    assert model.code_error(spice_codes, spice_codes) == 0


def test_code_error_rejects_unmatched_or_unread_codes():
    with pytest.raises(ValueError):
        model.code_error({2e-7: (21, 1)}, {2e-7: (21, 1), -2e-7: (1, 20)})
    with pytest.raises(ValueError):
        model.code_error({2e-7: (21.0, 1)}, {2e-7: (21, 1)})
    with pytest.raises(ValueError):
        model.code_error({}, {})


def test_parameter_file_reads_back():
    values, trip_p, trip_n = model.read_parameters(LINEAR)
    assert values["tia_gain_ohm"] == pytest.approx(1e5)
    assert values["tia_offset_v"] == pytest.approx(3e-4)
    assert trip_p[20] == pytest.approx(21e-3)
    assert trip_n[21] == pytest.approx(-20e-3)


def test_parameter_file_written_and_read(tmp_path):
    values = {"tia_gain_ohm": 99.6e3, "tia_bandwidth_hz": 11.3e6, "tia_offset_v": -1e-6,
              "noise_rms_v": 0.46e-3, "decision_ns": 1.1}
    path = tmp_path / "params.txt"
    model.write_parameters(path, values, linear_bank(1e-3, 0.9e-3), linear_bank(1e-3, -0.8e-3))
    read, trip_p, trip_n = model.read_parameters(path)
    assert read == pytest.approx(values)
    assert trip_p[62] == pytest.approx(1e-3 + 61 * 0.9e-3)
    assert trip_n[62] == pytest.approx(1e-3 - 61 * 0.8e-3)


def test_garbled_or_missing_parameters_raise(tmp_path):
    text = LINEAR.read_text()
    cases = {
        "garbled value": text.replace("tia_gain_ohm 1e5", "tia_gain_ohm 1e5x"),
        "garbled code": text.replace("trip_p 7 ", "trip_p seven "),
        "missing parameter": text.replace("noise_rms_v 5e-4\n", ""),
        "missing code": text.replace("trip_n 33 ", "trip_n 63 "),
        "unknown name": text + "tia_gain 1e5\n",
    }
    for name, broken in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.txt"
        path.write_text(broken)
        with pytest.raises(ValueError):
            model.read_parameters(path)
    with pytest.raises(ValueError):
        model.read_parameters(tmp_path / "absent.txt")


def test_calibration_log_parsed():
    runs = model.parse_calibrations((CASES / "model_calibrate_good.txt").read_text())
    assert runs == [(20, 1, 0.7, 1157.5, 0.0), (19, 1, -0.3, 1205.5, 0.0)]


def test_garbled_or_missing_calibration_log_raises():
    with pytest.raises(ValueError):
        model.parse_calibrations((CASES / "model_calibrate_garbled.txt").read_text())
    good = (CASES / "model_calibrate_good.txt").read_text()
    with pytest.raises(ValueError):
        model.parse_calibrations(good.replace("done\n", ""))
    with pytest.raises(ValueError):
        model.parse_calibrations("timeouts 0\ndone\n")
    with pytest.raises(ValueError):
        model.parse_calibrations(good + "calibration 3 timeout dp 62 dn 1\n")
    with pytest.raises(ValueError):
        model.parse_calibrations(good.replace("dp 19 dn 1", "dp 63 dn 1"))


def test_tia_parameters_from_log():
    text = ("out_pos_mv = 2.003000e+01\ncm_pos_mv = 6.162e+02\nout_neg_mv = -1.997000e+01\ncm_neg_mv = 6.181e+02\n"
            "bw = 1.132e+07\nz_low_kohm = 9.96e+01\n")
    found = model.tia_parameters(text)
    assert found["tia_gain_ohm"] == pytest.approx(1e5)
    assert found["tia_offset_v"] == pytest.approx(0.3e-4)
    assert found["tia_bandwidth_hz"] == pytest.approx(11.32e6)
    assert found["common_mode_v"] == {2e-7: pytest.approx(0.6162), -2e-7: pytest.approx(0.6181)}
    with pytest.raises(ValueError):
        model.tia_parameters(text.replace("cm_neg_mv = 6.181e+02\n", ""))
    # stray light of either sign must give the transimpedance its own sign
    with pytest.raises(ValueError):
        model.tia_parameters(text.replace("2.003000e+01", "-2.003000e+01").replace("-1.997000e+01", "1.997000e+01"))
    with pytest.raises(ValueError):
        model.tia_parameters(text.replace("bw = 1.132e+07\n", ""))


def test_table_filled_between_and_beyond_measured_codes():
    table = model.fill_table({1: 0.0, 20: 19e-3, 21: 20.5e-3})
    assert table[10] == pytest.approx(9e-3)
    assert table[30] == pytest.approx(34e-3)
    assert table[21] == pytest.approx(20.5e-3)
    with pytest.raises(ValueError):
        model.fill_table({1: 0.0})


@pytest.mark.parametrize("x, sign, step", [(20.3e-3, 1, 1.0e-3), (-19.7e-3, -1, -1.1e-3), (20.3e-3, 1, 0.6e-3)])
def test_search_ends_on_the_flip_with_few_trips(x, sign, step):
    bank = linear_bank(2e-3, step)
    measured = {1: bank[1]}
    while (code := model.next_probe(measured, x, sign)) is not None:
        measured[code] = bank[code]
        assert len(measured) <= 6
    flip = model.stop_code(bank, x, sign > 0)
    assert flip in measured and flip - 1 in measured


def test_search_rejects_a_bank_that_moves_the_wrong_way():
    bank = linear_bank(2e-3, -1e-3)
    measured = {1: bank[1], 5: bank[5]}
    with pytest.raises(ValueError):
        model.next_probe(measured, 20e-3, 1)


def test_stop_code_of_a_linear_bank():
    assert model.stop_code(linear_bank(2e-3, 1e-3), 20.3e-3, True) == 20
    assert model.stop_code(linear_bank(2e-3, -1.1e-3), -19.7e-3, False) == 21
    assert model.stop_code(linear_bank(2e-3, 0.1e-3), 20.3e-3, True) == 62


def test_model_calibration_known_answer(image):
    # 100 kohm and 0.3 mV give 20.3 mV at +200 nA: bank p of 1 mV a count flips at code 20,
    # 0.7 mV past the input; at -200 nA bank n of -1.1 mV a count flips at code 21
    dp, dn, residual_mv, ready_ns = model.model_calibration(image, LINEAR, 2e-7)
    assert (dp, dn) == (20, 1)
    assert residual_mv == pytest.approx(0.7, abs=1e-3)
    assert 0.9e3 < ready_ns < 2.0e3
    dp, dn, residual_mv, _ = model.model_calibration(image, LINEAR, -2e-7)
    assert (dp, dn) == (1, 21)
    assert residual_mv == pytest.approx(-0.3, abs=1e-3)


def test_model_comparator_offset_moves_the_code(image):
    # 5 mV more offset leaves 13.3 mV to trim at +200 nA
    runs = model.parse_calibrations(model.run_model(image, LINEAR, "+istray=2e-7", "+offset=5e-3"))
    assert runs[0][:2] == (15, 1)


def test_model_agrees_with_the_python_search(image, tmp_path):
    values, _, _ = model.read_parameters(LINEAR)
    trip_p, trip_n = linear_bank(-1e-3, 0.83e-3), linear_bank(-1e-3, -0.71e-3)
    path = tmp_path / "params.txt"
    model.write_parameters(path, values, trip_p, trip_n)
    for stray in (1.5e-7, -1.5e-7):
        x = values["tia_gain_ohm"] * stray + values["tia_offset_v"]
        expected = model.stop_code(trip_p if stray > 0 else trip_n, x, stray > 0)
        dp, dn, _, _ = model.model_calibration(image, path, stray)
        assert (dp if stray > 0 else dn) == expected
        assert (dn if stray > 0 else dp) == 1


def test_kick_free_tables_meet_at_codes_1_and_1():
    for kick in (1.4e-3, -1.4e-3):
        bases = {True: 1.0e-3, False: 1.0e-3 - kick}
        banks = {"p": {1: bases[True], 20: 20e-3}, "n": {1: bases[False], 21: -20e-3}}
        tables = model.kick_free(banks, bases, kick)
        assert tables["p"][1] == tables["n"][1] == pytest.approx(1.0e-3 - kick / 2)
        assert tables["p"][20] == pytest.approx(20e-3 - kick / 2)
        assert tables["n"][21] == pytest.approx(-20e-3 + kick / 2)


def test_kick_from_the_held_threshold_after_each_decision():
    text = "q_one = 1.08e+00\nq_zero = 2.0e-06\nref_one = 4.7e-04\nref_zero = -7.9e-04\n"
    assert model.kick_from_log(text, 1.08) == pytest.approx(1.26e-3)
    swapped = "q_one = 1.08e+00\nq_zero = 2.0e-06\nref_one = -7.9e-04\nref_zero = 4.7e-04\n"
    assert model.kick_from_log(swapped, 1.08) == pytest.approx(-1.26e-3)
    # the decisions must have been 1 and then 0, or the differences belong to other decisions
    with pytest.raises(ValueError):
        model.kick_from_log(text.replace("q_zero = 2.0e-06", "q_zero = 1.07e+00"), 1.08)
    with pytest.raises(ValueError):
        model.kick_from_log(text.replace("ref_zero = -7.9e-04\n", ""), 1.08)


@pytest.mark.parametrize("kick, codes", [(2e-3, ((19, 1), (1, 20))), (-2e-3, ((21, 1), (1, 22)))])
def test_model_held_threshold_follows_the_last_decision(image, tmp_path, kick, codes):
    # the search repeats q = 1 on bank p and q = 0 on bank n, and a positive kick_v raises the
    # trip after a 1 and lowers it after a 0 by half of it, so both flips come one code early
    path = tmp_path / "params.txt"
    path.write_text(LINEAR.read_text() + f"kick_v {kick:g}\n")
    assert model.read_parameters(path)[0]["kick_v"] == pytest.approx(kick)
    assert model.model_calibration(image, path, 2e-7)[:2] == codes[0]
    assert model.model_calibration(image, path, -2e-7)[:2] == codes[1]


def test_model_refuses_a_broken_parameter_file(image, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(LINEAR.read_text().replace("trip_n 40 ", "trip_n 4O "))
    with pytest.raises(RuntimeError):
        model.model_calibration(image, path, 2e-7)
    path.write_text(LINEAR.read_text().replace("tia_offset_v 3e-4\n", ""))
    with pytest.raises(RuntimeError):
        model.model_calibration(image, path, 2e-7)


def test_spice_codes_read_at_ready(tmp_path):
    vdd = 1.2
    time = np.linspace(0, 1.5e-6, 301)
    ready = np.where(time > 1.2e-6, vdd, 0.0)
    columns = {"v(ready)": ready}
    for side, code in (("p", 37), ("n", 1)):
        for k in range(6):
            columns[f"v(xdut.d{side}{k})"] = np.full_like(time, vdd * ((code >> k) & 1))
    names = ["time", *model.CALIBRATION_VECTORS]
    rows = [" ".join(names)] + [" ".join(f"{v:.9g}" for v in row)
                                for row in zip(time, *(columns[name] for name in model.CALIBRATION_VECTORS))]
    (tmp_path / "calibration.dat").write_text("\n".join(rows) + "\n")
    dp, dn, ready_us = model.spice_codes(tmp_path, vdd)
    assert (dp, dn) == (37, 1)
    assert ready_us == pytest.approx(1.2 - 0.02, abs=0.01)
    (tmp_path / "calibration.dat").write_text("\n".join(rows).replace(f"{vdd:.9g}", "0") + "\n")
    with pytest.raises(MeasureError):
        model.spice_codes(tmp_path, vdd)


def test_channel_files_are_the_wake_bench_includes_beside_the_cells():
    wake = (model.ROOT / "benches" / "wake.sp").read_text()
    netlist = "\n".join(f".subckt {cell} vdd vss\n.ends" for cell in ("wef_bias", "wef_tia", "WEF_CORE", "wef_clockgen"))
    names = [path.name for path in model.channel_files(wake, netlist)]
    assert {"wef_logic.spice", "wef_top.spice", "drivers.spice"} <= set(names)
    assert not {"wef_bias.spice", "wef_tia.spice", "wef_core.spice", "wef_clockgen.spice"} & set(names)
    with pytest.raises(ValueError):
        model.channel_files(wake + ".include ../spice/wef_absent.spice\n", netlist)
