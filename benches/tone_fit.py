#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tone_fit.py  peak-gain error from a steady tone at fp
# ---------------------------------------------------------------------------
#
# Input files, in $SIGNOFF_DIR or else the current folder:
#   tone.txt  wrdata while the keyed tone runs: time (s), v(bp) (V); later
#             columns (the input) are ignored, a first line of names is allowed
#   run.log   the deck's echoes "fs_hz = 1e6", "sample_offset_ns = <ns>",
#             "release_us = <us>", "tone_step_mv = <mV>" (the keyed step) and
#             "tone_input_mv = <mV>" (peak of the keying's fundamental); optional
#             "tone_start_us" (default the release) and "tone_hz" (default fp)
# v(bp) is sampled at tone start + offset + k/fs. From the third sample on, a
# sine of the tone frequency is fitted together with the decaying ring at the
# pole that the start of the tone leaves, so the record need not outlast the
# ring. Gain = bp amplitude / tone_input_mv, which cannot exceed 2/pi of
# tone_step_mv.

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from guelder_tone.charge_model import IDEAL_FP_OVER_FS, IDEAL_HP   # noqa: E402
from guelder_tone.fits import FitError, fit_tone_with_pole, sample_record   # noqa: E402
from guelder_tone.records import RecordError, read_columns, read_echoes, require, run_folder   # noqa: E402

FIRST_SAMPLE    = 2
MINIMUM_SAMPLES = 90


def main():
    folder = run_folder()
    log = os.path.join(folder, "run.log")
    echoes = read_echoes(log)
    fs_hz = require(echoes, "fs_hz", log, positive=True)
    offset_ns = require(echoes, "sample_offset_ns", log)
    release_us = require(echoes, "release_us", log)
    step_mv = require(echoes, "tone_step_mv", log, positive=True)
    input_mv = require(echoes, "tone_input_mv", log, positive=True)
    if input_mv > 2.0 / math.pi * step_mv * 1.001:
        raise RecordError(f"{log} gives tone_input_mv = {input_mv:g}, above the 2/pi of tone_step_mv = {step_mv:g} "
                          "that any keying of that step can reach")
    start_us = echoes.get("tone_start_us", release_us)
    tone_hz = echoes.get("tone_hz", IDEAL_FP_OVER_FS * fs_hz)

    record = os.path.join(folder, "tone.txt")
    time, bp = read_columns(record)
    try:
        samples = sample_record(time, bp, start_us * 1e-6 + offset_ns * 1e-9, 1.0 / fs_hz)
        fit = fit_tone_with_pole(samples, tone_hz / fs_hz, first=FIRST_SAMPLE, minimum=MINIMUM_SAMPLES)
    except FitError as error:
        raise RecordError(f"{record}: {error}") from None

    gain = 1000.0 * fit["amplitude"] / input_mv
    print(f"hp_err_pct = {100.0 * (gain / IDEAL_HP - 1.0):.6g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"tone_fit: {error}", file=sys.stderr)
        sys.exit(1)
