import pytest

from dsm import modulator
from dsm.measure import MeasureError


def record(density, cm, peak, power):
    return {"density_pct": density, "cm_error_mv": cm, "cm_peak_mv": peak, "power_mw": power}


def figures(lines):
    return dict((name, float(value)) for name, _, value in (line.partition(" = ") for line in lines))


def test_each_polarity_keeps_its_own_figures_and_power_comes_from_plus_half():
    records = {"pos": (record(74.61, 23.7, 61.0, 0.74), 412.0),
               "neg": (record(25.39, 30.2, 80.5, 0.81), 398.0)}
    shown = figures(modulator.figure_lines(records, {"pos": 75.0, "neg": 25.0}))
    assert shown["density_pos_pct"] == pytest.approx(74.61)
    assert shown["density_neg_pct"] == pytest.approx(25.39)
    assert shown["cm_pos_mv"] == pytest.approx(23.7)
    assert shown["cm_neg_mv"] == pytest.approx(30.2)
    assert shown["cm_pos_peak_mv"] == pytest.approx(61.0)
    assert shown["cm_neg_peak_mv"] == pytest.approx(80.5)
    assert shown["power_mw"] == pytest.approx(0.74)
    assert shown["record_pos_wall_s"] == 412
    assert shown["record_neg_wall_s"] == 398


def test_agreement_is_the_larger_difference_in_both_orders():
    records = {"pos": (record(74.0, 1, 1, 1), 1.0), "neg": (record(25.5, 1, 1, 1), 1.0)}
    assert figures(modulator.figure_lines(records, {"pos": 75.0, "neg": 25.0}))["density_diff_pp"] \
        == pytest.approx(1.0)
    records = {"pos": (record(75.5, 1, 1, 1), 1.0), "neg": (record(24.0, 1, 1, 1), 1.0)}
    assert figures(modulator.figure_lines(records, {"pos": 75.0, "neg": 25.0}))["density_diff_pp"] \
        == pytest.approx(1.0)


def test_a_missing_model_density_fails():
    records = {"pos": (record(74.0, 1, 1, 1), 1.0), "neg": (record(25.5, 1, 1, 1), 1.0)}
    with pytest.raises(MeasureError):
        modulator.figure_lines(records, {"pos": 75.0})
