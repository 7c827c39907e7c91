import pytest

from dsm import offset
from dsm.offset import OffsetError


def log_of(bits, vdd=1.8):
    lines = []
    for i, sample in enumerate(bits):
        for name, bit in sample.items():
            lines.append(f"d{i}_{name}           =  {vdd if bit else 0.01:e}")
    return "\n".join(lines)


SETTLED = {"before_high": 1, "bit_high": 1, "before_low": 0, "bit_low": 0}


def test_decisions_read_each_sample():
    bits = [SETTLED, dict(SETTLED, bit_high=0, bit_low=1)]
    assert offset.decisions(log_of(bits), 2, 1.8) == bits


def test_decisions_missing_sample_fails():
    with pytest.raises(OffsetError):
        offset.decisions(log_of([SETTLED]), 2, 1.8)


def test_decisions_garbled_value_fails():
    with pytest.raises(OffsetError):
        offset.decisions(log_of([SETTLED]).replace("1.800000e+00", "nan", 1), 1, 1.8)


def test_decisions_wrong_history_fails():
    with pytest.raises(OffsetError):
        offset.decisions(log_of([dict(SETTLED, before_low=1)]), 1, 1.8)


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


def test_deck_carries_each_test_input():
    text = offset.deck_text("h.spice", "n.spice", 1.8, 0, [(1.5, -2.0), (0.25, 3.0)])
    assert "xdut1 vdd 0 inp1 inn1" in text
    assert "121n 0.0015 " in text and "431n -0.002)" in text
    assert text.count("meas tran d") == 8
