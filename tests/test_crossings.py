import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import crossings

SWEPT_LOG = """\
trim tt_nominal temp=-20.0 vdd=1.62: code=11, deck_code=11, gain_db=57.96, ugbw_mhz=85.59, pm_deg=56.1, meets=1
trim tt_nominal temp=85.0 vdd=1.98: code=11, deck_code=11, gain_db=58.9, ugbw_mhz=89.3, pm_deg=54.9, meets=0
trim ss_nominal temp=85.0 vdd=1.98: code=11, gain_db=51.0
trim tt_nominal temp=-20.0 vdd=1.98: code=11, deck_code=11, gain_db=5x.1, pm_deg=58.0
Not a sign-off.
"""


def test_swept_lines_are_read_by_condition():
    figures = crossings.swept_figures(SWEPT_LOG, "trim", "tt_nominal")
    assert set(figures) == {"temp=-20.0 vdd=1.62", "temp=85.0 vdd=1.98", "temp=-20.0 vdd=1.98"}
    assert figures["temp=-20.0 vdd=1.62"]["pm_deg"] == 56.1
    assert figures["temp=85.0 vdd=1.98"]["ugbw_mhz"] == 89.3


def test_garbled_swept_figure_fails_its_row():
    figures = crossings.swept_figures(SWEPT_LOG, "trim", "tt_nominal")["temp=-20.0 vdd=1.98"]
    assert math.isnan(figures["gain_db"])
    failed = [name for _, _, name, _, met, gating in crossings.checks("trim", figures, crossings.spec_rows())
              if gating and not met]
    assert "gain_db" in failed and "ugbw_mhz" in failed


def test_margin_under_the_row_is_a_miss_and_over_it_is_not():
    rows = crossings.spec_rows()
    figures = crossings.swept_figures(SWEPT_LOG, "trim", "tt_nominal")
    low = [name for _, _, name, _, met, gating in crossings.checks("trim", figures["temp=85.0 vdd=1.98"], rows)
           if gating and not met]
    high = [name for _, _, name, _, met, gating in crossings.checks("trim", figures["temp=-20.0 vdd=1.62"], rows)
            if gating and not met]
    assert "pm_deg" in low and "pm_deg" not in high
