"""Fits of the model's parameters to the block responses of the transistors."""

import math

import numpy as np


class FitError(ValueError):
    """The response cannot give the parameters asked for."""


MIN_POINTS = 8


def read_responses(path, names):
    """Frequency and a complex response for each name, from a wrdata file of complex vectors."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from error
    if table.shape[1] != 3 * len(names) or table.shape[0] < MIN_POINTS:
        raise FitError(f"{path}: expected {3 * len(names)} columns and {MIN_POINTS} rows or more, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")
    return table[:, 0], {name: table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index, name in enumerate(names)}


def band(frequency, values, low, high, name):
    """The points of a complex response between low and high, checked."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise FitError(f"{name}: need two equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise FitError(f"{name}: the response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"{name}: the frequencies must rise strictly")
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < MIN_POINTS:
        raise FitError(f"{name}: need {MIN_POINTS} points from {low:.3g} to {high:.3g} Hz, found {keep.sum()}")
    if np.any(values[keep] == 0):
        raise FitError(f"{name}: the response is zero at some frequency")
    return frequency[keep], values[keep]


def rational(frequency, values, zeros, poles, scale=1e9, passes=4):
    """Real coefficients of N(s)/D(s), ascending powers of s, with D(0) = 1.

    Sanathanan-Koerner iterations on the linearised error N - H D, each pass weighted by
    the last denominator, so that the relative error of H is what is minimised. s is
    scaled by 2 pi scale on the way in and out, to keep the columns comparable.
    """
    s = 2j * math.pi * np.asarray(frequency) / scale
    values = np.asarray(values, dtype=complex)
    weight = 1 / np.abs(values)
    denominator = np.ones_like(s)
    for _ in range(passes):
        columns = [s ** power for power in range(zeros + 1)] + [-values * s ** power for power in range(1, poles + 1)]
        matrix = np.array(columns).T * (weight / np.abs(denominator))[:, None]
        target = values * weight / np.abs(denominator)
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator_coefficients = np.concatenate([[1.0], solution[zeros + 1:]])
        denominator = np.polyval(denominator_coefficients[::-1], s)
    unscale = float(scale) ** -np.arange(max(zeros, poles) + 1)
    return numerator * unscale[:zeros + 1], denominator_coefficients * unscale[:poles + 1]


def evaluate(coefficients, frequency):
    return np.polyval(np.asarray(coefficients)[::-1], 2j * math.pi * np.asarray(frequency))


def two_pole(frequency, values, low=20e6, high=10e9):
    """(gain, tau1, tau2) of gain / (1 + s tau1 + s^2 tau2), the x and y poles of A(s)."""
    frequency, values = band(frequency, values, low, high, "two-pole fit")
    numerator, denominator = rational(frequency, values, 0, 2)
    gain, (_, tau1, tau2) = numerator[0], denominator
    if not (gain > 0 and tau1 > 0 and tau2 > 0):
        raise FitError(f"two-pole fit: no stable low-pass fits (gain {gain:.3g}, tau {tau1:.3g}, {tau2:.3g})")
    return gain, tau1, tau2


def pole_pair(tau1, tau2):
    """The two poles of 1 + s tau1 + s^2 tau2 in hertz, complex where they pair."""
    roots = np.roots([tau2, tau1, 1.0])
    return sorted((-root / (2 * math.pi) for root in roots), key=abs)


def admittance(frequency, values, low=20e6, high=5e9):
    """(conductance, capacitance) of G + sC fitted to an admittance."""
    frequency, values = band(frequency, values, low, high, "admittance fit")
    numerator, _ = rational(frequency, values, 1, 0)
    conductance, capacitance = numerator
    if not conductance > 0:
        raise FitError(f"admittance fit: conductance {conductance:.3g} S is not positive")
    return conductance, capacitance


def output_stage(frequency, impedance, low=20e6, high=10e9):
    """(gm5, cgs5, cl, r) of Z5 = (1 + s R Cgs5) / (gm5 + s (Cgs5 + CL) + s^2 R Cgs5 CL)."""
    frequency, impedance = band(frequency, impedance, low, high, "output stage fit")
    numerator, denominator = rational(frequency, 1 / impedance, 2, 1)
    gm5, capacitance, second = numerator
    time_constant = denominator[1]
    if not (gm5 > 0 and capacitance > 0 and second > 0 and time_constant > 0):
        raise FitError("output stage fit: a coefficient is not positive")
    load = second / time_constant
    cgs5 = capacitance - load
    if not cgs5 > 0:
        raise FitError(f"output stage fit: Cgs5 {cgs5:.3g} F is not positive")
    return gm5, cgs5, load, time_constant / cgs5


def one_pole(frequency, values, low=20e6, high=10e9):
    """(gain, pole in hertz) of gain / (1 + s / (2 pi pole))."""
    frequency, values = band(frequency, values, low, high, "one-pole fit")
    numerator, denominator = rational(frequency, values, 0, 1)
    gain, tau = numerator[0], denominator[1]
    if not (gain > 0 and tau > 0):
        raise FitError(f"one-pole fit: gain {gain:.3g} and time constant {tau:.3g} must be positive")
    return gain, 1 / (2 * math.pi * tau)


def pole_zero(frequency, values, low=20e6, high=20e9):
    """(gain, pole, zero in hertz) of gain (1 + s / (2 pi zero)) / (1 + s / (2 pi pole))."""
    frequency, values = band(frequency, values, low, high, "pole-zero fit")
    numerator, denominator = rational(frequency, values, 1, 1)
    gain, lead = numerator
    tau = denominator[1]
    if not (gain > 0 and lead > 0 and tau > 0):
        raise FitError(f"pole-zero fit: gain {gain:.3g} and time constants {lead:.3g}, {tau:.3g} must be positive")
    return gain, 1 / (2 * math.pi * tau), gain / (2 * math.pi * lead)


def high_pass(frequency, values, low=1e6, high=10e6):
    """(gain, corner in hertz) of gain s tau / (1 + s tau), an AC coupling seen at the low end of a sweep.

    The numerator's constant, a small DC path past the coupling, is fitted and left out.
    """
    frequency, values = band(frequency, values, low, high, "high-pass fit")
    numerator, denominator = rational(frequency, values, 1, 1, scale=low)
    tau = denominator[1]
    gain = numerator[1] / tau if tau > 0 else 0.0
    if not (tau > 0 and gain > 0):
        raise FitError(f"high-pass fit: gain {gain:.3g} and time constant {tau:.3g} must be positive")
    return gain, 1 / (2 * math.pi * tau)


def high_pass_response(frequency, corner):
    s = 2j * math.pi * np.asarray(frequency)
    return s / (s + 2 * math.pi * corner)


def noise_shape(frequency, density, low=10e6, high=20e9):
    """(white, rising) of a density^2 = white + rising f^2 fitted to an input-referred density.

    The density is in A/sqrt(Hz); the fit weights every point by its own size.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise FitError("noise fit: need two equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise FitError("noise fit: the density holds a value that is not finite")
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < MIN_POINTS or np.any(density[keep] <= 0):
        raise FitError(f"noise fit: need {MIN_POINTS} positive points from {low:.3g} to {high:.3g} Hz")
    power = density[keep] ** 2
    corner = frequency[keep].max()
    reference = power.min()
    matrix = np.array([np.ones(keep.sum()), (frequency[keep] / corner) ** 2]).T * (reference / power)[:, None]
    (white, rising), *_ = np.linalg.lstsq(matrix, np.ones(keep.sum()), rcond=None)
    white, rising = white * reference, rising * reference / corner ** 2
    if not (white > 0 and rising >= 0):
        raise FitError(f"noise fit: white {white:.3g} and rising {rising:.3g} parts must be positive")
    return white, rising


def stage_impedance(frequency, gm5, cgs5, load, resistance):
    s = 2j * math.pi * np.asarray(frequency)
    return (1 + s * resistance * cgs5) / (gm5 + s * (cgs5 + load) + s ** 2 * resistance * cgs5 * load)


def stage_start(frequency, impedance):
    """Starting (gm5, cgs5, cl, r) for the search, from one code's rational fit of Z5.

    A single code's fit splits Cgs5 + CL poorly, and with a long gate string it can give
    Cgs5 of either sign, so Cgs5 starts at no less than a fifth of the total capacitance
    and the search over every code settles the split.
    """
    numerator, denominator = rational(frequency, 1 / impedance, 2, 1)
    gm5, capacitance, second = numerator
    time_constant = denominator[1]
    if not (gm5 > 0 and capacitance > 0 and second > 0 and time_constant > 0):
        raise FitError("output stage fit: a coefficient is not positive")
    load = min(second / time_constant, 0.8 * capacitance)
    cgs5 = capacitance - load
    return gm5, cgs5, load, time_constant / cgs5


def output_stage_codes(frequency, impedances, low=20e6, high=10e9, iterations=60):
    """(gm5, cgs5, cl, resistances) of Z5 fitted to every code at once, R alone moving with the code.

    A Levenberg-Marquardt search on the logarithms of the parameters, so that they stay
    positive, minimises the relative error of Z5 over all codes. It starts from the
    mean of the codes' own fits.
    """
    if len(impedances) < 2:
        raise FitError("output stage fit: need at least two codes")
    bands = [band(frequency, impedance, low, high, f"output stage fit, code {code}")
             for code, impedance in enumerate(impedances)]
    singles = np.array([stage_start(*each) for each in bands])
    start = np.concatenate([np.mean(singles[:, :3], axis=0), singles[:, 3]])
    parameters = np.log(start)

    def residual(logs):
        gm5, cgs5, load, *resistances = np.exp(logs)
        errors = [stage_impedance(points, gm5, cgs5, load, resistance) / values - 1
                  for (points, values), resistance in zip(bands, resistances)]
        joined = np.concatenate(errors)
        return np.concatenate([joined.real, joined.imag])

    damping = 1e-3
    error = residual(parameters)
    for _ in range(iterations):
        jacobian = np.empty((error.size, parameters.size))
        for index in range(parameters.size):
            moved = parameters.copy()
            moved[index] += 1e-6
            jacobian[:, index] = (residual(moved) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        trial = parameters - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
        trial_error = residual(trial)
        if trial_error @ trial_error < error @ error:
            parameters, error, damping = trial, trial_error, damping / 3
        else:
            damping *= 4
    gm5, cgs5, load, *resistances = np.exp(parameters)
    return gm5, cgs5, load, np.array(resistances), float(np.sqrt(np.mean(error ** 2)))


def input_admittance(frequency, values, low=20e6, high=10e9):
    """(g_low, g_high, tau, capacitance) of sC + g_high - (g_high - g_low) / (1 + s tau).

    This is the input of the core with its loop open: the conductance of the common-gate
    devices rises from g_low to g_high above the lag pole 1 / (2 pi tau) of M2's drain.
    """
    frequency, values = band(frequency, values, low, high, "input admittance fit")
    numerator, denominator = rational(frequency, values, 2, 1)
    low_conductance, first, second = numerator
    tau = denominator[1]
    if not (low_conductance > 0 and tau > 0 and second > 0):
        raise FitError("input admittance fit: a coefficient is not positive")
    capacitance = second / tau
    high_conductance = (first - capacitance) / tau
    if not high_conductance > 0:
        raise FitError(f"input admittance fit: high-frequency conductance {high_conductance:.3g} S is not positive")
    return low_conductance, high_conductance, tau, capacitance


def drain_transconductance(frequency, open_gain, forward_gain, loop_gain, low=20e6, high=100e6):
    """gm1 of M1's drain current into o, gm1 (1 + A), from its short-circuit parts.

    open_gain is the drain current per volt at in with the loop open, and forward_gain
    the current per volt at yc with in held (negative, since a rising gate draws more),
    both taken as v(o) over Z5. Their mean from low to high is used.
    """
    _, open_gain = band(frequency, open_gain, low, high, "drain transconductance, open loop")
    _, forward_gain = band(frequency, forward_gain, low, high, "drain transconductance, forward")
    value = float(np.mean(open_gain.real - forward_gain.real * loop_gain)) / (1 + loop_gain)
    if not value > 0:
        raise FitError(f"drain transconductance: {value:.3g} S is not positive")
    return value


def return_scales(frequency, impedance, resistance, capacitance):
    """(resistance scale, capacitance scale) of an RC return filter from its impedance.

    resistance is the filter's nominal series resistance in all and capacitance the
    nominal capacitor at its output. At the lowest frequency the filter is its resistance,
    and at the highest it is that capacitor alone, so each scale is read at one end.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 2:
        raise FitError("return filter: need two equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))) or np.any(np.diff(frequency) <= 0):
        raise FitError("return filter: a value is not finite, or the frequencies do not rise")
    low, high = impedance[0], impedance[-1]
    if not (low.real > 0 and high.imag < 0 and abs(low.imag) < 0.05 * low.real and abs(high.real) < 0.05 * abs(high.imag)):
        raise FitError("return filter: the sweep does not reach a resistive low end and a capacitive high end")
    return low.real / resistance, -1 / (2 * math.pi * frequency[-1] * high.imag) / capacitance


def frequency_response(time, value, frequency):
    """Response at each frequency of a sampled impulse response of unit area: a direct DFT.

    The samples must be evenly spaced, and the response must have died out by the end.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < MIN_POINTS:
        raise FitError("frequency response: need two equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise FitError("frequency response: the impulse response holds a value that is not finite")
    spacing = np.diff(time)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * spacing.mean():
        raise FitError("frequency response: the samples must be evenly spaced in time")
    if abs(value[-1]) > 1e-4 * np.abs(value).max():
        raise FitError("frequency response: the impulse response has not died out")
    return spacing.mean() * np.exp(-2j * math.pi * np.outer(frequency, time)) @ value


def output_noise(frequency, density, gain):
    """rms of density (per sqrt(Hz)) through |gain|, over the frequency axis, by the trapezoidal rule."""
    frequency = np.asarray(frequency, dtype=float)
    power = (np.asarray(density, dtype=float) * np.abs(gain)) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2:
        raise FitError("output noise: need equal 1-D arrays")
    if not np.all(np.isfinite(power)) or np.any(np.diff(frequency) <= 0):
        raise FitError("output noise: a value is not finite, or the frequencies do not rise")
    return math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))
