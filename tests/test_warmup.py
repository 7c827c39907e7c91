import numpy as np
import pytest

from dsm.post import BITS, FIRST_BIT

INPUTS = [-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75]
RAIL = 2.0  # differential swing of either integrator at 1.98 V, in units of full scale


def worst_error_pp(u, firsts, rail=RAIL, points=81):
    """Worst density error of an ideal loop over BITS bits, over a grid of starting states."""
    grid = np.linspace(-rail, rail, points)
    x1, x2 = (state.ravel() for state in np.meshgrid(grid, grid))
    cycles = max(firsts) + BITS
    ones = np.zeros((cycles + 1, x1.size))
    for n in range(cycles):
        v = np.where(x2 >= 0, 1.0, -1.0)
        ones[n + 1] = ones[n] + (v > 0)
        x1, x2 = x1 + 0.25 * (u - v), x2 + 0.5 * x1 - 0.25 * v
    expected = 100 * (1 + u) / 2
    return {first: np.max(np.abs(100 * (ones[first + BITS] - ones[first]) / BITS - expected))
            for first in firsts}


@pytest.mark.parametrize("u", INPUTS)
def test_warm_up_counts_as_well_as_128_cycles(u):
    worst = worst_error_pp(u, [FIRST_BIT, 128])
    assert worst[FIRST_BIT] <= worst[128] + 1e-9


def test_railed_start_needs_a_warm_up():
    # counted from the first bit, a railed start reads 73.44 % at +0.5 on the 1.6 V grid
    assert worst_error_pp(0.5, [0], rail=1.6, points=65)[0] == pytest.approx(1.5625)
