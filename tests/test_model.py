import math
import shutil
import subprocess

import numpy as np
import pytest

from dsm import model, spectrum, stepfit, trim
from dsm.measure import MeasureError
from dsm.model import Parameter
from dsm.stepfit import Record, Step

ROOT = model.ROOT
CASES = ROOT / "tests" / "cases"
IDEAL = model.IDEAL_PARAMETERS
IDEAL_SQNR_DB = 85.1      # ideal loop, 2^17 samples, tone at 1/5 of the band, -6 dBFS
icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


def ideal_loop(u, cycles):
    x1 = x2 = 0.0
    decisions = []
    for _ in range(cycles):
        v = 1.0 if x2 > 0 else -1.0
        decisions.append(v)
        x1, x2 = x1 + 0.25 * (u - v), x2 + 0.5 * x1 - 0.25 * v
    return np.array(decisions)


def with_values(**values):
    named = {parameter.name: parameter for parameter in IDEAL}
    named.update({name: Parameter(name, value, "", "") for name, value in values.items()})
    return list(named.values())


def tone_sndr(tmp_path, parameters, bits=2 ** 17):
    tone = spectrum.tone_bin(bits)
    record = model.model_bits(tmp_path, parameters, bits, INPUT_AMPLITUDE=0.5,
                              INPUT_FREQ_HZ=tone * spectrum.CLOCK_HZ / bits)
    return spectrum.sndr_db(record, tone)


# MODEL IN ICARUS

@icarus
def test_ideal_model_is_the_loop_of_the_plan(tmp_path):
    bits = model.model_bits(tmp_path, IDEAL, 2000, warmup=96, INPUT_DC=0.3)
    expected = (ideal_loop(0.3, 96 + 2000)[95:95 + 2000] + 1) / 2
    assert np.array_equal(bits, expected)


@icarus
def test_ideal_model_sqnr(tmp_path):
    assert tone_sndr(tmp_path, IDEAL) == pytest.approx(IDEAL_SQNR_DB, abs=3)


@icarus
def test_sampled_noise_lands_in_band_as_given(tmp_path):
    quantization = 0.125 / 10 ** (tone_sndr(tmp_path, IDEAL) / 10)
    noisy = tone_sndr(tmp_path, with_values(NOISE_V2=1e-8))
    assert noisy == pytest.approx(10 * math.log10(0.125 / (1e-8 + quantization)), abs=1)


@icarus
def test_halved_integrator_gain_costs_sndr(tmp_path):
    assert tone_sndr(tmp_path, with_values(INTEGRATOR1_GAIN=0.125)) < IDEAL_SQNR_DB - 3


