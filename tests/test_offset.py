import pytest

from dsm import offset
from dsm.offset import OffsetError

VDD = 1.8


def echoed(flips, trials=4, samples=None, vdd=VDD):
    """The trial lines that a run prints for comparators with the given flip points (mV)
    after a 1 and after a 0, as the run's script bisects them."""
    high = [(-offset.BRACKET_MV, offset.BRACKET_MV)] * len(flips)
    low = list(high)
    lines = []
    for trial in range(trials):
        tests_high, tests_low = offset.midpoints(high), offset.midpoints(low)
        bits_high = [int(test > flip[0]) for test, flip in zip(tests_high, flips)]
        bits_low = [int(test > flip[1]) for test, flip in zip(tests_low, flips)]
        for i in range(len(flips) if samples is None else samples):
            lines.append(f"offset_trial {trial} {i} {tests_high[i]:g} {vdd:.6e} {vdd * bits_high[i]:.6e} "
                         f"{tests_low[i]:g} {0.002:.6e} {vdd * bits_low[i]:.6e}")
        high, low = offset.bisect(high, bits_high), offset.bisect(low, bits_low)
    return "\n".join(lines)


def offsets(text, samples, trials=4):
    return offset.offsets_from(offset.trial_lines(text, samples, trials, VDD), samples, trials)


def test_known_flip_points_give_their_mean():
    # resolution 3 mV: each flip point lands within 1.5 mV of the truth, and a sign swap fails
    flips = [(5.3, 5.9), (-11.0, -10.2), (0.4, 0.4)]
    found = offsets(echoed(flips), 3)
    for value, (after_one, after_zero) in zip(found, flips):
        assert value == pytest.approx((after_one + after_zero) / 2, abs=1.5)
    assert found[1] < -9 and found[0] > 4


def test_finer_bisection_converges():
    found = offsets(echoed([(7.77, 7.77)], trials=10), 1, trials=10)
    assert found[0] == pytest.approx(7.77, abs=48 / 2 ** 10)


def test_missing_trial_line_fails():
    with pytest.raises(OffsetError, match="missing"):
        offsets(echoed([(1.0, 1.0), (2.0, 2.0)], samples=1), 2)


def test_garbled_trial_line_fails():
    text = echoed([(1.0, 1.0)]).replace("1.800000e+00", "nan", 1)
    with pytest.raises(OffsetError):
        offsets(text, 1)
    with pytest.raises(OffsetError):
        offsets(echoed([(1.0, 1.0)]).replace("offset_trial 2 0 ", "offset_trial 2 0 x "), 1)


def test_wrong_history_fails():
    text = echoed([(1.0, 1.0)]).replace(f"{0.002:.6e}", f"{VDD:.6e}", 1)
    with pytest.raises(OffsetError, match="not 1 and 0"):
        offsets(text, 1)


def test_a_test_level_off_the_bisection_fails():
    lines = echoed([(1.0, 1.0)]).splitlines()
    fields = lines[2].split()
    fields[3] = "9"
    lines[2] = " ".join(fields)
    with pytest.raises(OffsetError, match="bisection asks"):
        offsets("\n".join(lines), 1)


def test_flip_point_beyond_the_bracket_fails():
    with pytest.raises(OffsetError, match="outside"):
        offsets(echoed([(30.0, 30.0)]), 1)
    with pytest.raises(OffsetError, match="outside"):
        offsets(echoed([(-30.0, -30.0)]), 1)


def test_bisection_finds_a_known_offset():
    # a comparator that decides 1 above +5.3 mV in one sample and above -11.0 mV in the other
    truth = [5.3, -11.0]
    brackets = [(-24.0, 24.0)] * 2
    for _ in range(8):
        tests = offset.midpoints(brackets)
        brackets = offset.bisect(brackets, [int(test > flip) for test, flip in zip(tests, truth)])
    for (below, above), flip in zip(brackets, truth):
        assert below <= flip <= above
        assert above - below == pytest.approx(48 / 256)


def test_deck_runs_every_trial_in_one_run():
    text = offset.deck_text("h.spice", "n.spice", 1.8, 2, 3)
    assert "xdut1 vdd 0 inp1 inn1" in text
    assert text.count("\ntran ") == 1 and text.count("\nresume\n") == 2
    assert text.count("\nstop when time > ") == 2
    # each trial reads its own windows, four clock cycles after the one before
    assert "from=230n to=240n" in text and "from=855n to=865n" in text and "from=1480n to=1490n" in text
    assert text.count("meas tran d") == 3 * 2 * 4
    assert text.count("alter vtest_") == 3 * 2 * 2
    assert "save v(xdut0.decision) v(xdut1.decision)\n" in text
    assert text.count('echo "offset_trial ') == 3 * 2
