import numpy as np
import pytest

from dsm import cmloop
from dsm.measure import MeasureError


def pulse_record(tau, sign=1.0, end=300e-9):
    t = np.arange(0, end, 0.1e-9)
    cm = np.full_like(t, 0.9)
    after = t >= 25e-9
    cm[after] += sign * 0.04 * np.exp(-(t[after] - 25e-9) / tau)
    return t, cm


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_is_the_time_constant(sign):
    t, cm = pulse_record(20e-9, sign)
    # peak at 25 ns and 1/e one time constant later, timed from the pulse at 20 ns
    assert cmloop.settle_ns(t, cm, 20e-9) == pytest.approx(25.0, abs=0.3)
    t, cm = pulse_record(10e-9, sign)
    assert cmloop.settle_ns(t, cm, 20e-9) == pytest.approx(15.0, abs=0.3)


def test_unsettled_or_empty_record_fails():
    t, cm = pulse_record(1e-6)
    with pytest.raises(MeasureError):
        cmloop.settle_ns(t, cm, 20e-9)
    t = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(MeasureError):
        cmloop.settle_ns(t, np.full_like(t, 0.9), 20e-9)
    with pytest.raises(MeasureError):
        cmloop.settle_ns(t, np.full_like(t, 0.9), 200e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_smallest_margin_and_longest_settling(order):
    items = [((3, 1), {"pm_deg": 80.0, "ugf_mhz": 10.0, "cm_settle_ns": 30.0}),
             ((7, 2), {"pm_deg": 60.0, "ugf_mhz": 12.0, "cm_settle_ns": 12.0})]
    figures = cmloop.worst(dict(items[::order]))
    assert figures["pm_deg"] == 60.0 and figures["pm_code"] == 7 and figures["pm_phase"] == 2
    assert figures["cm_settle_ns"] == 30.0 and figures["settle_code"] == 3


def test_no_results_fail():
    with pytest.raises(MeasureError):
        cmloop.worst({})


def write_ac(path, names, freq, h):
    lines = [" " + "".join(f"{name:<16}" for name in ["frequency", *names])]
    lines += [f" {f: .8e} {z.real: .8e} {z.imag: .8e}" for f, z in zip(freq, h)]
    path.write_text("\n".join(lines) + "\n")


def test_loop_gain_is_minus_forward_times_return(tmp_path):
    freq = np.logspace(5, 10, 101)
    forward = -100 / (1 + 1j * freq / 1e6)
    back = np.full_like(freq, 0.2, dtype=complex)
    write_ac(tmp_path / "a.txt", ["are", "aim"], freq, forward)
    write_ac(tmp_path / "b.txt", ["bre", "bim"], freq, back)
    f, loop = cmloop.loop_gain(tmp_path / "a.txt", tmp_path / "b.txt")
    assert np.allclose(loop, -forward * back, rtol=1e-6)
    assert loop[0].real > 0


def test_loop_gain_grids_must_agree(tmp_path):
    freq = np.logspace(5, 10, 11)
    write_ac(tmp_path / "a.txt", ["are", "aim"], freq, np.ones(11, dtype=complex))
    write_ac(tmp_path / "b.txt", ["bre", "bim"], freq * 1.01, np.ones(11, dtype=complex))
    with pytest.raises(MeasureError):
        cmloop.loop_gain(tmp_path / "a.txt", tmp_path / "b.txt")
    (tmp_path / "b.txt").write_text("frequency bre bim\n1e5 0.2 x\n")
    with pytest.raises(MeasureError):
        cmloop.loop_gain(tmp_path / "a.txt", tmp_path / "b.txt")
