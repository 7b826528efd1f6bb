import pytest

from measure import model_records

LOG = """calibration dp 22 dn 1 residual_mv 0.1368
edge rise 0 -500.0
edge fall 0 20.0
edge rise 1 26.0
edge fall 1 24.0
edge rise 2 30.0
edge fall 2 28.0
edge rise 3 -950.0
edge rise 3 28.0
rises 5
falls 3
done
"""


def test_edges_parsed_by_direction_and_period():
    edges = model_records.parse_edges(LOG)
    assert edges["rise"][3] == [-950.0, 28.0]
    assert edges["fall"][2] == [28.0]


def test_garbled_or_unfinished_edge_log_raises():
    with pytest.raises(ValueError):
        model_records.parse_edges(LOG.replace("edge rise 2 30.0", "edge rise 2 3O.0"))
    with pytest.raises(ValueError):
        model_records.parse_edges(LOG.replace("edge fall 1 24.0", "edge down 1 24.0"))
    with pytest.raises(ValueError):
        model_records.parse_edges(LOG.replace("done\n", ""))


def test_edge_statistics_leave_out_the_first_period():
    figures = model_records.edge_statistics(model_records.parse_edges(LOG), 4)
    rise, fall = figures["rise"], figures["fall"]
    assert rise["edges"] == 3
    assert rise["mean_ns"] == pytest.approx(28.0)
    assert rise["sigma_ns"] == pytest.approx(2.0)
    assert (rise["min_ns"], rise["max_ns"]) == (26.0, 30.0)
    assert (rise["missed"], rise["extra"]) == (0, 1)
    assert fall["edges"] == 2
    assert fall["mean_ns"] == pytest.approx(26.0)
    assert (fall["missed"], fall["extra"]) == (1, 0)
    with pytest.raises(ValueError):
        model_records.edge_statistics(model_records.parse_edges(LOG), 1)


def calibration(dp, dn, residual_mv, offset_mv=0.0):
    return (dp, dn, residual_mv, 1100.0, offset_mv)


def test_calibration_statistics_in_either_order():
    noiseless = [calibration(22, 1, 0.4), calibration(22, 1, -0.2), calibration(22, 1, 0.9)]
    noisy = [calibration(21, 1, -1.6), calibration(22, 1, -0.2), calibration(23, 1, 1.9)]
    figures = model_records.calibration_statistics(noisy, noiseless)
    assert (figures["over_noisy"], figures["over_noiseless"]) == (2, 0)
    assert (figures["early"], figures["late"]) == (1, 1)
    assert figures["worst_noisy_mv"] == pytest.approx(1.9)
    assert figures["worst_noiseless_mv"] == pytest.approx(0.9)
    figures = model_records.calibration_statistics(noisy[::-1], noiseless[::-1])
    assert figures["worst_noisy_mv"] == pytest.approx(1.9)
    assert figures["worst_noiseless_mv"] == pytest.approx(0.9)
    # n-bank searches count up as well, so an early stop is a lower dn
    figures = model_records.calibration_statistics([calibration(1, 19, 1.6)], [calibration(1, 20, -0.3)])
    assert (figures["early"], figures["late"], figures["over_noisy"]) == (1, 0, 1)


def test_calibration_statistics_refuse_unpaired_runs():
    with pytest.raises(ValueError):
        model_records.calibration_statistics([calibration(22, 1, 0.1)], [])
    with pytest.raises(ValueError):
        model_records.calibration_statistics([calibration(22, 1, 0.1, 0.5)], [calibration(22, 1, 0.1, -0.5)])


def test_early_estimate_of_the_noise_budget():
    # noise of half a step: 2.3% a decision, about one wake-up in 8,000 on three of five
    assert 1 / model_records.early_estimate(1e-3, 0.5e-3) == pytest.approx(8790, rel=0.01)
    assert model_records.early_estimate(1e-3, 1e-3) == pytest.approx(0.0310, rel=0.01)
    with pytest.raises(ValueError):
        model_records.early_estimate(-1e-3, 0.5e-3)
