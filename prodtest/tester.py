"""Seeded tester noise on simulated steps, and the production trim read through it."""

import numpy as np

from . import measure, trim

# Seed streams: one for the edge of a mismatch sample, one for the noise of each code
EDGE_STREAM = 0
NOISE_STREAM = 1


def generator(*parts):
    """A numpy generator seeded from non-negative integers, so every part changes the draw."""
    if not parts or any(int(part) != part or part < 0 for part in parts):
        raise measure.MeasurementError(f"tester: seeds must be non-negative integers, not {parts}")
    return np.random.default_rng([int(part) for part in parts])


def shaped_noise(count, spacing, frequency, psd, rng):
    """count samples, spacing apart, of Gaussian noise with the one-sided psd (V^2/Hz) at frequency."""
    return draw(noise_scale(count, spacing, frequency, psd), count, rng)


def noise_scale(count, spacing, frequency, psd):
    """Amplitude of each frequency bin that shapes white noise into the density.

    The density is interpolated linearly and taken as zero above the last frequency. The
    record is drawn four times as long as asked and cut, so the density is kept down to
    a quarter of the lowest frequency that the record itself resolves.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise measure.MeasurementError("shaped noise: need a density at two frequencies or more")
    if np.any(np.diff(frequency) <= 0) or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise measure.MeasurementError("shaped noise: the frequencies must rise and the density be finite and positive")
    if count < 2 or spacing <= 0:
        raise measure.MeasurementError("shaped noise: need two samples or more at a positive spacing")

    length = 1 << int(np.ceil(np.log2(4 * count)))
    bins = np.fft.rfftfreq(length, spacing)
    density = np.interp(bins, frequency, psd, right=0.0)
    density[0] = 0.0
    density[-1] = 0.0

    # Each bin k of irfft adds 4 |X_k|^2 / length^2 to the variance, which must equal the
    # density times the bin's width 1 / (length * spacing).
    return np.sqrt(density * length / spacing) / 2


def draw(scale, count, rng):
    """One record of count samples from the bin amplitudes of noise_scale.

    Only the bins up to the last non-zero one are drawn, which saves most of the time
    when the density stops far below the grid's Nyquist frequency.
    """
    used = np.nonzero(scale)[0][-1] + 1 if np.any(scale) else 0
    spectrum = np.zeros(scale.size, dtype=complex)
    spectrum[:used] = scale[:used] * (rng.standard_normal(used) + 1j * rng.standard_normal(used))
    return np.fft.irfft(spectrum, 2 * (scale.size - 1))[:count]


class NoisyTester:
    """Steps read as the tester reads them: the mean of averages records, each with the noise at its input.

    frequency and density are the circuit's own output noise at the tester (V/sqrt(Hz)).
    Averaging independent records divides the noise power by their number, so one
    noiseless step plus one seeded draw of the density divided by averages stands for
    the mean of averages noisy steps.
    """

    def __init__(self, frequency, density, averages=trim.AVERAGES, tester_noise=trim.TESTER_NOISE,
                 bandwidth=trim.TESTER_BANDWIDTH):
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
        if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
            raise measure.MeasurementError("noisy tester: need the circuit's density at two frequencies or more")
        if averages < 1 or bandwidth <= frequency[0]:
            raise measure.MeasurementError("noisy tester: need one average or more and a bandwidth above the density's start")
        within = frequency < bandwidth
        self.frequency = np.append(frequency[within], bandwidth)
        circuit = np.append(density[within] ** 2, np.interp(bandwidth, frequency, density ** 2))
        self.psd = (circuit + tester_noise ** 2 / bandwidth) / averages
        self.scales = {}

    def rms(self):
        """rms of the noise on one averaged record, from the density's integral."""
        return float(np.sqrt(np.sum(np.diff(self.frequency) * (self.psd[1:] + self.psd[:-1]) / 2)))

    def record(self, time, value, rng):
        """The record on the estimator's grid with one seeded draw of the averaged noise."""
        time, value = measure.uniform(time, value)
        if time.size not in self.scales:
            self.scales[time.size] = noise_scale(time.size, measure.GRID, self.frequency, self.psd)
        return time, value + draw(self.scales[time.size], time.size, rng)

    def overshoot(self, time, value, rng):
        noisy_time, noisy_value = self.record(time, value, rng)
        return measure.overshoot(noisy_time, noisy_value, trim.STEP_TIME, trim.SETTLE_WINDOW)

    def reader(self, *seed):
        """A trim reader whose noise at each code is fixed by the seed's parts and the code."""
        def read(time, value, code):
            return self.overshoot(time, value, generator(*seed, NOISE_STREAM, code))
        return read

    def spread(self, time, value, draws, seed):
        """Standard deviation of the overshoot read from one step over draws seeded draws."""
        readings = [self.overshoot(time, value, generator(seed, NOISE_STREAM, draw)) for draw in range(draws)]
        return float(np.std(readings, ddof=1))


def sample_edge(seed):
    """A stimulus ramp (0 to 100 %) drawn evenly within its tolerance, fixed by seed."""
    offset = generator(seed, EDGE_STREAM).uniform(-1, 1)
    return trim.STEP_EDGE + trim.STEP_EDGE_TOLERANCE * offset


def edges():
    """The nominal ramp (0 to 100 %) and both ends of its tolerance."""
    return trim.STEP_EDGE - trim.STEP_EDGE_TOLERANCE, trim.STEP_EDGE, trim.STEP_EDGE + trim.STEP_EDGE_TOLERANCE


def code_distance(kept, reference):
    """(largest distance, share one code away) of kept codes from the reference code."""
    kept = np.asarray(kept)
    if kept.ndim != 1 or kept.size == 0 or not np.all(np.isin(kept, list(trim.CODES))):
        raise measure.MeasurementError("code distance: need one kept code 0 to 7 or more")
    if reference not in trim.CODES:
        raise measure.MeasurementError(f"code distance: reference {reference} is not 0 to 7")
    distance = np.abs(kept - reference)
    return int(distance.max()), float(np.mean(distance == 1))

