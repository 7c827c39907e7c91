import math
import shutil
from pathlib import Path

import pytest

from dsm import noise
from dsm.noise import NoiseError

CASES = Path(__file__).parent / "cases"
KT = noise.BOLTZMANN * 300.15

def run_case(name, tmp_path):
    shutil.copy(CASES / name, tmp_path / name)
    return noise.run_deck((CASES / name).read_text(), tmp_path, Path(name).stem)


# KNOWN RC

def test_whole_bandwidth_of_a_known_rc_is_kt_over_c(tmp_path):
    total, devices = noise.parse_totals(run_case("noise_rc.sp", tmp_path))
    assert total == pytest.approx(KT / 1.5e-12, rel=0.02)
    assert noise.sampled_v2(total) == pytest.approx(KT / 1.5e-12 / 128, rel=0.02)
    assert list(devices) == ["r.x1.r1"]


def test_band_of_a_known_rc_is_4ktr_times_band(tmp_path):
    total, _ = noise.parse_totals(run_case("noise_rc_band.sp", tmp_path))
    assert total == pytest.approx(4 * KT * 1e3 * (25e3 - 49), rel=0.03)


def test_kt_c_floor_both_sides():
    assert noise.kt_c_floor(27.0, 1.5e-12) == pytest.approx(2 * KT / 1.5e-12)
    assert noise.kt_c_floor(85.0, 1.5e-12) > noise.kt_c_floor(-20.0, 1.5e-12)
    with pytest.raises(NoiseError):
        noise.kt_c_floor(27.0, 0.0)


def test_cs2_term_is_shaped_by_integrator_1():
    # 4kT/(Cs2 OSR) at 85 C is 3.08e-10, and the band's mean of |1 - z^-1|^2 over 0.25^2
    # is 3.2e-3 at OSR 128
    assert noise.cs2_term(85.0, 0.25) == pytest.approx(9.93e-13, rel=0.01)
    assert noise.cs2_term(85.0, 0.125) == pytest.approx(4 * 9.93e-13, rel=0.01)


# CS1 FROM THE MEASURED GAIN

def readings(sampling_v2=1e-9, integration_v2=1e-9, network_gain=0.25):
    return noise.Readings(sampling_v2, {"switches": sampling_v2 / 128}, integration_v2,
                          {"ota1": integration_v2 / 128}, network_gain, 2e-10, {"ota1": 2e-10})


def test_cs1_is_the_gain_times_ci1():
    assert noise.sampling_capacitor(0.25) == pytest.approx(1.5e-12)
    assert noise.sampling_capacitor(1 / 12) == pytest.approx(0.5e-12)
    for gain in (0.0, -0.25, 1.5, math.nan):
        with pytest.raises(NoiseError):
            noise.sampling_capacitor(gain)


def test_floor_follows_the_measured_gain():
    # Readings below kT/C: at a gain of 0.25 (1.5 pF) each Cs1 term is 2kT/1.5 pF over the
    # OSR, and a third of the gain (Cs1 of 2 units in place of 6) triples them.
    drawn = noise.estimate(readings(), 27.0, 0.25)
    assert drawn.terms["cs1_sampling"] == pytest.approx(2 * KT / 1.5e-12 / 128)
    assert drawn.terms["cs1_integration"] == pytest.approx(2 * KT / 1.5e-12 / 128)
    short = noise.estimate(readings(), 27.0, 0.25 / 3)
    assert short.terms["cs1_sampling"] == pytest.approx(3 * drawn.terms["cs1_sampling"])
    assert short.terms["cs1_integration"] == pytest.approx(3 * drawn.terms["cs1_integration"])
    assert short.terms["cs2"] == pytest.approx(9 * drawn.terms["cs2"])
    assert short.terms["ota1_band"] == drawn.terms["ota1_band"] == 2e-10


def test_a_reading_above_the_floor_stands():
    loud = noise.estimate(readings(sampling_v2=1e-7, integration_v2=2e-7), 27.0, 0.25)
    assert loud.terms["cs1_sampling"] == pytest.approx(1e-7 / 128)
    assert loud.terms["cs1_integration"] == pytest.approx(2e-7 / 128)
    assert any("1.5 pF" in line for line in loud.lines())


# NGSPICE OUTPUT

LOG = """\
inoise_total = 2.0e-03
onoise_total = 5.0e-05
onoise_total.m.xint.xota.x2.msky130_fd_pr__nfet_01v8 = 3.0e-05
onoise_total.m.xint.xota.x2.msky130_fd_pr__nfet_01v8.1overf = 2.9e-05
onoise_total.m.xint.xtop_p_cm.xmn.msky130_fd_pr__nfet_01v8_lvt = 4.0e-05
onoise_total_rc1 = 1.0e-06
onoise_total_rc1_thermal = 1.0e-06
"""


def test_totals_square_the_rms_and_keep_whole_devices():
    total, devices = noise.parse_totals(LOG)
    assert total == pytest.approx(2.5e-9)
    assert devices == pytest.approx({"m.xint.xota.x2.msky130_fd_pr__nfet_01v8": 9e-10,
                                     "m.xint.xtop_p_cm.xmn.msky130_fd_pr__nfet_01v8_lvt": 16e-10,
                                     "rc1": 1e-12})


def test_input_referred_totals():
    total, devices = noise.parse_totals(LOG, "inoise")
    assert total == pytest.approx(4e-6)
    assert devices == {}


def test_blocks():
    blocks = noise.by_block(noise.parse_totals(LOG)[1], scale=2.0)
    assert blocks == pytest.approx({"ota1": 18e-10, "switches": 32e-10, "refresh": 2e-12})


@pytest.mark.parametrize("text", ["", "onoise_total.m.x1 = 1e-5\n", "onoise_total = nan\n",
                                  "onoise_total = 1e-5x\n", "onoise_total = -1e-5\n"])
def test_missing_or_garbled_totals_fail(text):
    with pytest.raises(NoiseError):
        noise.parse_totals(text)


def test_ngspice_errors_fail():
    with pytest.raises(NoiseError):
        noise.check_log("doAnalyses: Too many iterations without convergence\n")
    with pytest.raises(NoiseError):
        noise.check_log("Error: measure  vcoarse  :failed\n")
    noise.check_log("Using SPARSE 1.3 as Direct Linear Solver\n")


# ESTIMATE

def test_estimate_adds_terms_and_prints_noise_v2():
    estimate = noise.Estimate(terms={"a": 1e-10, "b": 3e-10})
    assert estimate.total_v2 == pytest.approx(4e-10)
    lines = estimate.lines()
    assert "noise_v2 = 4e-10" in lines
    assert any("estimate" in line for line in lines)
