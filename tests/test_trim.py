import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dsm import trim
from dsm.measure import MeasureError
from dsm.trim import Figures, pick_code

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def margin(pm):
    return Figures(gain_db=55, gain_band_db=54, ugbw_mhz=100, pm_deg=pm, out_diff_mv=0)


# SEARCH

def test_pick_largest_qualifying_code_in_both_orders():
    table = {15: margin(50), 14: margin(57), 13: margin(60), 12: margin(65), 3: margin(80)}
    assert pick_code(table) == (13, True)
    assert pick_code(dict(reversed(list(table.items())))) == (13, True)


def test_pick_skips_broken_top_codes():
    table = {15: None, 14: None, 13: margin(59), 12: margin(70)}
    assert pick_code(table) == (13, True)
    assert pick_code({12: margin(70), 13: margin(59), 14: None, 15: None}) == (13, True)


def test_pick_guard_band_edge():
    assert pick_code({9: margin(57.9), 8: margin(58.0)}) == (8, True)
    assert pick_code({8: margin(58.0), 9: margin(57.9)}) == (8, True)
    assert pick_code({9: margin(57.9)}) == (9, False)


def test_pick_best_margin_when_none_qualifies():
    table = {15: margin(40), 14: None, 10: margin(52), 2: margin(47)}
    assert pick_code(table) == (10, False)
    assert pick_code(dict(reversed(list(table.items())))) == (10, False)
    assert pick_code({15: None, 14: None}) == (None, False)


# PARSING

def test_good_run_gives_figures():
    log = (CASES / "trim_log_ok.txt").read_text()
    trim.check_log(log)
    figures, reason = trim.evaluate(trim.parse_echo(log), CASES / "trim_ac.txt", 1.8)
    assert reason is None
    unity = math.sqrt(max(np.roots([1 / (100e3 * 150e6) ** 2, 1 / 100e3 ** 2 + 1 / 150e6 ** 2,
                                    1 - 1000 ** 2]).real))
    pm = 180 - math.degrees(math.atan(unity / 100e3) + math.atan(unity / 150e6))
    assert figures.gain_db == pytest.approx(60, abs=1e-3)
    assert figures.gain_band_db == pytest.approx(60 - 10 * math.log10(1 + 0.25 ** 2), abs=0.01)
    assert figures.ugbw_mhz == pytest.approx(unity / 1e6, rel=0.01)
    assert figures.pm_deg == pytest.approx(pm, rel=0.01)
    assert figures.out_diff_mv == pytest.approx(4.2)


def test_missing_cm_solution_is_a_broken_code():
    log = (CASES / "trim_log_nocm.txt").read_text()
    trim.check_log(log)
    figures, reason = trim.evaluate(trim.parse_echo(log), CASES / "absent.txt", 1.8)
    assert figures is None and "common mode" in reason


@pytest.mark.parametrize("node, value, words", [
    ("outp", 1.70, "rail"),
    ("outn", 0.10, "rail"),
    ("dp", 1.68, "mirror"),
    ("dn", 1.70, "mirror"),
    ("dp", 1.226, "k at or above 1"),
    ("dn", 1.30, "k at or above 1"),
])
def test_broken_operating_points(node, value, words):
    values = trim.parse_echo((CASES / "trim_log_ok.txt").read_text())
    values[node] = value
    figures, reason = trim.evaluate(values, CASES / "trim_ac.txt", 1.8)
    assert figures is None and words in reason


def test_operating_point_limits_hold_inside():
    values = trim.parse_echo((CASES / "trim_log_ok.txt").read_text())
    values.update(outp=1.64, outn=0.16, dp=1.224, dn=1.02)
    assert trim.op_problem(values, 1.8) is None


def test_one_diode_off_is_caught_on_either_side():
    values = trim.parse_echo((CASES / "trim_log_ok.txt").read_text())
    first = dict(values, dp=values["rt"] + 0.15, dn=values["rt"])
    second = dict(values, dp=values["rt"], dn=values["rt"] + 0.15)
    assert "dp" in trim.op_problem(first, 1.8)
    assert "dn" in trim.op_problem(second, 1.8)
    assert trim.op_problem(dict(values, rt=values["dp"] - 0.05), 1.8) is None


def test_no_unity_crossing_is_a_broken_code(tmp_path):
    lines = (CASES / "trim_ac.txt").read_text().splitlines()
    scaled = [lines[0]] + [" ".join(f"{float(x) / (1e4 if i else 1):.8e}" for i, x in
                                    enumerate(line.split())) for line in lines[1:]]
    (tmp_path / "ac.txt").write_text("\n".join(scaled) + "\n")
    values = trim.parse_echo((CASES / "trim_log_ok.txt").read_text())
    figures, reason = trim.evaluate(values, tmp_path / "ac.txt", 1.8)
    assert figures is None and "cross" in reason


def test_ngspice_errors_fail():
    with pytest.raises(MeasureError):
        trim.check_log((CASES / "trim_log_noconv.txt").read_text())
    with pytest.raises(MeasureError):
        trim.check_log("Error: measure  vgain  when(WHEN) : out of interval\n")


def test_truncated_or_garbled_output_fails(tmp_path):
    log = (CASES / "trim_log_ok.txt").read_text()
    with pytest.raises(MeasureError):
        trim.evaluate(trim.parse_echo(log.replace("trim_done = 1", "")), CASES / "trim_ac.txt", 1.8)
    with pytest.raises(MeasureError):
        trim.evaluate(trim.parse_echo(log.replace("trim_dn = 1.13\n", "")), CASES / "trim_ac.txt", 1.8)
    with pytest.raises(MeasureError):
        trim.evaluate(trim.parse_echo(log.replace("trim_rt = 1.125\n", "")), CASES / "trim_ac.txt", 1.8)
    with pytest.raises(MeasureError):
        trim.parse_echo(log.replace("trim_outp = 0.9021", "trim_outp = 0.9.021"))
    with pytest.raises(MeasureError):
        trim.evaluate(trim.parse_echo(log), tmp_path / "absent.txt", 1.8)


# DECK CODE

def test_deck_code_is_read_once(tmp_path):
    assert trim.deck_code() in range(16)
    good = tmp_path / "code.sp"
    good.write_text("* nominal\n.param trim_code = 9\n.param trim_bit0 = 1\n")
    assert trim.deck_code(good) == 9
    for text in ["", ".param trim_code = 9\n.param trim_code = 10\n", ".param trim_code = 16\n",
                 ".param trim_code = x\n"]:
        good.write_text(text)
        with pytest.raises(MeasureError):
            trim.deck_code(good)
    with pytest.raises(MeasureError):
        trim.deck_code(tmp_path / "absent.sp")


# DECK

def test_deck_carries_code_and_condition():
    condition = trim.Condition("head.spice", "cells.spice", 1.62, -20, 1.4, 0.4)
    text = trim.deck_text(condition, 0b1010, "ac.txt")
    assert text.splitlines()[0] == "trim ac bench"
    for line in ["vt0 t0 0 0.0", "vt1 t1 0 1.62", "vt2 t2 0 0.0", "vt3 t3 0 1.62",
                 "vdd vdd 0 1.62", "option temp=-20", "vrp vrefp_s 0 1.4",
                 "wrdata ac.txt hre him", '.include "cells.spice"',
                 "rc1 cmc xota.ngp 1.5625e+06"]:
        assert line in text.splitlines()


def test_cli_fails_without_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "-m", "dsm.trim"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
