# ---------------------------------------------------------------------------
# test_fits.py  damped-sine and tone fits on records of known answer
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from guelder_tone import fits

FP_OVER_FS = 0.20431
Q          = 15.9993


def damped(count, fp_over_fs=FP_OVER_FS, q=Q, amplitude=0.03, phase=0.4, offset=0.85):
    log_radius = -math.pi * fp_over_fs / q
    angle = math.sqrt((2 * math.pi * fp_over_fs) ** 2 - log_radius ** 2)
    n = np.arange(count)
    return amplitude * np.exp(log_radius * n) * np.cos(angle * n + phase) + offset


# ---------------------------------------------------------------- damped sine

def test_damped_sine_returns_the_known_pole():
    fit = fits.fit_damped_sine(damped(300))
    assert fit["fp_over_fs"] == pytest.approx(FP_OVER_FS, rel=1e-9)
    assert fit["q"] == pytest.approx(Q, rel=1e-8)
    assert fit["offset"] == pytest.approx(0.85, abs=1e-9)


@pytest.mark.parametrize("fp_over_fs, q", [(0.1, 16.0), (0.2, 8.0), (0.25, 30.0)])
def test_damped_sine_tells_pole_apart(fp_over_fs, q):
    fit = fits.fit_damped_sine(damped(300, fp_over_fs, q))
    assert fit["fp_over_fs"] == pytest.approx(fp_over_fs, rel=1e-8)
    assert fit["q"] == pytest.approx(q, rel=1e-7)


def test_damped_sine_keeps_the_sign_of_the_step():
    positive = fits.fit_damped_sine(damped(300, amplitude=0.03, offset=0.005))
    negative = fits.fit_damped_sine(damped(300, amplitude=-0.03, offset=-0.005))
    assert positive["fp_over_fs"] == pytest.approx(negative["fp_over_fs"], rel=1e-9)
    assert positive["offset"] == pytest.approx(0.005, abs=1e-9)
    assert negative["offset"] == pytest.approx(-0.005, abs=1e-9)


def test_damped_sine_survives_noise():
    generator = np.random.default_rng(7)
    record = damped(400) + generator.normal(0.0, 20e-6, 400)
    fit = fits.fit_damped_sine(record)
    assert fit["fp_over_fs"] == pytest.approx(FP_OVER_FS, rel=2e-4)
    assert fit["q"] == pytest.approx(Q, rel=5e-3)


def test_short_ringdown_fails():
    with pytest.raises(fits.FitError, match="at least 60"):
        fits.fit_damped_sine(damped(50))


def test_ringdown_with_nan_fails():
    record = damped(300)
    record[100] = np.nan
    with pytest.raises(fits.FitError, match="not a number"):
        fits.fit_damped_sine(record)


def test_flat_ringdown_fails():
    with pytest.raises(fits.FitError):
        fits.fit_damped_sine(np.full(300, 0.85))


def test_noise_is_not_a_ringdown():
    generator = np.random.default_rng(3)
    with pytest.raises(fits.FitError):
        fits.fit_damped_sine(generator.normal(0.0, 1e-3, 300))


# ---------------------------------------------------------------- sampling

def staircase(values_p1, values_p2, start, period):
    """A held waveform with one value in each half period, as a switched output."""
    time, value = [], []
    for k, (first, second) in enumerate(zip(values_p1, values_p2)):
        edge = start + k * period
        time += [edge + 0.001 * period, edge + 0.499 * period, edge + 0.501 * period, edge + 0.999 * period]
        value += [first, first, second, second]
    return np.array(time), np.array(value)


def test_sampling_reads_the_phase_asked_for():
    first = np.arange(10) * 1.0
    second = first + 100.0
    time, value = staircase(first, second, 10e-6, 1e-6)
    assert np.allclose(fits.sample_record(time, value, 10.4e-6, 1e-6, 8), first[:8])
    assert np.allclose(fits.sample_record(time, value, 10.9e-6, 1e-6, 8), second[:8])


