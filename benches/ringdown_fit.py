#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ringdown_fit.py  fp and Q errors from the bandpass ring-downs
# ---------------------------------------------------------------------------
#
# Input files, in $SIGNOFF_DIR or else the current folder:
#   ringdown.txt      wrdata after the positive input step: time (s), v(bp) (V);
#                     later columns are ignored, a first line of names is allowed
#   ringdown_neg.txt  the same after the negative step
#   run.log           the deck's echoes "fs_hz = 1e6", "sample_offset_ns = <ns>"
#                     and "release_us = <us>"; the step is applied at the release;
#                     optional "negative_step_us = <us>" when both steps share
#                     one record, the second undoing the first
# v(bp) is sampled at the step + offset + k/fs for k = 0, 1, ... to the record
# end or the next step, and a damped sine is fitted from the third sample on.
# Printed besides the errors are the fit's rms residual as a percent of the
# first peak, and the difference of the two polarities in fp, in percent.

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from guelder_tone.charge_model import IDEAL_FP_OVER_FS, IDEAL_Q   # noqa: E402
from guelder_tone.fits import FitError, fit_damped_sine, sample_record, worse   # noqa: E402
from guelder_tone.records import RecordError, read_columns, read_echoes, require, run_folder   # noqa: E402

MINIMUM_SAMPLES = 60
SKIPPED_SAMPLES = 2
PEAK_SAMPLES    = 10


def ringdown_errors(record, fs_hz, start_s, stop_s=None):
    time, bp = read_columns(record)
    if stop_s is not None:
        keep = time <= stop_s
        time, bp = time[keep], bp[keep]
    try:
        samples = sample_record(time, bp, start_s, 1.0 / fs_hz)
        fit = fit_damped_sine(samples, minimum=MINIMUM_SAMPLES, skip=SKIPPED_SAMPLES)
    except FitError as error:
        raise RecordError(f"{record}: {error}") from None
    first_peak = max(abs(value - fit["offset"]) for value in samples[SKIPPED_SAMPLES:SKIPPED_SAMPLES + PEAK_SAMPLES])
    return (100.0 * (fit["fp_over_fs"] / IDEAL_FP_OVER_FS - 1.0),
            100.0 * (fit["q"] / IDEAL_Q - 1.0),
            100.0 * fit["rms"] / first_peak)


def main():
    folder = run_folder()
    log = os.path.join(folder, "run.log")
    echoes = read_echoes(log)
    fs_hz = require(echoes, "fs_hz", log, positive=True)
    offset_ns = require(echoes, "sample_offset_ns", log)
    release_us = require(echoes, "release_us", log)
    negative_us = echoes.get("negative_step_us", release_us)
    if negative_us < release_us:
        raise RecordError(f"{log} gives negative_step_us before release_us")
    start_s = release_us * 1e-6 + offset_ns * 1e-9
    negative_s = negative_us * 1e-6 + offset_ns * 1e-9
    stop_s = negative_us * 1e-6 if negative_us > release_us else None

    fp_pos, q_pos, residual_pos = ringdown_errors(os.path.join(folder, "ringdown.txt"), fs_hz, start_s, stop_s)
    fp_neg, q_neg, residual_neg = ringdown_errors(os.path.join(folder, "ringdown_neg.txt"), fs_hz, negative_s)
    polarity = 100.0 * ((1.0 + fp_pos / 100.0) / (1.0 + fp_neg / 100.0) - 1.0)

    print(f"fp_err_pct_pos = {fp_pos:.6g}")
    print(f"q_err_pct_pos = {q_pos:.6g}")
    print(f"fp_err_pct_neg = {fp_neg:.6g}")
    print(f"q_err_pct_neg = {q_neg:.6g}")
    print(f"fp_err_pct = {worse(fp_pos, fp_neg):.6g}")
    print(f"q_err_pct = {worse(q_pos, q_neg):.6g}")
    print(f"residual_pct_pos = {residual_pos:.6g}")
    print(f"residual_pct_neg = {residual_neg:.6g}")
    print(f"residual_pct = {max(residual_pos, residual_neg):.6g}")
    print(f"fp_polarity_pct = {polarity:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"ringdown_fit: {error}", file=sys.stderr)
        sys.exit(1)
