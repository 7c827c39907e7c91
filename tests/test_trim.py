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


# RUN KIND

NOMINAL = CASES / "trim_header_nominal.spice"
SAMPLE = CASES / "trim_header_sample.spice"
TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
      "SIGNOFF_TEMP": "27", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}
SS_COLD = {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62",
           "SIGNOFF_TEMP": "-20", "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high"}
CROSSING = {"SIGNOFF_CORNER": "ff_high_rc_hot", "SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "1.98",
            "SIGNOFF_TEMP": "85", "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high"}


def test_unsampled_and_sampled_runs_are_told_apart():
    assert trim.sampled_run({"SIGNOFF_SEED": ""}, NOMINAL) is False
    assert trim.sampled_run({"SIGNOFF_SEED": "1"}, SAMPLE) is True
    assert trim.sampled_run({"SIGNOFF_SEED": "17"}, SAMPLE) is True


@pytest.mark.parametrize("environ, header", [
    ({}, NOMINAL),
    ({}, SAMPLE),
    ({"SIGNOFF_SEED": "1"}, NOMINAL),
    ({"SIGNOFF_SEED": ""}, SAMPLE),
    ({"SIGNOFF_SEED": "x1"}, SAMPLE),
    ({"SIGNOFF_SEED": "-1"}, SAMPLE),
    ({"SIGNOFF_SEED": ""}, CASES / "absent.spice"),
])
def test_run_kind_that_cannot_be_told_fails(environ, header):
    with pytest.raises(MeasureError):
        trim.sampled_run(environ, header)


def test_garbled_mismatch_switch_fails(tmp_path):
    text = NOMINAL.read_text()
    for garbled in [text.replace(".param MC_MM_SWITCH=0\n", ""),
                    text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=2"),
                    text + ".param MC_MM_SWITCH=1\n"]:
        (tmp_path / "header.spice").write_text(garbled)
        with pytest.raises(MeasureError):
            trim.sampled_run({"SIGNOFF_SEED": ""}, tmp_path / "header.spice")


def test_locked_corners_and_crossings():
    assert trim.locked_corner(TT) is True
    assert trim.locked_corner(SS_COLD) is True
    assert trim.locked_corner(CROSSING) is False


@pytest.mark.parametrize("key, value", [
    ("SIGNOFF_VDD", "1.98"), ("SIGNOFF_TEMP", "85"), ("SIGNOFF_PROCESS", "ff"),
    ("SIGNOFF_RES", "low"), ("SIGNOFF_CAP", "low"), ("SIGNOFF_VDD", "")])
def test_locked_name_under_other_conditions_fails(key, value):
    with pytest.raises(MeasureError):
        trim.locked_corner(dict(SS_COLD, **{key: value}))


def test_corner_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(MeasureError):
        trim.locked_corner({})
    with pytest.raises(MeasureError):
        trim.locked_corner(TT, tmp_path / "absent.toml")
    (tmp_path / "limits.toml").write_text("kind = 'models'\n[[corner\n")
    with pytest.raises(MeasureError):
        trim.locked_corner(TT, tmp_path / "limits.toml")


# DECKS' CODE

def procedure(monkeypatch, tmp_path, corner, header, seed, picked, decks=11):
    """Run main with the search replaced by a table whose qualifying top code is PICKED."""
    environ = dict(corner, SIGNOFF_SEED=seed, SIGNOFF_HEADER=str(header),
                   SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VREFP="1.4",
                   SIGNOFF_VREFN="0.4", SIGNOFF_DIR=str(tmp_path))
    for key, value in environ.items():
        monkeypatch.setenv(key, value)
    table = {code: margin(50.0) for code in range(15, picked, -1)}
    table[picked] = margin(60.0)
    monkeypatch.setattr(trim, "search", lambda production, folder: table)
    monkeypatch.setattr(trim, "run_code", lambda *args: (margin(57.0), None))
    monkeypatch.setattr(trim, "deck_code", lambda: decks)
    return trim.main([])


@pytest.mark.parametrize("corner", [TT, SS_COLD])
@pytest.mark.parametrize("picked, decks", [(12, 11), (10, 11), (11, 12)])
def test_locked_corner_stops_on_another_code(monkeypatch, tmp_path, capsys, corner, picked, decks):
    assert procedure(monkeypatch, tmp_path, corner, NOMINAL, "", picked, decks) == 1
    out, err = capsys.readouterr()
    assert f"code {picked}" in err and f"code {decks}" in err
    assert f"code = {picked}" in out and f"deck_code = {decks}" in out
    assert "pm_deg" not in out


@pytest.mark.parametrize("corner", [TT, SS_COLD])
def test_locked_corner_goes_on_at_the_decks_code(monkeypatch, tmp_path, capsys, corner):
    assert procedure(monkeypatch, tmp_path, corner, NOMINAL, "", 11) == 0
    out, err = capsys.readouterr()
    assert "code = 11" in out and "deck_code = 11" in out and "meets = 1" in out and err == ""