def test_sampling_before_the_record_fails():
    time, value = staircase(np.zeros(10), np.zeros(10), 10e-6, 1e-6)
    with pytest.raises(fits.FitError, match="before the record"):
        fits.sample_record(time, value, 5e-6, 1e-6)


def test_sampling_more_than_the_record_fails():
    time, value = staircase(np.zeros(10), np.zeros(10), 10e-6, 1e-6)
    with pytest.raises(fits.FitError, match="holds 10 samples"):
        fits.sample_record(time, value, 10.4e-6, 1e-6, 20)


# ---------------------------------------------------------------- tone

def tone(count, amplitude=0.0316, phase=-1.1, offset=0.85, frequency=FP_OVER_FS):
    n = np.arange(count)
    settling = 0.02 * np.exp(-n / 24.9) * np.cos(2 * math.pi * 0.2 * n)
    return amplitude * np.cos(2 * math.pi * frequency * n + phase) + offset + settling


def test_tone_returns_the_known_amplitude():
    fit = fits.fit_tone(tone(400), FP_OVER_FS, first=125)
    assert fit["amplitude"] == pytest.approx(0.0316, rel=1e-3)
    assert fit["offset"] == pytest.approx(0.85, abs=1e-5)


def test_tone_amplitude_scales_with_the_record():
    single = fits.fit_tone(tone(400, amplitude=0.01), FP_OVER_FS, first=125)["amplitude"]
    double = fits.fit_tone(tone(400, amplitude=0.02), FP_OVER_FS, first=125)["amplitude"]
    assert double / single == pytest.approx(2.0, rel=1e-3)


def test_tone_ignores_its_sign():
    fit = fits.fit_tone(-tone(400, offset=0.0), FP_OVER_FS, first=125)
    assert fit["amplitude"] == pytest.approx(0.0316, rel=1e-3)


def test_short_tone_fails():
    with pytest.raises(fits.FitError, match="at least"):
        fits.fit_tone(tone(150), FP_OVER_FS, first=125)


def test_tone_with_nan_fails():
    record = tone(400)
    record[300] = np.inf
    with pytest.raises(fits.FitError, match="not a number"):
        fits.fit_tone(record, FP_OVER_FS, first=125)


# ---------------------------------------------------------------- tone with its ring

def started_tone(count, amplitude=0.0285, phase=-0.7, offset=0.85, frequency=FP_OVER_FS,
                 fp_over_fs=FP_OVER_FS * 1.004, q=Q * 0.98):
    """A tone started from rest: the steady sine less the ring at the pole that cancels it at n = 0."""
    log_radius = -math.pi * fp_over_fs / q
    angle = math.sqrt((2 * math.pi * fp_over_fs) ** 2 - log_radius ** 2)
    n = np.arange(count)
    steady = amplitude * np.cos(2 * math.pi * frequency * n + phase)
    ring = amplitude * np.exp(log_radius * n) * np.cos(angle * n + phase)
    return steady - ring + offset


def test_tone_with_pole_returns_tone_and_pole():
    fit = fits.fit_tone_with_pole(started_tone(100), FP_OVER_FS, first=2)
    assert fit["amplitude"] == pytest.approx(0.0285, rel=1e-9)
    assert fit["phase"] == pytest.approx(-0.7, abs=1e-9)
    assert fit["offset"] == pytest.approx(0.85, abs=1e-9)
    assert fit["fp_over_fs"] == pytest.approx(FP_OVER_FS * 1.004, rel=1e-9)
    assert fit["q"] == pytest.approx(Q * 0.98, rel=1e-8)


def test_tone_with_pole_needs_no_settling():
    # the plain fit of the same 100 samples from sample 2 is far off
    record = started_tone(100)
    plain = fits.fit_tone(record, FP_OVER_FS, first=2)["amplitude"]
    assert abs(plain / 0.0285 - 1) > 0.05
    assert fits.fit_tone_with_pole(record, FP_OVER_FS, first=2)["amplitude"] == pytest.approx(0.0285, rel=1e-9)


