#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reference_residual.py  switched-charge residual on the references at sampling
# ---------------------------------------------------------------------------
#
# Input files, in $SIGNOFF_DIR or else the current folder:
#   references.txt  wrdata written with wr_singlescale and wr_vecnames: a first
#                   line of names, time (s), then the columns of COLUMNS (V) in
#                   any order; further columns are ignored
#   run.log         the deck's echo "release_us = <us>"
#
# The biquad samples on its bottom plates. A charge that passes the summing
# node is frozen when the summing-side switch opens, at the fall of p1 or p2,
# and the source-side switches open one RC delay later, on p1d and p2d. The
# fall of the early phase is therefore the sampling instant. The references
# are taken there, because between the two falls they still move by the
# feedthrough of p1db and p2db, which no longer reaches an integrator.
#
# At every fall from one clock period after the release, the levels of both
# references are fitted, separately for each phase, as
#     reference = quiescent + a v1 + b bp + c (vin - vin_ref)
# by least squares over the record. Each coefficient is the fraction of that
# signal which is left on the reference when it is sampled, and enters the
# capacitor ratio that samples it. The fit needs no quiescent level of any
# node, and the charge that the switches inject alike in every cycle goes into
# the quiescent term, since it is an offset and not a ratio error. A worst
# ratio over single cycles would divide by signals near their zero crossings.
#
# Printed, in percent and signed (positive when the reference follows the
# signal), the coefficient of largest size for each reference and phase, for
# each reference, and over both. --detail also prints every coefficient.

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from guelder_tone.records import RecordError, read_echoes, require, run_folder   # noqa: E402

RECORD = "references.txt"

COLUMNS = {
    "reference_out":  "v(vref_out)",
    "reference_in":   "v(vref_in)",
    "integrator_one": "v(xdut.v1)",
    "integrator_two": "v(bp)",
    "input":          "v(vin) - v(vin_ref)",
    "clock_p1":       "v(p1)",
    "clock_p2":       "v(p2)",
}

REFERENCES = [("vref_out", "reference_out"), ("vref_in", "reference_in")]
SIGNALS    = [("v1", "integrator_one"), ("bp", "integrator_two"), ("input", "input")]
EDGES      = [("p1", "clock_p1"), ("p2", "clock_p2")]

CLOCK_PERIOD_S    = 1e-6
MINIMUM_INSTANTS  = 20
SIGNAL_FLOOR_V    = 2e-3
CLOCK_SWING_V     = 0.5


# ---------------------------------------------------------------- record

def read_named_columns(path):
    """Columns of a wrdata file with a line of names, as a dict of arrays."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    names = lines[0]
    if names[0] != "time":
        raise RecordError(f"{path} has no first line of names starting with 'time'")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        wanted = ", ".join(f"{name} ({COLUMNS[name]})" for name in missing)
        raise RecordError(f"{path} has no column {wanted}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise RecordError(f"{path} line {number} holds {len(fields)} columns for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric: {' '.join(fields)[:60]!r}") from None
    if len(rows) < 2:
        raise RecordError(f"{path} holds {len(rows)} rows of data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not a number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise RecordError(f"{path} time column is not monotonic")
    return {name: table[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------- instants

def falling_instants(time, clock, start):
    """Times at which a clock falls through half its swing, from start on."""
    low, high = np.min(clock), np.max(clock)
    if high - low < CLOCK_SWING_V:
        raise RecordError(f"clock swings {high - low:.3g} V, under {CLOCK_SWING_V} V")
    threshold = 0.5 * (low + high)
    above = clock >= threshold
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[falls] - threshold) / (clock[falls] - clock[falls + 1])
    instants = time[falls] + fraction * (time[falls + 1] - time[falls])
    return instants[instants >= start]


# ---------------------------------------------------------------- fit

def residual_coefficients(columns, reference, instants, path, edge):
    """Coefficients of each signal in the level of a reference at the instants."""
    if instants.size < MINIMUM_INSTANTS:
        raise RecordError(f"{path} holds {instants.size} falls of {edge} after the release, "
                          f"at least {MINIMUM_INSTANTS} are needed")
    time = columns["time"]
    design = [np.ones(instants.size)]
    for label, column in SIGNALS:
        sampled = np.interp(instants, time, columns[column])
        swing = np.ptp(sampled)
        if swing < SIGNAL_FLOOR_V:
            raise RecordError(f"{path}: {label} swings {1e3 * swing:.3g} mV at the falls of {edge}, "
                              f"under the {1e3 * SIGNAL_FLOOR_V:g} mV floor")
        design.append(sampled)
    design = np.column_stack(design)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise RecordError(f"{path}: the signals at the falls of {edge} do not vary independently")
    level = np.interp(instants, time, columns[reference])
    solution, _, _, _ = np.linalg.lstsq(design, level, rcond=None)
    misfit = level - design @ solution
    return solution[1:], float(np.sqrt(np.mean(misfit ** 2)))


def worst(values):
    """The value of largest size, sign kept; the first of equals."""
    chosen = values[0]
    for value in values[1:]:
        if abs(value) > abs(chosen):
            chosen = value
    return chosen


# ---------------------------------------------------------------- main

def main(detail=False):
    folder = run_folder()
    log = os.path.join(folder, "run.log")
    release_s = 1e-6 * require(read_echoes(log), "release_us", log)
    path = os.path.join(folder, RECORD)
    columns = read_named_columns(path)

    figures = {}
    for reference, column in REFERENCES:
        for edge, clock in EDGES:
            instants = falling_instants(columns["time"], columns[clock], release_s + CLOCK_PERIOD_S)
            coefficients, misfit = residual_coefficients(columns, column, instants, path, edge)
            percent = [100.0 * value for value in coefficients]
            figures[f"{reference}_residual_pct_{edge}"] = worst(percent)
            if detail:
                terms = ", ".join(f"{label} {value:+.4g} %" for (label, _), value in zip(SIGNALS, percent))
                print(f"# {reference} at the falls of {edge}: {terms}, misfit {1e6 * misfit:.3g} uV rms")
        figures[f"{reference}_residual_pct"] = worst([figures[f"{reference}_residual_pct_{edge}"]
                                                      for edge, _ in EDGES])
    figures["reference_residual_pct"] = worst([figures[f"{reference}_residual_pct"]
                                               for reference, _ in REFERENCES])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments not in ([], ["--detail"]):
        sys.exit("usage: reference_residual.py [--detail]")
    try:
        main(detail=bool(arguments))
    except RecordError as error:
        print(f"reference_residual: {error}", file=sys.stderr)
        sys.exit(1)
