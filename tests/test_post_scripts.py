# ---------------------------------------------------------------------------
# test_post_scripts.py  fit scripts on the synthetic run folders
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT  = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")


def run(script, case):
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# ---------------------------------------------------------------- ring-down

def test_ringdown_figures_of_each_step():
    result, figures = run("ringdown_fit.py", "ringdown_a")
    assert result.returncode == 0, result.stderr
    assert figures["fp_err_pct_pos"] == pytest.approx(0.5, abs=1e-4)
    assert figures["q_err_pct_pos"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["fp_err_pct_neg"] == pytest.approx(-0.3, abs=1e-4)
    assert figures["q_err_pct_neg"] == pytest.approx(4.0, abs=1e-3)


def test_ringdown_shared_record_is_split_at_the_second_step():
    result, figures = run("ringdown_fit.py", "ringdown_shared")
    assert result.returncode == 0, result.stderr
    assert figures["fp_err_pct_pos"] == pytest.approx(0.5, abs=0.01)
    assert figures["q_err_pct_pos"] == pytest.approx(-3.0, abs=0.1)
    assert figures["fp_err_pct_neg"] == pytest.approx(-0.3, abs=0.01)
    assert figures["q_err_pct_neg"] == pytest.approx(4.0, abs=0.1)


@pytest.mark.parametrize("case", ["ringdown_a", "ringdown_b"])
def test_ringdown_worst_is_taken_in_either_order(case):
    result, figures = run("ringdown_fit.py", case)
    assert result.returncode == 0, result.stderr
    assert figures["fp_err_pct"] == pytest.approx(0.5, abs=1e-4)
    assert figures["q_err_pct"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("ringdown_missing_neg", "ringdown_neg.txt is missing"),
    ("ringdown_no_offset",   "no line 'sample_offset_ns"),
    ("ringdown_short",       "at least 60"),
    ("ringdown_garbled",     "not numeric"),
    ("ringdown_wrong_phase", "no damped oscillation"),
])
def test_ringdown_bad_folder_fails(case, message):
    result, figures = run("ringdown_fit.py", case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "fp_err_pct" not in figures


def test_ringdown_empty_folder_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ringdown_fit.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "run.log is missing" in result.stderr


# ---------------------------------------------------------------- tone

def test_tone_peak_gain_error():
    # the record starts from rest, so the fit must take the ring at the pole
    result, figures = run("tone_fit.py", "tone_a")
    assert result.returncode == 0, result.stderr
    assert figures["hp_err_pct"] == pytest.approx(-2.0, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("tone_no_input",    "no line 'tone_input_mv"),
    ("tone_wrong_input", "above the 2/pi"),
    ("tone_wrong_phase", "does not fit a tone"),
    ("tone_missing",     "tone.txt is missing"),
    ("tone_short",       "at least 90"),
    ("tone_garbled",     "not numeric"),
])
def test_tone_bad_folder_fails(case, message):
    result, figures = run("tone_fit.py", case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "hp_err_pct" not in figures