def test_tone_with_pole_amplitude_scales_with_the_record():
    single = fits.fit_tone_with_pole(started_tone(100, amplitude=0.01), FP_OVER_FS, first=2)["amplitude"]
    double = fits.fit_tone_with_pole(started_tone(100, amplitude=0.02), FP_OVER_FS, first=2)["amplitude"]
    assert single == pytest.approx(0.01, rel=1e-9)
    assert double == pytest.approx(0.02, rel=1e-9)


def test_tone_with_pole_shows_the_sign_in_the_phase():
    upright = fits.fit_tone_with_pole(started_tone(100, offset=0.0), FP_OVER_FS, first=2)
    inverted = fits.fit_tone_with_pole(-started_tone(100, offset=0.0), FP_OVER_FS, first=2)
    assert inverted["amplitude"] == pytest.approx(upright["amplitude"], rel=1e-9)
    assert abs(math.remainder(inverted["phase"] - upright["phase"], 2 * math.pi)) == pytest.approx(math.pi, abs=1e-9)


def test_tone_with_pole_takes_a_tone_without_ring():
    record = 0.0316 * np.cos(2 * math.pi * FP_OVER_FS * np.arange(100) - 1.1) + 0.85
    fit = fits.fit_tone_with_pole(record, FP_OVER_FS, first=2)
    assert fit["amplitude"] == pytest.approx(0.0316, rel=1e-9)


def test_tone_with_pole_survives_noise():
    generator = np.random.default_rng(11)
    record = started_tone(100) + generator.normal(0.0, 50e-6, 100)
    fit = fits.fit_tone_with_pole(record, FP_OVER_FS, first=2)
    assert fit["amplitude"] == pytest.approx(0.0285, rel=5e-3)


def test_tone_with_pole_read_at_the_wrong_phase_fails():
    first = started_tone(100)
    second = 0.85 + 0.05 * (-1.0) ** np.arange(100)
    time, value = staircase(first, second, 10e-6, 1e-6)
    right = fits.sample_record(time, value, 10.4e-6, 1e-6)
    assert fits.fit_tone_with_pole(right, FP_OVER_FS, first=2)["amplitude"] == pytest.approx(0.0285, rel=1e-9)
    wrong = fits.sample_record(time, value, 10.9e-6, 1e-6)
    with pytest.raises(fits.FitError, match="does not fit"):
        fits.fit_tone_with_pole(wrong, FP_OVER_FS, first=2)


def test_short_tone_with_pole_fails():
    with pytest.raises(fits.FitError, match="at least 90"):
        fits.fit_tone_with_pole(started_tone(91), FP_OVER_FS, first=2, minimum=90)


def test_tone_with_pole_with_nan_fails():
    record = started_tone(100)
    record[50] = np.nan
    with pytest.raises(fits.FitError, match="not a number"):
        fits.fit_tone_with_pole(record, FP_OVER_FS, first=2)


def test_flat_tone_with_pole_fails():
    with pytest.raises(fits.FitError, match="flat"):
        fits.fit_tone_with_pole(np.full(100, 0.85), FP_OVER_FS, first=2)


def test_noise_is_not_a_tone():
    generator = np.random.default_rng(5)
    with pytest.raises(fits.FitError, match="does not fit"):
        fits.fit_tone_with_pole(0.85 + generator.normal(0.0, 1e-3, 100), FP_OVER_FS, first=2)


# ---------------------------------------------------------------- worst case

@pytest.mark.parametrize("first, second, expected", [
    (0.5, -0.8, -0.8),
    (-0.8, 0.5, -0.8),
    (0.9, -0.2, 0.9),
    (-0.2, 0.9, 0.9),
    (-0.3, -0.7, -0.7),
    (-0.7, -0.3, -0.7),
])
def test_worse_keeps_the_larger_magnitude_with_its_sign(first, second, expected):
    assert fits.worse(first, second) == expected
