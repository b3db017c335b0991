#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_post_cases.py  writes the synthetic records of the fit scripts
# ---------------------------------------------------------------------------
#
# Each case folder holds what a deck leaves in its run folder. v(bp) is a
# staircase that holds the wanted value in the first half of every clock
# period and a level alternating by 50 mV in the second, so that a wrong
# sample phase gives no answer. Run from anywhere; the folders land beside
# this file.

import math
import os
import shutil

FS_HZ        = 1e6
OFFSET_NS    = 400.0
RELEASE_US   = 30.0
LEVEL        = 0.85
WRONG_PHASE  = 0.05
FP_OVER_FS   = 0.20431
Q            = 15.9993
HP           = 3.162208

HERE = os.path.dirname(os.path.abspath(__file__))

LOG_HEAD = """Circuit: ringdown of the bandpass

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""


def damped(count, fp_error_pct, q_error_pct, amplitude):
    fp_over_fs = FP_OVER_FS * (1 + fp_error_pct / 100)
    q = Q * (1 + q_error_pct / 100)
    log_radius = -math.pi * fp_over_fs / q
    angle = math.sqrt((2 * math.pi * fp_over_fs) ** 2 - log_radius ** 2)
    return [LEVEL + amplitude * math.exp(log_radius * n) * math.sin(angle * n) for n in range(count)]


def tone(count, hp_error_pct, input_mv):
    """A tone started from rest: the steady sine less a ring at a pole 0.4 % above fp."""
    amplitude = HP * (1 + hp_error_pct / 100) * input_mv / 1000
    fp_over_fs = FP_OVER_FS * 1.004
    q = Q * 0.98
    log_radius = -math.pi * fp_over_fs / q
    angle = math.sqrt((2 * math.pi * fp_over_fs) ** 2 - log_radius ** 2)
    values = []
    for n in range(count):
        steady = amplitude * math.sin(2 * math.pi * FP_OVER_FS * n - 0.7)
        ring = amplitude * math.exp(log_radius * n) * math.sin(angle * n - 0.7)
        values.append(LEVEL + steady - ring)
    return values


def staircase(values):
    period = 1 / FS_HZ
    start = RELEASE_US * 1e-6
    rows = [(0.0, LEVEL), (start - 1e-9, LEVEL)]
    for k, value in enumerate(values):
        edge = start + k * period
        rows += [(edge + 0.001 * period, value), (edge + 0.499 * period, value),
                 (edge + 0.501 * period, LEVEL + WRONG_PHASE * (-1) ** k),
                 (edge + 0.999 * period, LEVEL + WRONG_PHASE * (-1) ** k)]
    return "".join(f" {t:.9e}  {v:.9e}\n" for t, v in rows)


def write(folder, files):
    path = os.path.join(HERE, folder)
    shutil.rmtree(path, ignore_errors=True)
    os.makedirs(path)
    for name, text in files.items():
        with open(os.path.join(path, name), "w") as handle:
            handle.write(text)


def ringdown_log(skip=(), offset_ns=OFFSET_NS):
    lines = {"fs_hz": f"{FS_HZ:g}", "sample_offset_ns": f"{offset_ns:g}", "release_us": f"{RELEASE_US:g}"}
    return LOG_HEAD + "".join(f"{name} = {value}\n" for name, value in lines.items() if name not in skip)


def tone_log(step_mv=50.0, input_mv=None, skip=(), offset_ns=OFFSET_NS):
    input_mv = 2 / math.pi * step_mv if input_mv is None else input_mv
    lines = {"fs_hz": f"{FS_HZ:g}", "sample_offset_ns": f"{offset_ns:g}", "release_us": f"{RELEASE_US:g}",
             "tone_step_mv": f"{step_mv:g}", "tone_input_mv": f"{input_mv:.9g}"}
    return LOG_HEAD + "".join(f"{name} = {value}\n" for name, value in lines.items() if name not in skip)


def main():
    positive = staircase(damped(200, 0.5, -3.0, 0.03))
    negative = staircase(damped(200, -0.3, 4.0, -0.03))

    # worst fp from the positive step and worst Q from the negative, then swapped
    write("ringdown_a", {"ringdown.txt": positive, "ringdown_neg.txt": negative, "run.log": ringdown_log()})
    write("ringdown_b", {"ringdown.txt": negative, "ringdown_neg.txt": positive, "run.log": ringdown_log()})

    # both steps in one record, the second 70 cycles after the first
    shared = staircase(damped(70, 0.5, -3.0, 0.03) + damped(130, -0.3, 4.0, -0.03))
    write("ringdown_shared", {"ringdown.txt": shared, "ringdown_neg.txt": shared,
                              "run.log": ringdown_log() + f"negative_step_us = {RELEASE_US + 70:g}\n"})

    write("ringdown_missing_neg", {"ringdown.txt": positive, "run.log": ringdown_log()})
    write("ringdown_no_offset", {"ringdown.txt": positive, "ringdown_neg.txt": negative,
                                 "run.log": ringdown_log(skip=("sample_offset_ns",))})
    write("ringdown_wrong_phase", {"ringdown.txt": positive, "ringdown_neg.txt": negative,
                                   "run.log": ringdown_log(offset_ns=900.0)})
    write("ringdown_short", {"ringdown.txt": staircase(damped(40, 0.5, -3.0, 0.03)), "ringdown_neg.txt": negative,
                             "run.log": ringdown_log()})
    lines = negative.splitlines(keepends=True)
    lines[300] = " 3.0075e-05  ** timestep too small\n"
    write("ringdown_garbled", {"ringdown.txt": positive, "ringdown_neg.txt": "".join(lines), "run.log": ringdown_log()})

    # the tone record is 100 clock cycles long, as in the deck
    input_mv = 2 / math.pi * 50.0
    record = staircase(tone(100, -2.0, input_mv))
    write("tone_a", {"tone.txt": record, "run.log": tone_log()})
    write("tone_no_input", {"tone.txt": record, "run.log": tone_log(skip=("tone_input_mv",))})
    write("tone_wrong_input", {"tone.txt": record, "run.log": tone_log(input_mv=50.0)})
    write("tone_wrong_phase", {"tone.txt": record, "run.log": tone_log(offset_ns=900.0)})
    write("tone_missing", {"run.log": tone_log()})
    write("tone_short", {"tone.txt": staircase(tone(80, -2.0, input_mv)), "run.log": tone_log()})
    lines = record.splitlines(keepends=True)
    lines[200] = " 8.0075e-05  ** timestep too small\n"
    write("tone_garbled", {"tone.txt": "".join(lines), "run.log": tone_log()})


if __name__ == "__main__":
    main()
