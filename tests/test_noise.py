import math

import pytest

from measure import noise


def test_ktc_of_four_300_ff_nodes():
    # 4 kT/C at 27 C on 300 fF is 0.235 mV rms
    variance = noise.ktc_variance(26.85, [300e-15] * 4)
    assert 1e3 * math.sqrt(variance) == pytest.approx(0.2350, abs=2e-4)
    assert noise.ktc_variance(26.85, [300e-15]) == pytest.approx(variance / 4)


def test_ktc_rejects_bad_inputs():
    with pytest.raises(ValueError):
        noise.ktc_variance(27, [])
    with pytest.raises(ValueError):
        noise.ktc_variance(27, [300e-15, 0.0])
    with pytest.raises(ValueError):
        noise.ktc_variance(-300, [300e-15])


def test_band_of_a_white_density():
    freqs = [10.0 ** (k / 10) for k in range(30, 101)]
    density = [10e-9] * len(freqs)
    variance = noise.band_variance(freqs, density, 1e3, 1e9)
    assert variance == pytest.approx(1e-16 * (1e9 - 1e3), rel=1e-9)


def test_band_edges_between_points():
    freqs = [0.0, 10.0, 20.0]
    density = [1.0, 1.0, 3.0]
    # power rises linearly from 1 to 9 between 10 and 20 Hz
    assert noise.band_variance(freqs, density, 5.0, 15.0) == pytest.approx(5.0 + 5.0 * 3.0)
    assert noise.band_variance(freqs, density, 0.0, 20.0) == pytest.approx(10.0 + 50.0)


def test_band_rejects_bad_spectra():
    with pytest.raises(ValueError):
        noise.band_variance([1.0, 2.0], [1.0], 1.0, 2.0)
    with pytest.raises(ValueError):
        noise.band_variance([2.0, 1.0], [1.0, 1.0], 1.0, 2.0)
    with pytest.raises(ValueError):
        noise.band_variance([1.0, 2.0], [1.0, float("nan")], 1.0, 2.0)
    with pytest.raises(ValueError):
        noise.band_variance([1.0, 2.0], [1.0, 1.0], 1.0, 3.0)


def test_figures_add_as_powers():
    figures = noise.noise_figures(0.3e-3 ** 2, 0.4e-3 ** 2, 1.2e-3 ** 2, 2.6)
    assert figures["noise_mv"] == pytest.approx(1.3)
    assert figures["noise_to_step"] == pytest.approx(0.5)
    assert figures["comparator_mv"] == pytest.approx(0.4)
    assert noise.noise_figures(0.3e-3 ** 2, 0.4e-3 ** 2, 1.2e-3 ** 2, -2.6)["noise_to_step"] == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        noise.noise_figures(1e-8, 1e-8, 1e-8, 0.0)
    with pytest.raises(ValueError):
        noise.noise_figures(1e-8, -1e-8, 1e-8, 0.6)


def test_smallest_step_in_either_order():
    assert noise.smallest_step({(1, 1): 0.0, (2, 1): 0.6, (1, 2): -0.9}) == pytest.approx(0.6)
    assert noise.smallest_step({(1, 1): 0.0, (2, 1): 0.9, (1, 2): -0.6}) == pytest.approx(0.6)
    # a bank that moves the trip the wrong way gives a negative step
    assert noise.smallest_step({(1, 1): 0.0, (2, 1): 0.6, (1, 2): 0.6}) == pytest.approx(-0.6)
    with pytest.raises(ValueError):
        noise.smallest_step({(1, 1): 0.0, (2, 1): 0.6})


def test_read_figures():
    text = "tia_bw              =  1.128e+07\nhold_bw = 4.06e8\n"
    assert noise.read_figures(text, ["tia_bw", "hold_bw"]) == {"tia_bw": 1.128e7, "hold_bw": 4.06e8}
    with pytest.raises(ValueError):
        noise.read_figures("tia_bw = 1e7\n", ["tia_bw", "hold_bw"])
    with pytest.raises(ValueError):
        noise.read_figures("tia_bw = 1e7x\nhold_bw = 4e8\n", ["tia_bw", "hold_bw"])


