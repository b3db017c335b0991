# ---------------------------------------------------------------------------
# fits.py  damped-sine and steady-tone fits of sampled records
# ---------------------------------------------------------------------------

import math

import numpy as np


class FitError(ValueError):
    """A record that cannot be fitted."""


# ---------------------------------------------------------------- sampling

def sample_record(time, value, start, period, count=None):
    """Samples a waveform once per period from start, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise FitError("time and value columns differ in length")
    if time.size < 2:
        raise FitError("record holds fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise FitError("record holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise FitError("record time is not monotonic")
    if period <= 0:
        raise FitError("sample period must be positive")
    if start < time[0]:
        raise FitError(f"first sample at {start:.6g} s lies before the record, which starts at {time[0]:.6g} s")

    available = int(math.floor((time[-1] - start) / period + 1e-9)) + 1
    if available < 1:
        raise FitError(f"record ends at {time[-1]:.6g} s, before the first sample at {start:.6g} s")
    if count is not None:
        if count > available:
            raise FitError(f"record holds {available} samples, {count} were asked for")
        available = count
    instants = start + period * np.arange(available)
    return np.interp(instants, time, value)


# ---------------------------------------------------------------- pole figures

def pole_figures(radius, angle):
    """fp/fs and Q of a z-plane pole of given radius and angle."""
    if not 0.0 < radius < 1.0:
        raise FitError(f"pole radius {radius:.6g} is not a decaying pole")
    log_radius = math.log(radius)
    fp_over_fs = math.sqrt(angle ** 2 + log_radius ** 2) / (2.0 * math.pi)
    q = -math.pi * fp_over_fs / log_radius
    return fp_over_fs, q


# ---------------------------------------------------------------- damped sine

def _damped_model(params, n):
    a, b, offset, radius, angle = params
    decay = radius ** n
    return decay * (a * np.cos(angle * n) - b * np.sin(angle * n)) + offset


def _damped_jacobian(params, n):
    a, b, _, radius, angle = params
    decay = radius ** n
    cosine = np.cos(angle * n)
    sine = np.sin(angle * n)
    carrier = a * cosine - b * sine
    jacobian = np.empty((n.size, 5))
    jacobian[:, 0] = decay * cosine
    jacobian[:, 1] = -decay * sine
    jacobian[:, 2] = 1.0
    jacobian[:, 3] = n * radius ** np.maximum(n - 1, 0) * carrier
    jacobian[:, 4] = -decay * n * (a * sine + b * cosine)
    return jacobian


def _prony_start(x):
    """Radius and angle from a two-tap linear prediction with offset."""
    rows = np.column_stack([x[1:-1], x[:-2], np.ones(x.size - 2)])
    coefficients, *_ = np.linalg.lstsq(rows, x[2:], rcond=None)
    a1, a2, _ = coefficients
    if a2 >= 0:
        raise FitError("record shows no damped oscillation")
    radius = math.sqrt(-a2)
    cosine = a1 / (2.0 * radius)
    if abs(cosine) >= 1.0:
        raise FitError("record shows no damped oscillation")
    return radius, math.acos(cosine)


def _levenberg_marquardt(x, params, model, jacobian, allowed, small_step=False):
    """Least squares of x - model(params); returns the parameters and the cost.

    A trial outside allowed(params) is refused like a worse one. With
    small_step, a step under 1e-13 of every parameter also ends the search.
    """
    residual = x - model(params)
    cost = float(residual @ residual)
    damping = 1e-3
    for _ in range(200):
        jac = jacobian(params)
        normal = jac.T @ jac
        gradient = jac.T @ residual
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
        trial = params + step
        if not allowed(trial):
            damping *= 10.0
            if damping > 1e12:
                break
            continue
        trial_residual = x - model(trial)
        trial_cost = float(trial_residual @ trial_residual)
        if trial_cost <= cost:
            converged = cost - trial_cost <= 1e-15 * max(cost, 1e-300)
            if small_step:
                converged = converged or np.all(np.abs(step) <= 1e-13 * (np.abs(params) + 1e-12))
            params, residual, cost = trial, trial_residual, trial_cost
            damping = max(damping / 10.0, 1e-12)
            if converged:
                break
        else:
            damping *= 10.0
            if damping > 1e12:
                break
    return params, cost


def fit_damped_sine(samples, minimum=60, skip=2):
    """Fits x[n] = A r^n cos(theta n + phi) + offset to a ring-down.

    Returns a dict with fp_over_fs, q, radius, angle, amplitude, phase,
    offset and the rms residual. The first `skip` samples are left out, so
    that the fast modes of the holding capacitors have died away.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise FitError("ring-down record must be one column")
    if not np.all(np.isfinite(x)):
        raise FitError("ring-down record holds a value that is not a number")
    x = x[skip:]
    if x.size < minimum:
        raise FitError(f"ring-down record holds {x.size} samples after the first {skip}, at least {minimum} are needed")
    span = float(np.max(x) - np.min(x))
    if span <= 0.0:
        raise FitError("ring-down record is flat")

    n = np.arange(x.size, dtype=float)
    radius, angle = _prony_start(x)
    basis = np.column_stack([radius ** n * np.cos(angle * n), -radius ** n * np.sin(angle * n), np.ones_like(n)])
    linear, *_ = np.linalg.lstsq(basis, x, rcond=None)
    params = np.array([linear[0], linear[1], linear[2], radius, angle])

    params, cost = _levenberg_marquardt(x, params, lambda p: _damped_model(p, n),
                                        lambda p: _damped_jacobian(p, n),
                                        lambda p: 0.0 < p[3] < 1.0, small_step=True)

    a, b, offset, radius, angle = params
    fp_over_fs, q = pole_figures(radius, angle)
    amplitude = math.hypot(a, b)
    rms = math.sqrt(cost / x.size)
    if rms > 0.1 * amplitude:
        raise FitError(f"ring-down does not fit a damped sine (rms residual {rms:.3g} against amplitude {amplitude:.3g})")
    return {
        "fp_over_fs": fp_over_fs,
        "q":          q,
        "radius":     radius,
        "angle":      angle,
        "amplitude":  amplitude,
        "phase":      math.atan2(b, a),
        "offset":     offset,
        "rms":        rms,
    }


