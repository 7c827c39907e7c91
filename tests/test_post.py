import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def run_post(folder, *args, **params):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8",
               SIGNOFF_VREFP="1.4", SIGNOFF_VREFN="0.4")
    env.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in params.items()})
    result = subprocess.run([sys.executable, "-m", "dsm.post", *args], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def folder_with(tmp_path, **files):
    for name, source in files.items():
        shutil.copy(CASES / source, tmp_path / name)
    return tmp_path


# MODULATOR RUNS

def test_mod_case(tmp_path):
    code, figures, _ = run_post(folder_with(tmp_path, **{"mod.txt": "post_mod.txt"}), "mod")
    assert code == 0
    assert figures["density_pct"] == pytest.approx(75.0)
    assert figures["cm_error_mv"] == pytest.approx(25.0, abs=1e-6)
    assert figures["cm_peak_mv"] == pytest.approx(35.0, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(0.55, rel=1e-6)


def test_mod_fails_without_a_column(tmp_path):
    lines = (CASES / "post_mod.txt").read_text().splitlines()
    cut = [" ".join(line.split()[:-1]) for line in lines]
    (tmp_path / "mod.txt").write_text("\n".join(cut) + "\n")
    code, figures, error = run_post(tmp_path, "mod")
    assert code != 0 and not figures
    assert "ivrefn" in error


def test_mod_fails_without_file_or_environment(tmp_path):
    assert run_post(tmp_path, "mod")[0] != 0
    folder_with(tmp_path, **{"mod.txt": "post_mod.txt"})
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "dsm.post", "mod"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_mod_and_dc_fail_on_a_record_longer_than_the_count(tmp_path):
    lines = (CASES / "post_mod.txt").read_text().splitlines()
    period = 156.25e-9
    extra = []
    for line in lines[-4:]:
        values = line.split()
        values[0] = f"{float(values[0]) + period:.8e}"
        extra.append(" ".join(values))
    (tmp_path / "mod.txt").write_text("\n".join(lines + extra) + "\n")
    code, figures, error = run_post(tmp_path, "mod")
    assert code != 0 and not figures
    assert "exactly" in error
    assert run_post(tmp_path, "dc", u=0.5)[0] != 0


# DC TRANSFER

def test_dc_case(tmp_path):
    folder = folder_with(tmp_path, **{"mod.txt": "post_mod.txt", "run.log": "post_dc_run.log"})
    code, figures, _ = run_post(folder, "dc", u=0.49)
    assert code == 0
    assert figures["density_pct"] == pytest.approx(75.0)
    assert figures["density_error_pp"] == pytest.approx(0.5)
    assert figures["wall_s"] == pytest.approx(743.906)
    assert figures["time_points"] == 56812
    code, figures, _ = run_post(folder, "dc", u=-0.5)
    assert figures["density_error_pp"] == pytest.approx(50.0)


def test_dc_fails_on_garbled_file(tmp_path):
    lines = (CASES / "post_mod.txt").read_text().splitlines()
    lines[900] = lines[900].replace("e-", "e-x", 1)
    (tmp_path / "mod.txt").write_text("\n".join(lines) + "\n")
    folder_with(tmp_path, **{"run.log": "post_dc_run.log"})
    code, figures, _ = run_post(tmp_path, "dc", u=0.5)
    assert code != 0 and not figures
    folder_with(tmp_path, **{"mod.txt": "post_mod.txt"})
    assert run_post(tmp_path, "dc")[0] != 0


@pytest.mark.parametrize("change", [
    ("Total elapsed time (seconds) = 743.906 \n", ""),
    ("Total elapsed time (seconds) = 743.906", "Total elapsed time (seconds) = 7x3.906"),
    ("Total elapsed time (seconds) = 743.906", "Total elapsed time (seconds) = 0"),
    ("Transient timepoints = 56812\n", ""),
    ("Transient timepoints = 56812", "Transient timepoints = 56812.5"),
    ("Transient timepoints = 56812\n", "Transient timepoints = 56812\nTransient timepoints = 3\n"),
])
def test_dc_fails_without_a_clean_run_cost(tmp_path, change):
    old, new = change
    text = (CASES / "post_dc_run.log").read_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new))
    folder = folder_with(tmp_path, **{"mod.txt": "post_mod.txt"})
    code, figures, error = run_post(folder, "dc", u=0.5)
    assert code != 0 and not figures
    assert "run.log" in error


