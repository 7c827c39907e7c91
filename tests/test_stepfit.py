import math
from pathlib import Path

import numpy as np
import pytest

from dsm import stepfit
from dsm.measure import MeasureError
from dsm.stepfit import Record, Step

CASES = Path(__file__).parent / "cases"

TRUE = Step(kick=1.6, slew_v_per_us=36.0, tau_ns=3.2, tail=-0.004, tail_tau_ns=18.0)


def synthetic(step=TRUE, start=0.25, final=0.62, length_ns=300.0):
    time_ns = np.arange(0.0, length_ns, stepfit.GRID_NS)
    return Record(time_ns, stepfit.waveform(step, start, final, time_ns), start, final)


def assert_recovers(fitted, expected):
    assert fitted.kick == pytest.approx(expected.kick, rel=0.01)
    assert fitted.slew_v_per_us == pytest.approx(expected.slew_v_per_us, rel=0.05)
    assert fitted.tau_ns == pytest.approx(expected.tau_ns, rel=0.1)
    assert fitted.tail == pytest.approx(expected.tail, rel=0.1)
    assert fitted.tail_tau_ns == pytest.approx(expected.tail_tau_ns, rel=0.05)


# WAVEFORM

def test_waveform_known_points():
    record = synthetic()
    step = record.final - record.start
    assert record.output[0] == pytest.approx(record.start - TRUE.kick * step)

    # The pole slews for (travel - SR tau)/SR, then decays from SR tau with tau.
    travel = (1 - TRUE.tail) * (1 + TRUE.kick) * step
    slew = TRUE.slew_v_per_us * 1e-3
    linear_ns = (travel - slew * TRUE.tau_ns) / slew
    left = stepfit.left(TRUE, (1 + TRUE.kick) * step, linear_ns + TRUE.tau_ns)
    tail = TRUE.tail * (1 + TRUE.kick) * step * math.exp(-(linear_ns + TRUE.tau_ns) / TRUE.tail_tau_ns)
    assert left - tail == pytest.approx(slew * TRUE.tau_ns / math.e, rel=1e-9)


def test_small_step_does_not_slew():
    left = stepfit.pole_left(0.01, 2.0, 0.036, np.array([0.0, 2.0]))
    assert left == pytest.approx([0.01, 0.01 / math.e])


# FIT

def test_fit_recovers_a_rising_step():
    assert_recovers(stepfit.fit(synthetic()), TRUE)


def test_fit_recovers_a_falling_step():
    assert_recovers(stepfit.fit(synthetic(start=0.25, final=-0.13)), TRUE)


def test_fit_tells_the_polarities_of_the_tail_apart():
    other = Step(kick=1.2, slew_v_per_us=50.0, tau_ns=4.0, tail=0.002, tail_tau_ns=30.0)
    assert_recovers(stepfit.fit(synthetic(other)), other)
    assert_recovers(stepfit.fit(synthetic(TRUE)), TRUE)


def test_fit_follows_an_overshoot_by_its_arrival_and_decay():
    # A ringing arrival: the pole's decay is read after the ring, and the model arrives with it.
    # The ring rises over 6 ns to 5 % of the step at 33 ns and then decays with the pole, so what
    # the tail leaves after 33 ns decays with tau from above.
    record = synthetic()
    t = record.time_ns
    rise = 0.5 - 0.5 * np.cos(math.pi * np.clip((t - 27) / 6, 0, 1))
    ring = 0.05 * (record.final - record.start) * np.where(t < 33, rise, np.exp(-(t - 33) / TRUE.tau_ns))
    ringing = Record(t, record.output + ring, record.start, record.final)
    fitted = stepfit.fit(ringing)
    assert fitted.tail == pytest.approx(TRUE.tail, rel=0.1)
    assert fitted.tau_ns == pytest.approx(TRUE.tau_ns, rel=0.1)
    assert abs(stepfit.model_residue(fitted, ringing, 70.0) - stepfit.residue(ringing, 70.0)) < 2e-5


def test_a_step_that_arrives_before_the_pole_takes_the_top_of_the_slew_range():
    # fast first pole to arrival, then the slower pole that the decay fit sees
    start, final, kick = 0.25, 0.37, 1.6
    step = final - start
    time_ns = np.arange(0.0, 300.0, stepfit.GRID_NS)
    residue = np.where(time_ns < 2.0, -(1 + kick) * np.exp(-time_ns / 0.5),
                       -(1 + kick) * np.exp(-4.0) * np.exp(-(time_ns - 2.0) / 3.0))
    fitted = stepfit.fit(Record(time_ns, final + residue * step, start, final))
    assert fitted.slew_v_per_us == stepfit.SLEW_RANGE_V_PER_US[1]
    assert fitted.tau_ns == pytest.approx(3.0, rel=0.2)


def test_fit_fails_without_a_decay():
    record = synthetic()
    flat = Record(record.time_ns, np.full_like(record.output, record.start), record.start, record.final)
    with pytest.raises(MeasureError):
        stepfit.fit(flat)


def test_fit_fails_on_a_short_record():
    with pytest.raises(MeasureError):
        stepfit.fit(synthetic(length_ns=80.0))


def test_fit_fails_when_the_tail_changes_sign():
    record = synthetic()
    wobble = 1e-3 * np.sin(2 * math.pi * record.time_ns / 20.0)
    with pytest.raises(MeasureError):
        stepfit.fit(Record(record.time_ns, record.output + wobble, record.start, record.final))