@icarus
def test_settling_functions_match_the_fit(tmp_path):
    program = tmp_path / "functions.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "dsm_model.sv"),
                    str(CASES / "model_functions.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                           check=True).stdout.split("\n")
    values = [float(line.split()[1]) for line in lines if line.startswith(("pole", "tail"))]
    step = Step(kick=0, slew_v_per_us=36, tau_ns=3.2, tail=-0.004, tail_tau_ns=18)
    assert values == pytest.approx([
        float(stepfit.pole_left(0.96, 3.2, 0.036, 40.0)),
        float(stepfit.pole_left(-0.96, 3.2, 0.036, 20.0)),
        float(stepfit.pole_left(0.05, 3.2, 0.036, 10.0)),
        float(stepfit.left(step, 0.96, 71.0) - stepfit.pole_left(1.004 * 0.96, 3.2, 0.036, 71.0)),
    ], rel=1e-6)


@icarus
def test_model_runs_with_the_values_asked_for(tmp_path):
    # numpy floats print as np.float64(...), which iverilog would drop for the default
    parameters = with_values(OFFSET_MV=np.float64(-7.25), WINDOW_NS=np.float64(70.123456789))
    model.model_bits(tmp_path, parameters, 16, INPUT_DC=np.float64(0.3))
    printed = (tmp_path / "vvp.log").read_text()
    assert "parameter OFFSET_MV -7.25" in printed
    assert "parameter WINDOW_NS 70.123456789" in printed


@icarus
@pytest.mark.parametrize("dropped", ["OFFSET_MV", "TAIL_TAU_NEG_NS"])
def test_a_dropped_parameter_stops_the_run(tmp_path, dropped):
    parameters = [parameter for parameter in IDEAL if parameter.name != dropped]
    with pytest.raises(MeasureError, match=dropped):
        model.model_bits(tmp_path, parameters, 16, INPUT_DC=0.3)
    assert not (tmp_path / "bits.txt").exists()


@icarus
def test_the_model_has_no_default_for_a_block_parameter(tmp_path):
    # iverilog itself, without the bench's list check: the run stops and names the parameter
    program = tmp_path / "model.vvp"
    options = [f"-Pdsm_model_run.{p.name}={p.value!r}" for p in IDEAL if p.name != "NOISE_V2"]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *options, *map(str, model.MODEL_SOURCES)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+bits={tmp_path / 'bits.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "parameter NOISE_V2 has no value" in result.stdout
    assert "parameter OFFSET_MV has no value" not in result.stdout


def test_parameter_lists_name_every_corner_parameter_once():
    model.check_names(IDEAL)
    with pytest.raises(MeasureError, match="missing NOISE_V2"):
        model.check_names(IDEAL[:-1])
    with pytest.raises(MeasureError, match="repeated KICK_POS"):
        model.check_names([*IDEAL, Parameter("KICK_POS", 1.0, "", "")])
    with pytest.raises(MeasureError, match="unknown KICK"):
        model.check_names([*IDEAL, Parameter("KICK", 1.0, "", "")])


def test_the_bench_lists_every_corner_parameter():
    step = Step(kick=1.6, slew_v_per_us=36, tau_ns=3.2, tail=-0.004, tail_tau_ns=18)
    listed = model.parameter_list(55.0, 11, 0.249, 72.4, {"pos": step, "neg": step}, -8.0, 3e-10)
    model.check_names(listed)
    assert [p.name for p in listed] == list(model.CORNER_PARAMETERS)
    assert all(p.unit and p.source for p in listed)


def test_parameter_check_fails_on_a_default():
    text = "parameter OFFSET_MV -10.8\nparameter SEED 1\n"
    model.check_parameters(text, {"OFFSET_MV": -10.8, "SEED": 1})
    with pytest.raises(MeasureError):
        model.check_parameters(text, {"OFFSET_MV": -11.7, "SEED": 1})
    with pytest.raises(MeasureError):
        model.check_parameters(text, {"OFFSET_MV": -10.8, "NOISE_V2": 1e-9})


def test_bits_file_must_hold_the_count(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\n1\n")
    assert list(model.read_bits(path, 3)) == [0, 1, 1]
    with pytest.raises(MeasureError):
        model.read_bits(path, 4)
    path.write_text("0\n1\nx\n")
    with pytest.raises(MeasureError):
        model.read_bits(path, 3)
    with pytest.raises(MeasureError):
        model.read_bits(tmp_path / "none.txt", 3)


# FIGURES

def seed_records(seeds, bits=2 ** 13):
    """A first-order loop with a -6 dBFS tone and a seeded dither of its own size per seed,
    so that each record has its own SNDR."""
    tone = spectrum.tone_bin(bits)
    n = np.arange(bits)
    records = {}
    for seed in seeds:
        dither = np.random.default_rng(seed).normal(0, 0.02 * seed, bits)
        u = 0.5 * np.sin(2 * np.pi * tone * n / bits) + dither
        x, out = 0.0, np.empty(bits)
        for i in range(bits):
            out[i] = 1.0 if x >= 0 else -1.0
            x += u[i] - out[i]
        records[seed] = (out + 1) / 2
    return records, tone


def test_sndr_mean_takes_every_seed():
    records, tone = seed_records(range(1, 9))
    each = {seed: spectrum.sndr_db(bits, tone) for seed, bits in records.items()}
    by_seed, mean, spread = model.sndr_over_seeds(records, tone)
    assert by_seed == pytest.approx(each)
    assert mean == pytest.approx(sum(each.values()) / 8)
    assert spread == pytest.approx(max(each.values()) - min(each.values()))
    assert spread > 1.0
    for seed in records:
        rest = {other: bits for other, bits in records.items() if other != seed}
        assert abs(model.sndr_over_seeds(rest, tone)[1] - mean) > 0.01


def test_sndr_mean_fails_on_a_short_or_garbled_set():
    records, tone = seed_records(range(1, 4))
    with pytest.raises(MeasureError):
        model.sndr_over_seeds({1: records[1]}, tone)
    records[2] = np.where(records[2] > 0, 2.0, 0.0)
    with pytest.raises(MeasureError):
        model.sndr_over_seeds(records, tone)


@icarus
def test_model_seeds_differ_and_keep_their_own_folders(tmp_path):
    parameters = with_values(NOISE_V2=1e-8)
    records, tone = model.model_seeds(tmp_path, parameters, seeds=(1, 2), bits=2 ** 12)
    assert not np.array_equal(records[1], records[2])
    assert "parameter SEED 2" in (tmp_path / "seed2" / "vvp.log").read_text()


def test_density_difference_takes_the_larger_in_both_orders():
    assert model.density_difference_pp({"pos": 75.0, "neg": 25.0},
                                       {"pos": 74.2, "neg": 26.5}) == pytest.approx(1.5)
    assert model.density_difference_pp({"pos": 75.0, "neg": 25.0},
                                       {"pos": 73.5, "neg": 25.8}) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        model.density_difference_pp({"pos": 75.0}, {"pos": 74.0, "neg": 25.0})


def test_worst_offset_keeps_its_sign_in_both_orders():
    assert model.worst_offset_mv([3.0, -5.0, 4.0]) == -5.0
    assert model.worst_offset_mv([4.0, -5.0, 3.0][::-1]) == -5.0
    assert model.worst_offset_mv([-2.0, 6.0]) == 6.0
    assert model.worst_offset_mv([6.0, -2.0]) == 6.0
    with pytest.raises(MeasureError):
        model.worst_offset_mv([])


def test_integrator_gain_from_both_steps():
    time_ns = np.arange(0.0, 300.0, stepfit.GRID_NS)
    step = Step(kick=1.6, slew_v_per_us=36, tau_ns=3.2, tail=-0.004, tail_tau_ns=18)
    records = {"pos": Record(time_ns, stepfit.waveform(step, 0.1, 0.47, time_ns), 0.1, 0.47),
               "neg": Record(time_ns, stepfit.waveform(step, 0.1, -0.28, time_ns), 0.1, -0.28)}
    gain, steps = model.step_parameters(records, 1.0)
    assert gain == pytest.approx(0.25)
    assert steps["neg"].kick == pytest.approx(1.6, rel=0.01)
    assert model.step_parameters(records, 0.5)[0] == pytest.approx(0.5)


# DECKS

def test_decks_carry_the_corner_and_no_root():
    text = model.deck_text(ROOT / "benches" / "settle.sp", "/corner/header.spice", "/corner/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("dsm_integrator1 settling")
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert "$ROOT" not in text
    assert f".param trim_code = {trim.deck_code()}" in lines
    assert any(line.startswith("xint1 ") for line in lines)


def test_mismatch_header():
    header = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = model.mismatch_header(header, 17)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".option seed=17" in text.splitlines()
    assert ".param MC_PR_SWITCH=0" in text.splitlines()
    with pytest.raises(MeasureError):
        model.mismatch_header(".temp 27\n", 3)


# CORE GATE

def test_running_ngspice_counts_command_names(tmp_path):
    for pid, name in (("12", "ngspice"), ("13", "python3"), ("14", "ngspice"), ("self", "ngspice")):
        (tmp_path / pid).mkdir()
        (tmp_path / pid / "comm").write_text(name + "\n")
    assert model.running_ngspice(tmp_path) == 2
    assert model.running_ngspice(tmp_path / "absent") == 0


def test_core_gate_lets_one_own_simulation_run_on_a_full_machine():
    import threading
    gate = model.CoreGate(cores=8, count=lambda: 8, poll_s=0.01)
    order = []
    release = threading.Event()

    def job(name):
        with gate:
            order.append(name)
            if name == "first":
                release.wait(2)

    first = threading.Thread(target=job, args=("first",))
    first.start()
    while not order:
        pass
    second = threading.Thread(target=job, args=("second",))
    second.start()
    second.join(0.2)
    assert order == ["first"] and second.is_alive()
    release.set()
    first.join()
    second.join(2)
    assert order == ["first", "second"]


def test_core_gate_lets_several_in_while_cores_are_idle():
    gate = model.CoreGate(cores=8, count=lambda: 3, poll_s=0.0)
    with gate:
        with gate:
            assert gate.own == 2
    assert gate.own == 0