def test_dc_fails_without_a_log(tmp_path):
    code, figures, error = run_post(folder_with(tmp_path, **{"mod.txt": "post_mod.txt"}), "dc", u=0.5)
    assert code != 0 and not figures
    assert "run.log" in error


# INTEGRATOR STEP

def test_settle_case_in_both_orders(tmp_path):
    folder = folder_with(tmp_path, **{"settle_pos.txt": "post_settle_pos.txt",
                                      "settle_neg.txt": "post_settle_neg.txt"})
    code, figures, _ = run_post(folder, "settle")
    assert code == 0
    assert figures["settle_pos_ns"] == pytest.approx(6 * math.log(1000), abs=0.05)
    assert figures["settle_neg_ns"] == pytest.approx(7 * math.log(1000), abs=0.05)
    assert figures["settle_ns"] == figures["settle_neg_ns"]
    # delayed phase 2 crosses vdd/2 at 20.5 ns, phase 2 at 61.5 ns
    assert figures["window_ns"] == pytest.approx(41.0, abs=0.05)

    folder_with(tmp_path, **{"settle_pos.txt": "post_settle_neg.txt",
                             "settle_neg.txt": "post_settle_pos.txt"})
    code, figures, _ = run_post(folder, "settle")
    assert figures["settle_ns"] == figures["settle_pos_ns"]
    assert figures["settle_ns"] == pytest.approx(7 * math.log(1000), abs=0.05)


def test_settle_fails_on_truncated_file(tmp_path):
    folder_with(tmp_path, **{"settle_pos.txt": "post_settle_pos.txt"})
    lines = (CASES / "post_settle_neg.txt").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:3])
    (tmp_path / "settle_neg.txt").write_text("\n".join(lines) + "\n")
    code, figures, _ = run_post(tmp_path, "settle")
    assert code != 0 and not figures


def rewrite_phases(tmp_path, name, source, keep):
    """Copy a settle record, forcing ph2 and ph2d low wherever keep(time) is false."""
    lines = (CASES / source).read_text().splitlines()
    names = lines[0].split()
    columns = [names.index("ph2"), names.index("ph2d")]
    out = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        if not keep(float(values[0])):
            for at in columns:
                values[at] = f"{0.0:.8e}"
        out.append(" ".join(values))
    (tmp_path / name).write_text("\n".join(out) + "\n")


def test_settle_fails_without_a_held_phase(tmp_path):
    folder_with(tmp_path, **{"settle_pos.txt": "post_settle_pos.txt"})
    # the second phase 2 ends after 40 ns like the first, so no phase is held open
    rewrite_phases(tmp_path, "settle_neg.txt", "post_settle_neg.txt", lambda time: time < 190e-9)
    code, figures, error = run_post(tmp_path, "settle")
    assert code != 0 and not figures
    assert "not held open" in error


def test_settle_fails_when_the_held_phase_is_cut_short(tmp_path):
    lines = (CASES / "post_settle_pos.txt").read_text().splitlines()
    cut = [line for line in lines[1:] if float(line.split()[0]) < 400e-9]
    (tmp_path / "settle_pos.txt").write_text("\n".join([lines[0], *cut]) + "\n")
    folder_with(tmp_path, **{"settle_neg.txt": "post_settle_neg.txt"})
    code, figures, _ = run_post(tmp_path, "settle")
    assert code != 0 and not figures


def test_settle_window_is_the_shorter_of_the_two_runs(tmp_path):
    lines = (CASES / "post_settle_neg.txt").read_text().splitlines()
    names = lines[0].split()
    at = names.index("ph2")
    shifted = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        time = float(values[0])
        # phase 2 of the first cycle ends 5 ns earlier in this copy
        if 55e-9 <= time <= 62e-9:
            values[at] = f"{max(0.0, min(1.8, 1.8 * (56e-9 + 1e-9 - time) / 1e-9)):.8e}"
        shifted.append(" ".join(values))
    for first, second in (("post_settle_pos.txt", "shifted"), ("shifted", "post_settle_pos.txt")):
        for name, source in (("settle_pos.txt", first), ("settle_neg.txt", second)):
            if source == "shifted":
                (tmp_path / name).write_text("\n".join(shifted) + "\n")
            else:
                shutil.copy(CASES / source, tmp_path / name)
        code, figures, _ = run_post(tmp_path, "settle")
        assert code == 0
        assert figures["window_ns"] == pytest.approx(36.0, abs=0.1)