def test_record_between_and_missing_file(tmp_path):
    t = np.linspace(0, 400e-9, 4001)
    output = np.where(t < 100e-9, 0.0, 0.3)
    record = stepfit.record_between(t, output, 50e-9, 399e-9)
    assert record.step == pytest.approx(0.3)
    assert record.time_ns[1] == pytest.approx(stepfit.GRID_NS)
    with pytest.raises(MeasureError):
        stepfit.record_between(t, np.zeros_like(t), 50e-9, 399e-9)
    with pytest.raises(MeasureError):
        stepfit.record_from(tmp_path / "settle_pos.txt", 1.8)


# RESIDUE

def test_residue_and_settle_time():
    record = synthetic()
    assert stepfit.residue(record, 0.0) == pytest.approx(-1 - TRUE.kick)
    assert stepfit.model_residue(TRUE, record, 70.0) == pytest.approx(stepfit.residue(record, 70.0), rel=1e-3)
    settled = stepfit.settle_ns(record.time_ns, record.output, record.final, record.final - record.start)
    assert 35 < settled < 60
    with pytest.raises(MeasureError):
        stepfit.settle_ns(record.time_ns[:200], record.output[:200], record.final,
                          record.final - record.start)


def test_fit_times_a_ringing_step_by_its_envelope():
    # Slewing to 10 % of the step at 11 ns, then a ring of 6 ns period that decays with 1.8 ns.
    t = np.arange(0.0, 300.0, stepfit.GRID_NS)
    start, final, kick = 0.08, 0.21, 2.4
    step = final - start
    slewing = start - kick * step + (1 + kick - 0.1) * step * t / 11
    ringing = final - 0.1 * step * np.exp(-(t - 11) / 1.8) * np.cos(2 * math.pi * (t - 11) / 6)
    fitted = stepfit.fit(Record(t, np.where(t < 11, slewing, ringing), start, final))
    assert fitted.kick == pytest.approx(kick, rel=0.01)
    assert fitted.tau_ns == pytest.approx(1.8, rel=0.1)
    assert fitted.tail == 0.0


def test_a_tail_below_the_floor_is_zero():
    quiet = Step(kick=1.6, slew_v_per_us=36.0, tau_ns=3.2, tail=-1e-6, tail_tau_ns=18.0)
    fitted = stepfit.fit(synthetic(quiet))
    assert fitted.tail == 0.0
    assert fitted.tau_ns == pytest.approx(3.2, rel=0.1)


def test_tail_matched_at_the_window_end():
    record = synthetic()
    late = Record(record.time_ns, record.output + 0.0005 * (record.final - record.start)
                  * np.exp(-record.time_ns / 25.0), record.start, record.final)
    fitted = stepfit.fit(late, window_ns=71.3)
    assert stepfit.model_residue(fitted, late, 71.3) == pytest.approx(stepfit.residue(late, 71.3), rel=1e-3)
    assert stepfit.fit(record, window_ns=71.3).tail == pytest.approx(TRUE.tail, rel=0.1)


def case_record(name):
    """A settle record of integrator 1 on the fit's 0.1 ns grid (trim code 11, extracted OTA)."""
    lines = (CASES / name).read_text().splitlines()
    fields = lines[0].split()
    start, final = float(fields[2]), float(fields[4])
    values = np.array([[float(x) for x in line.split()] for line in lines[2:]])
    return Record(values[:, 0], values[:, 1], start, final)


def assert_meets_the_record(step, record, window_ns=71.3):
    residue = (record.output - record.final) / record.step
    model = stepfit.model_residue(step, record, record.time_ns)
    assert stepfit.arrival_ns(record.time_ns, model) == pytest.approx(
        stepfit.arrival_ns(record.time_ns, residue), abs=0.5)
    assert stepfit.model_residue(step, record, window_ns) == pytest.approx(
        stepfit.residue(record, window_ns), rel=1e-3)


def test_a_ring_in_the_tail_window_stays_with_the_pole():
    record = case_record("settle_ring_ss_cold.txt")
    step = stepfit.fit(record, 71.3)
    assert step.tail == 0.0
    assert 3.0 < step.tau_ns < 8.0
    assert 10.0 < step.slew_v_per_us < 100.0
    assert step.kick == pytest.approx(1.666, abs=0.01)


def test_a_decay_still_under_way_at_the_window_start():
    # The falling step at ss_hot comes within 10 % only at 44.1 ns and its decay slows from
    # about 3 ns to about 10 ns after 55 ns. The decay timed before 50 ns, taken out at 50 ns,
    # leaves a residue that changes sign there; the tail is read where the decay is under a
    # tenth of the residue in every round, and the fit meets the record's arrival and
    # window-end residue. Read from 50 ns after the first round, the tail runs away (0.31).
    record = case_record("settle_tail_ss_hot.txt")
    step = stepfit.fit(record, 71.3)
    assert step.kick == pytest.approx(1.495, abs=0.01)
    assert 2.0 < step.tau_ns < 5.0
    assert 0.0 < step.tail < 0.15
    assert step.tail_tau_ns > stepfit.TAIL_OVER_POLE * step.tau_ns
    assert 10.0 < step.slew_v_per_us < 100.0
    assert_meets_the_record(step, record)
