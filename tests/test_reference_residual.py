# ---------------------------------------------------------------------------
# test_reference_residual.py  reference residual script on synthetic records
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT   = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "benches", "reference_residual.py")

VDD         = 1.2
STEP_S      = 2e-9
CYCLES      = 40
RELEASE_US  = 2
NEGATIVE_US = 20
SETTLE_S    = 100e-9

# p1 and p2 rise and fall within each 1 us cycle
P1 = (10e-9, 490e-9)
P2 = (510e-9, 990e-9)
EDGE_S = 4e-9

KNOWN = {
    ("out", "p1"): {"bp": -0.05},
    ("out", "p2"): {"v1": 0.2},
    ("in",  "p1"): {"input": -0.1, "v1": 0.02},
    ("in",  "p2"): {"bp": 0.03},
}


# ---------------------------------------------------------------- synthetic record

def clock(time, rise, fall):
    phase = np.mod(time, 1e-6)
    points = [0.0, rise - EDGE_S / 2, rise + EDGE_S / 2, fall - EDGE_S / 2, fall + EDGE_S / 2, 1e-6]
    return np.interp(phase, points, [0.0, 0.0, VDD, VDD, 0.0, 0.0])


def signals(time):
    """Held integrator outputs and the input step, as the ring-down gives them."""
    cycle = np.floor(time / 1e-6)
    half = np.floor(time / 1e-6 - 0.5)
    decay = 0.97
    angle = 2 * math.pi * 0.2
    since = np.maximum(cycle - RELEASE_US, 0)
    since_half = np.maximum(half - RELEASE_US, 0)
    v1 = 0.83 + 0.03 * decay ** since * np.cos(angle * since)
    bp = 0.81 + 0.025 * decay ** since_half * np.sin(angle * since_half + 0.3)
    step = np.where((time >= RELEASE_US * 1e-6) & (time < NEGATIVE_US * 1e-6), 0.12, 0.0)
    return {"v1": v1, "bp": bp, "input": step}


def reference(time, quiescent, percent_of):
    """A reference kicked at each rise of p1 and p2 that decays so that,
    at the fall, percent_of[edge][signal] % of each signal is left."""
    level = np.full(time.shape, quiescent)
    values = signals(time)
    for edge, (rise, fall) in (("p1", P1), ("p2", P2)):
        fractions = percent_of.get(edge, {})
        for start in np.arange(CYCLES) * 1e-6:
            window = (time >= start + rise) & (time < start + rise + 500e-9)
            instant = min(np.searchsorted(time, start + fall), time.size - 1)
            left = sum(0.01 * fraction * values[name][instant] for name, fraction in fractions.items())
            level[window] += left * np.exp(-(time[window] - start - fall) / SETTLE_S)
    return level


def write_case(folder, known=KNOWN, cycles=CYCLES, drop=None, garble=None, release=True, flat=None):
    time = np.arange(0.0, cycles * 1e-6, STEP_S)
    values = signals(time)
    if flat:
        values[flat][:] = values[flat][0]
    columns = {
        "time":           time,
        "clock_p2":       clock(time, *P2),
        "reference_in":   reference(time, 0.31, {edge: known[("in", edge)] for edge in ("p1", "p2")}),
        "integrator_two": values["bp"],
        "spare":          np.zeros(time.shape),
        "reference_out":  reference(time, 0.82, {edge: known[("out", edge)] for edge in ("p1", "p2")}),
        "input":          values["input"],
        "integrator_one": values["v1"],
        "clock_p1":       clock(time, *P1),
    }
    if drop:
        del columns[drop]
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    if garble:
        lines[garble] = lines[garble].replace("e", "x", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "references.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(("release_us = %g\n" % RELEASE_US) if release else "fs_hz = 1e6\n")
    return folder


def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result, figures


# ---------------------------------------------------------------- known answers

def test_each_reference_and_edge_gives_its_known_residual(tmp_path):
    result, figures = run(write_case(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["vref_out_residual_pct_p1"] == pytest.approx(-0.05, abs=2e-4)
    assert figures["vref_out_residual_pct_p2"] == pytest.approx(0.2, abs=2e-4)
    assert figures["vref_in_residual_pct_p1"] == pytest.approx(-0.1, abs=2e-4)
    assert figures["vref_in_residual_pct_p2"] == pytest.approx(0.03, abs=2e-4)
    assert figures["vref_out_residual_pct"] == pytest.approx(0.2, abs=2e-4)
    assert figures["vref_in_residual_pct"] == pytest.approx(-0.1, abs=2e-4)
    assert figures["reference_residual_pct"] == pytest.approx(0.2, abs=2e-4)


def test_detail_names_every_coefficient(tmp_path):
    result, _ = run(write_case(tmp_path), "--detail")
    assert result.returncode == 0, result.stderr
    line = [text for text in result.stdout.splitlines() if text.startswith("# vref_in at the falls of p1")][0]
    assert "input -0.1 %" in line
    assert "v1 +0.02 %" in line


def test_worst_is_taken_in_either_order(tmp_path):
    swapped = {
        ("out", "p1"): {"v1": 0.15},
        ("out", "p2"): {"bp": -0.04},
        ("in",  "p1"): {"input": 0.05},
        ("in",  "p2"): {"v1": -0.3},
    }
    result, figures = run(write_case(tmp_path, known=swapped))
    assert result.returncode == 0, result.stderr
    assert figures["vref_out_residual_pct"] == pytest.approx(0.15, abs=2e-4)
    assert figures["vref_in_residual_pct"] == pytest.approx(-0.3, abs=2e-4)
    assert figures["reference_residual_pct"] == pytest.approx(-0.3, abs=2e-4)


# ---------------------------------------------------------------- bad records

@pytest.mark.parametrize("options, message", [
    ({"drop": "reference_in"},    "no column reference_in"),
    ({"garble": 5000},            "not numeric"),
    ({"release": False},          "no line 'release_us"),
    ({"cycles": 12},              "at least 20"),
    ({"flat": "bp"},              "under the 2 mV floor"),
])
def test_bad_record_fails(tmp_path, options, message):
    result, figures = run(write_case(tmp_path, **options))
    assert result.returncode != 0
    assert message in result.stderr
    assert "reference_residual_pct" not in figures


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("release_us = 2\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "references.txt is missing" in result.stderr
    assert not figures


def test_value_that_is_not_a_number_fails(tmp_path):
    folder = write_case(tmp_path)
    lines = (folder / "references.txt").read_text().splitlines()
    fields = lines[7000].split()
    fields[5] = "nan"
    lines[7000] = " ".join(fields)
    (folder / "references.txt").write_text("\n".join(lines) + "\n")
    result, _ = run(folder)
    assert result.returncode != 0
    assert "not a number" in result.stderr