def test_read_spectrum(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-8\n 1e4 1e-8\n")
    assert noise.read_spectrum(path) == ([1e3, 1e4], [2e-8, 1e-8])
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-8\n 1e4\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(path)
    path.write_text(" time v(out)\n 0 1\n 1 2\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(path)
    with pytest.raises(ValueError):
        noise.read_spectrum(tmp_path / "missing.txt")


def test_held_white_noise_through_one_pole():
    # white density through a single pole at 400 MHz gives d^2 * pi/2 * fp, less the tail past the sweep
    freqs = [10.0 ** (k / 40) for k in range(120, 441)]
    pole = 4e8
    gain = [1 / math.sqrt(1 + (f / pole) ** 2) for f in freqs]
    density = [10e-9] * len(freqs)
    variance = noise.held_variance(freqs, density, freqs, gain, 1e3)
    expected = 1e-16 * pole * (math.atan(freqs[-1] / pole) - math.atan(1e3 / pole))
    assert variance == pytest.approx(expected, rel=2e-3)


def test_held_noise_keeps_a_peak_past_the_loop_bandwidth():
    # flat 10 nV/rtHz to 10 MHz, a plateau of 50 nV/rtHz from 20 MHz to 200 MHz, then nothing;
    # the hold passes everything up to 1 GHz and nothing from 2 GHz
    freqs = [1e3, 1e7, 2e7, 2e8, 3e8, 1e9, 2e9, 1e10]
    density = [10e-9, 10e-9, 50e-9, 50e-9, 0.0, 0.0, 0.0, 0.0]
    gain = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.0, 0.0]
    variance = noise.held_variance(freqs, density, freqs, gain, 1e3)
    flat = 1e-16 * (1e7 - 1e3)
    rise = 0.5 * (1e-16 + 25e-16) * 1e7
    plateau = 25e-16 * 1.8e8
    fall = 0.5 * 25e-16 * 1e8
    assert variance == pytest.approx(flat + rise + plateau + fall)
    # integrating to a 10 MHz closed-loop bandwidth alone misses the peak by far
    assert noise.band_variance(freqs, density, 1e3, 1e7) < variance / 40


def test_held_noise_follows_the_transfer():
    freqs = [1e3, 1e6, 1e9]
    density = [10e-9, 10e-9, 10e-9]
    half = noise.held_variance(freqs, density, freqs, [0.5, 0.5, 0.5], 1e3)
    full = noise.held_variance(freqs, density, freqs, [1.0, 1.0, 1.0], 1e3)
    assert half == pytest.approx(full / 4)


def test_held_noise_rejects_a_short_or_bad_transfer():
    freqs = [1e3, 1e6, 1e9]
    density = [10e-9] * 3
    with pytest.raises(ValueError):
        noise.held_variance(freqs, density, [1e3, 1e6], [1.0, 1.0], 1e3)
    with pytest.raises(ValueError):
        noise.held_variance(freqs, density, freqs, [1.0, float("nan"), 1.0], 1e3)
    with pytest.raises(ValueError):
        noise.held_variance(freqs, density, freqs, [1.0, 1.0], 1e3)


def test_read_columns_checks_the_name(tmp_path):
    path = tmp_path / "hold_gain.txt"
    path.write_text(" frequency hold_gain\n 1e3 1\n 1e4 0.9\n")
    assert noise.read_columns(path, "hold_gain") == ([1e3, 1e4], [1.0, 0.9])
    with pytest.raises(ValueError):
        noise.read_columns(path, "onoise_spectrum")
    with pytest.raises(ValueError):
        noise.read_columns(tmp_path / "missing.txt", "hold_gain")