def test_settle_fails_without_a_whole_phase_before_the_step(tmp_path):
    folder_with(tmp_path, **{"settle_pos.txt": "post_settle_pos.txt"})
    rewrite_phases(tmp_path, "settle_neg.txt", "post_settle_neg.txt", lambda time: time > 100e-9)
    code, figures, error = run_post(tmp_path, "settle")
    assert code != 0 and not figures
    assert "need the step and one before it" in error


# COMPARATOR OFFSET

def offset_lines(source):
    return (CASES / source).read_text().splitlines()


def run_offset(tmp_path, lines):
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    return run_post(tmp_path, "offset")


def test_offset_case_above_zero(tmp_path):
    code, figures, _ = run_offset(tmp_path, offset_lines("post_offset_pos.log"))
    assert code == 0
    # flip points of 2.34 mV after a 1 and 2.66 mV after a 0
    assert figures["offset_mv"] == pytest.approx(2.50, abs=0.05)
    assert figures["offset_after_one_mv"] == pytest.approx(2.34, abs=0.05)
    assert figures["offset_after_zero_mv"] == pytest.approx(2.66, abs=0.05)
    assert figures["hysteresis_mv"] == pytest.approx(0.32, abs=0.1)
    assert figures["resolution_mv"] == pytest.approx(100 / 2 ** 10, abs=1e-5)


def test_offset_case_below_zero(tmp_path):
    code, figures, _ = run_offset(tmp_path, offset_lines("post_offset_neg.log"))
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(-7.30, abs=0.05)
    assert figures["hysteresis_mv"] == pytest.approx(0.22, abs=0.1)


def edit_trial(lines, trial, field, value):
    out = []
    for line in lines:
        fields = line.split()
        if line.startswith("offset_trial") and fields[1] == str(trial):
            fields[field] = value
            line = " ".join(fields)
        out.append(line)
    return out


def test_offset_fails_on_garbled_or_missing_trials(tmp_path):
    lines = offset_lines("post_offset_pos.log")
    assert run_offset(tmp_path, edit_trial(lines, 4, 4, "l"))[0] != 0
    assert run_offset(tmp_path, edit_trial(lines, 4, 4, "0.5"))[0] != 0
    assert run_offset(tmp_path, [line for line in lines if not line.startswith("offset_trial 9")])[0] != 0
    assert run_offset(tmp_path, [line[:-2] if line.startswith("offset_trial 3") else line
                                 for line in lines])[0] != 0
    assert run_offset(tmp_path, [line for line in lines if not line.startswith("offset_trial")])[0] != 0
    (tmp_path / "run.log").unlink()
    code, figures, error = run_post(tmp_path, "offset")
    assert code != 0 and not figures and "no such file" in error


def test_offset_fails_on_contradicting_decisions(tmp_path):
    # 3.125 mV decided 0 although 2.34375 mV decided 1
    code, figures, error = run_offset(tmp_path, edit_trial(offset_lines("post_offset_pos.log"), 4, 4, "0"))
    assert code != 0 and not figures
    assert "decided 0 but" in error


def test_offset_fails_without_a_known_decision_before_the_test(tmp_path):
    code, figures, error = run_offset(tmp_path, edit_trial(offset_lines("post_offset_pos.log"), 6, 2, "0"))
    assert code != 0 and not figures
    assert "not 1 and 0" in error


def test_offset_fails_outside_the_bracket(tmp_path):
    lines = offset_lines("post_offset_pos.log")
    for trial in range(10):
        lines = edit_trial(lines, trial, 4, "1")
    code, figures, error = run_offset(tmp_path, lines)
    assert code != 0 and not figures
    assert "outside the bracket" in error
