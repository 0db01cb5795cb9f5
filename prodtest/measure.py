"""Step, frequency-response and eye measurements of the TIA output."""

import numpy as np


class MeasurementError(ValueError):
    """The waveform cannot give the figure asked for."""


class RecordSpanError(MeasurementError):
    """A record's time span is not that of a step, as when its times are in the wrong unit."""


def _checked(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 8:
        raise MeasurementError(f"{name}: need two equal 1-D arrays of at least 8 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{name}: waveform holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{name}: the sweep axis must rise strictly")
    return x, y


def step_swing(time, value, step_time, settle_window):
    """final - initial of a step: the mean over the last settle_window against the mean before step_time."""
    time, value = _checked(time, value, "step_swing")
    before = time < step_time
    tail = time >= time[-1] - settle_window
    if before.sum() < 2 or tail.sum() < 2 or time[-1] - settle_window <= step_time:
        raise MeasurementError("step_swing: the record needs points before the step and a settled tail after it")
    return value[tail].mean() - value[before].mean()


# Peak estimate. A noisy record's raw maximum reads high, by about three standard
# deviations of the noise in a single shot, so the peak is read from a least-squares
# quartic over 80 ps either side of the smoothed record's maximum. The quartic follows
# the skewed peak of these steps to within 0.02 point, where a parabola is 0.1 point off.
GRID = 2e-12
LOCATE_WIDTH = 100e-12
FIT_HALF_WIDTH = 80e-12
FIT_DEGREE = 4

# Step records span a few nanoseconds (5 ns in production trim). A record whose times are
# in the wrong unit, nanoseconds read as seconds say, would ask for terabytes of grid, so
# the span is checked before the grid is made.
SHORTEST_SPAN = 2 * FIT_HALF_WIDTH
LONGEST_SPAN = 1e-6


def uniform(time, value):
    """The record resampled linearly onto GRID from its first time point."""
    time, value = _checked(time, value, "uniform")
    span = time[-1] - time[0]
    if not SHORTEST_SPAN <= span <= LONGEST_SPAN:
        raise RecordSpanError(f"uniform: the record spans {span:.3g} s, where a step record spans "
                              f"{SHORTEST_SPAN:.3g} to {LONGEST_SPAN:.3g} s; are its times in another unit?")
    count = int(np.floor(span / GRID + 1e-6)) + 1
    grid = time[0] + GRID * np.arange(count)
    return grid, np.interp(grid, time, value)


def peak(time, value, start, stop):
    """Estimated maximum of a record between start and stop, from a fit around its highest point.

    The record is smoothed by a moving average of LOCATE_WIDTH only to find the highest
    point. The quartic is fitted to the unsmoothed record and its maximum is taken within
    the fitted span, so a record that still rises at stop reads its level there.
    """
    time, value = uniform(time, value)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    half = int(round(FIT_HALF_WIDTH / GRID))
    if inside.size < 2 * half + 1:
        raise MeasurementError("peak: the search span is shorter than the fit")
    width = int(round(LOCATE_WIDTH / GRID))
    smooth = np.convolve(value, np.ones(width) / width, mode="same")
    centre = inside[np.argmax(smooth[inside])]
    span = slice(max(centre - half, 0), min(centre + half + 1, time.size))
    offset = (time[span] - time[centre]) / FIT_HALF_WIDTH
    coefficients = np.polynomial.polynomial.polyfit(offset, value[span], FIT_DEGREE)
    fitted = np.polynomial.polynomial.polyval(np.linspace(offset[0], offset[-1], 401), coefficients)
    return fitted.max()


def overshoot(time, value, step_time, settle_window):
    """(peak - final) / (final - initial) of a step in either direction, as a fraction.

    initial is the mean before step_time, final the mean over the last settle_window
    seconds, and peak the estimate of peak() between step_time and the settled tail, in
    the direction of the step.
    """
    time, value = uniform(time, value)
    before = time < step_time
    tail = time >= time[-1] - settle_window
    if before.sum() < 2 or tail.sum() < 2 or time[-1] - settle_window <= step_time:
        raise MeasurementError("overshoot: the record needs points before the step and a settled tail after it")
    initial = value[before].mean()
    final = value[tail].mean()
    swing = final - initial
    if abs(swing) < 1e-9 * max(1.0, abs(initial)):
        raise MeasurementError("overshoot: the output did not move")
    direction = np.sign(swing)
    top = direction * peak(time, direction * value, step_time, time[-1] - settle_window)
    return max(0.0, (top - final) / swing)


def response(frequency, magnitude, reference_frequency):
    """-3 dB bandwidth (Hz) and peaking (dB, never below 0) of a magnitude response.

    The reference is the magnitude at reference_frequency, interpolated on a log axis.
    The bandwidth is the first crossing 3 dB below it above reference_frequency.
    """
    frequency, magnitude = _checked(frequency, magnitude, "response")
    if np.any(magnitude <= 0):
        raise MeasurementError("response: magnitudes must be positive")
    if not frequency[0] <= reference_frequency < frequency[-1]:
        raise MeasurementError("response: the reference frequency lies outside the sweep")
    decibels = 20 * np.log10(magnitude)
    logf = np.log10(frequency)
    reference = np.interp(np.log10(reference_frequency), logf, decibels)
    above = frequency >= reference_frequency
    low = np.nonzero(above & (decibels < reference - 3))[0]
    if low.size == 0:
        raise MeasurementError("response: the magnitude never falls 3 dB within the sweep")
    index = low[0]
    if index == 0 or not above[index - 1]:
        raise MeasurementError("response: already 3 dB down at the reference frequency")
    # linear interpolation of dB against log frequency between the two points around the crossing
    d0, d1 = decibels[index - 1], decibels[index]
    share = (reference - 3 - d0) / (d1 - d0)
    bandwidth = 10 ** (logf[index - 1] + share * (logf[index] - logf[index - 1]))
    peaking = max(0.0, decibels[above].max() - reference)
    return bandwidth, peaking


def eye_opening(time, value, bits, bit_time, start_bit, phases=64):
    """Inner eye height at the best sampling phase over the mean one-zero difference, in percent.

    bits[k] is sent from k * bit_time on. The record is sampled once a bit, from bit
    start_bit to the last whole bit, at each phase across a span of four bits, so a delay
    of up to three bits through the circuit is found. A closed eye gives a negative figure.
    """
    time, value = _checked(time, value, "eye_opening")
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or not set(np.unique(bits)) <= {0, 1}:
        raise MeasurementError("eye_opening: bits must be a sequence of 0 and 1")
    best = None
    for offset in np.arange(phases * 4) * bit_time / phases:
        index = np.arange(start_bit, bits.size)
        when = index * bit_time + offset
        keep = when <= time[-1]
        index, when = index[keep], when[keep]
        sent = bits[index]
        if (sent == 1).sum() < 4 or (sent == 0).sum() < 4:
            raise MeasurementError("eye_opening: too few ones or zeros in the record")
        sample = np.interp(when, time, value)
        ones, zeros = sample[sent == 1], sample[sent == 0]
        spread = ones.mean() - zeros.mean()
        if spread <= 0:
            continue
        opening = 100 * (ones.min() - zeros.max()) / spread
        best = opening if best is None else max(best, opening)
    if best is None:
        raise MeasurementError("eye_opening: no phase separates ones from zeros on average")
    return best


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, starting from a non-zero seed."""
    if not 0 < seed < 128:
        raise MeasurementError("prbs7: the seed must be 1 to 127")
    state, out = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out, dtype=int)