@pytest.mark.parametrize("corner, header, seed", [
    (TT, SAMPLE, "3"), (SS_COLD, SAMPLE, "20"), (CROSSING, NOMINAL, ""), (CROSSING, SAMPLE, "1")])
@pytest.mark.parametrize("picked", [10, 12])
def test_samples_and_crossings_print_both_codes(monkeypatch, tmp_path, capsys, corner, header,
                                                seed, picked):
    assert procedure(monkeypatch, tmp_path, corner, header, seed, picked) == 0
    out, err = capsys.readouterr()
    assert f"code = {picked}" in out and "deck_code = 11" in out and "pm_deg" in out
    assert err == ""


@pytest.mark.parametrize("corner, header, seed", [
    (TT, NOMINAL, "1"), (TT, SAMPLE, ""), (dict(TT, SIGNOFF_VDD="1.62"), NOMINAL, "")])
def test_run_that_cannot_be_told_stops(monkeypatch, tmp_path, capsys, corner, header, seed):
    assert procedure(monkeypatch, tmp_path, corner, header, seed, 11) == 1
    assert "dsm.trim" in capsys.readouterr().err


# INCLUDED NETLISTS

def test_included_netlists_go_in_the_deck(tmp_path):
    (tmp_path / "bias.spice").write_text(".subckt dsm_bias\n.ends\n")
    paths = trim.included_netlists(["bias.spice"], root=tmp_path)
    assert paths == (str(tmp_path / "bias.spice"),)
    condition = trim.Condition("head.spice", "cells.spice", 1.8, 27, 1.4, 0.4, paths)
    lines = trim.deck_text(condition, 11, "ac.txt").splitlines()
    assert lines.index(f'.include "{paths[0]}"') == lines.index('.include "cells.spice"') + 1
    bare = trim.deck_text(trim.Condition("head.spice", "cells.spice", 1.8, 27, 1.4, 0.4), 11, "ac.txt")
    assert "bias.spice" not in bare and bare.count(".include") == 2


def test_missing_included_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        trim.included_netlists(["absent.spice"], root=tmp_path)


# SWITCH STATES

def test_worse_state_in_both_orders():
    first = Figures(gain_db=57.0, gain_band_db=56.0, ugbw_mhz=87.0, pm_deg=58.6, out_diff_mv=-0.2)
    second = Figures(gain_db=56.5, gain_band_db=56.2, ugbw_mhz=101.6, pm_deg=50.1, out_diff_mv=0.5)
    for a, b in ((first, second), (second, first)):
        both = trim.worse(a, b)
        assert (both.gain_db, both.gain_band_db, both.ugbw_mhz, both.pm_deg, both.out_diff_mv) == \
            (56.5, 56.0, 87.0, 50.1, 0.5)
        assert (both.pm_phase1_deg, both.pm_phase2_deg) == (a.pm_deg, b.pm_deg)


def test_phase_levels_swap_the_switches():
    assert trim.phase_levels(1, 1.8) == {"ph1": 1.8, "ph1b": 0.0, "ph2": 0.0, "ph2b": 1.8}
    assert trim.phase_levels(2, 1.62) == {"ph1": 0.0, "ph1b": 1.62, "ph2": 1.62, "ph2b": 0.0}
    with pytest.raises(MeasureError):
        trim.phase_levels(3, 1.8)


def test_deck_holds_the_asked_phase():
    condition = trim.Condition("h.spice", "n.spice", 1.62, -20.0, 1.4, 0.4)
    first = trim.deck_text(condition, 11, "a.txt")
    second = trim.deck_text(condition, 11, "a.txt", 2)
    assert "vph1 ph1 0 1.62\nvph1b ph1b 0 0.0\nvph2 ph2 0 0.0\nvph2b ph2b 0 1.62\n" in first
    assert "vph1 ph1 0 0.0\nvph1b ph1b 0 1.62\nvph2 ph2 0 1.62\nvph2b ph2b 0 0.0\n" in second
    assert "OTA HELD IN PHASE 2" in second


def test_code_takes_the_worse_state(monkeypatch, tmp_path):
    states = {1: Figures(57.0, 56.0, 87.0, 58.6, 0.0), 2: Figures(57.0, 56.0, 101.6, 50.1, 0.0)}
    monkeypatch.setattr(trim, "run_state", lambda c, code, f, label, phase: (states[phase], None))
    figures, reason = trim.run_code(None, 11, tmp_path, "trim")
    assert reason is None and figures.pm_deg == 50.1 and figures.ugbw_mhz == 87.0


def test_broken_second_state_breaks_the_code(monkeypatch, tmp_path):
    def run_state(condition, code, folder, label, phase):
        return (Figures(57.0, 56.0, 87.0, 58.6, 0.0), None) if phase == 1 else (None, "outp at rail")
    monkeypatch.setattr(trim, "run_state", run_state)
    figures, reason = trim.run_code(None, 11, tmp_path, "trim")
    assert figures is None and "phase 2" in reason