# ---------------------------------------------------------------- steady tone

def _tone_record(samples, frequency_over_fs):
    """The samples of a tone record as an array, checked."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise FitError("tone record must be one column")
    if not np.all(np.isfinite(x)):
        raise FitError("tone record holds a value that is not a number")
    if not 0.0 < frequency_over_fs < 0.5:
        raise FitError(f"tone frequency {frequency_over_fs:.6g} fs is outside (0, fs/2)")
    return x


def fit_tone(samples, frequency_over_fs, first=0, minimum_cycles=20):
    """Fits a cos + b sin + offset at a known frequency, from sample `first` on.

    Returns a dict with amplitude, phase, offset and the rms residual.
    """
    x = _tone_record(samples, frequency_over_fs)
    x = x[first:]
    needed = int(math.ceil(minimum_cycles / frequency_over_fs))
    if x.size < needed:
        raise FitError(f"tone record holds {x.size} samples after sample {first}, at least {needed} are needed")

    n = np.arange(first, first + x.size, dtype=float)
    phase = 2.0 * math.pi * frequency_over_fs * n
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(n)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, x, rcond=None)
    residual = x - basis @ np.array([a, b, offset])
    return {
        "amplitude": math.hypot(a, b),
        "phase":     math.atan2(-b, a),
        "offset":    offset,
        "rms":       math.sqrt(float(residual @ residual) / x.size),
    }


# ---------------------------------------------------------------- tone with its transient

def _tone_pole_basis(n, m, omega, radius, angle):
    decay = radius ** m
    return np.column_stack([np.cos(omega * n), np.sin(omega * n), np.ones_like(n),
                            decay * np.cos(angle * m), decay * np.sin(angle * m)])


def _tone_pole_linear(x, n, m, omega, radius, angle):
    basis = _tone_pole_basis(n, m, omega, radius, angle)
    coefficients, *_ = np.linalg.lstsq(basis, x, rcond=None)
    residual = x - basis @ coefficients
    return coefficients, float(residual @ residual)


def _tone_pole_model(params, n, m, omega):
    a, b, offset, c, d, radius, angle = params
    decay = radius ** m
    return (a * np.cos(omega * n) + b * np.sin(omega * n) + offset
            + decay * (c * np.cos(angle * m) + d * np.sin(angle * m)))


def _tone_pole_jacobian(params, n, m, omega):
    _, _, _, c, d, radius, angle = params
    decay = radius ** m
    cosine = np.cos(angle * m)
    sine = np.sin(angle * m)
    jacobian = np.empty((n.size, 7))
    jacobian[:, 0] = np.cos(omega * n)
    jacobian[:, 1] = np.sin(omega * n)
    jacobian[:, 2] = 1.0
    jacobian[:, 3] = decay * cosine
    jacobian[:, 4] = decay * sine
    jacobian[:, 5] = m * radius ** np.maximum(m - 1, 0) * (c * cosine + d * sine)
    jacobian[:, 6] = decay * m * (d * cosine - c * sine)
    return jacobian


def fit_tone_with_pole(samples, frequency_over_fs, first=0, minimum=60, largest_radius=0.995):
    """Fits a steady tone at a known frequency together with the ring of one pole pair.

    x[n] = a cos(w n) + b sin(w n) + offset + r^m (c cos(theta m) + d sin(theta m)),
    with m = n - first, from sample `first` on. The start of a tone leaves a
    decaying ring at the pole, and fitting both at once spares the record
    the wait for that ring to die away. Returns a dict with amplitude, phase
    and offset of the tone, fp_over_fs and q of the pole, the ring's
    amplitude at sample `first`, and the rms residual.

    The pole radius stays below `largest_radius`, since a ring that does not
    decay within the record cannot be told from the tone, and its angle
    within half and one and a half times the tone's, where a bandpass tuned
    to the tone has its pole.
    """
    x = _tone_record(samples, frequency_over_fs)
    if first < 0:
        raise FitError("first sample must not be negative")
    x = x[first:]
    if x.size < minimum:
        raise FitError(f"tone record holds {x.size} samples after sample {first}, at least {minimum} are needed")
    if float(np.max(x) - np.min(x)) <= 0.0:
        raise FitError("tone record is flat")

    n = np.arange(first, first + x.size, dtype=float)
    m = n - first
    omega = 2.0 * math.pi * frequency_over_fs

    # start from the best pole on a grid, each point a linear fit
    best = None
    for log_radius in np.linspace(math.log(largest_radius), -0.35, 24):
        for angle in omega * np.linspace(0.7, 1.3, 31):
            coefficients, cost = _tone_pole_linear(x, n, m, omega, math.exp(log_radius), angle)
            if best is None or cost < best[0]:
                best = (cost, coefficients, math.exp(log_radius), angle)
    cost, coefficients, radius, angle = best
    params = np.concatenate([coefficients, [radius, angle]])

    # Levenberg-Marquardt on all seven parameters
    params, cost = _levenberg_marquardt(
        x, params, lambda p: _tone_pole_model(p, n, m, omega),
        lambda p: _tone_pole_jacobian(p, n, m, omega),
        lambda p: 0.0 < p[5] < largest_radius and 0.5 * omega < p[6] < min(1.5 * omega, math.pi))

    a, b, offset, c, d, radius, angle = params
    amplitude = math.hypot(a, b)
    rms = math.sqrt(cost / x.size)
    if rms > 0.05 * amplitude:
        raise FitError(f"tone record does not fit a tone and one pole (rms residual {rms:.3g} "
                       f"against amplitude {amplitude:.3g})")
    fp_over_fs, q = pole_figures(radius, angle)
    return {
        "amplitude":  amplitude,
        "phase":      math.atan2(-b, a),
        "offset":     offset,
        "fp_over_fs": fp_over_fs,
        "q":          q,
        "ring":       math.hypot(c, d),
        "rms":        rms,
    }


# ---------------------------------------------------------------- worst case

def worse(first, second):
    """The value of larger magnitude, keeping its sign."""
    return first if abs(first) >= abs(second) else second
