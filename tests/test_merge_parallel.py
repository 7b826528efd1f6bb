import pytest

from layout import merge_parallel

CASE = "tests/cases/merge_parallel_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = fields
    return found


def parameters(fields):
    return {key: value for key, _, value in (field.partition("=") for field in fields if "=" in field)}


def test_fingers_of_one_size_become_one_instance():
    with open(CASE) as source:
        text, counts = merge_parallel.merge(source.read())
    merged = devices(text)
    assert counts == {"transistors": 5, "instances": 3, "dummies": 1}
    assert sorted(merged) == ["X1", "X5", "X6", "X7"]
    first = parameters(merged["X1"])
    assert first["m"] == "3"
    assert merged["X1"][1:5] == ["a", "g", "b", "vss"]
    # X2 is drawn source first, so its 0.6p drain area is a source area here
    assert merge_parallel.value(first["as"]) == pytest.approx((0.4 + 0.6 + 0.3) * 1e-12 / 3)
    assert merge_parallel.value(first["ad"]) == pytest.approx((0.2 + 0.2 + 0.1) * 1e-12 / 3)
    assert merge_parallel.value(first["ps"]) == pytest.approx((2.4 + 3.6 + 1.8) * 1e-6 / 3)
    assert first["w"] == "1u" and first["l"] == "0.13u"


def test_a_zero_area_and_another_width_stay_apart():
    with open(CASE) as source:
        merged = devices(merge_parallel.merge(source.read())[0])
    assert parameters(merged["X5"])["m"] == "1"
    assert merge_parallel.value(parameters(merged["X5"])["as"]) == 0
    assert parameters(merged["X6"])["w"] == "2u"
    assert merged["X7"] == ["X7", "a", "vss", "cap_cmim", "l=14u", "w=14u"]


def test_values_with_suffixes():
    assert merge_parallel.value("9.4272p") == pytest.approx(9.4272e-12)
    assert merge_parallel.value("72.64u") == pytest.approx(72.64e-6)
    assert merge_parallel.value("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        merge_parallel.value("0.4q")


def test_garbled_or_empty_netlists_fail(tmp_path):
    with pytest.raises(ValueError):
        merge_parallel.merge("X1 a g b vss sg13_lv_nmos w=1u w=2u\n")
    with pytest.raises(ValueError):
        merge_parallel.merge("X1 a g b vss sg13_lv_nmos w\n")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\nC1 a 0 1f\n.ends\n")
    assert merge_parallel.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert merge_parallel.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
