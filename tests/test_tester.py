"""Known-answer tests of the seeded tester noise and the trials' code distance."""

import math

import numpy as np
import pytest

from prodtest import measure, tester, trim
from prodtest.measure import MeasurementError


def rms_over(frequency, psd):
    return math.sqrt(np.sum(np.diff(frequency) * (psd[1:] + psd[:-1]) / 2))


def draws(frequency, psd, count=2500, records=400, seed=7):
    rng = tester.generator(seed)
    return np.array([tester.shaped_noise(count, measure.GRID, frequency, psd, rng) for _ in range(records)])


# shaped noise

@pytest.mark.parametrize("corner_hz", [1e9, 4e9])
def test_noise_rms_matches_the_density_integral(corner_hz):
    # a one-pole density of 5 nV/sqrt(Hz), cut at 8 GHz; rms within 4 %
    frequency = np.logspace(6, np.log10(8e9), 400)
    psd = (5e-9) ** 2 / (1 + (frequency / corner_hz) ** 2)
    noise = draws(frequency, psd)
    assert noise.std() == pytest.approx(rms_over(frequency, psd), rel=0.04)


def test_noise_follows_the_density_shape():
    # the same power, low or high in frequency: the high one changes far more between samples
    frequency = np.linspace(1e6, 8e9, 800)
    low = np.where(frequency < 1e9, 1.0, 0.0) * 1e-17
    high = np.where(frequency > 7e9, 1.0, 0.0) * 1e-17
    slow, fast = draws(frequency, low), draws(frequency, high)
    assert slow.std() == pytest.approx(fast.std(), rel=0.1)
    assert np.diff(fast).std() > 5 * np.diff(slow).std()


def test_noise_repeats_with_its_seed():
    frequency = np.array([1e6, 8e9])
    psd = np.array([1e-17, 1e-17])
    first = tester.shaped_noise(1000, measure.GRID, frequency, psd, tester.generator(3, 1, 4))
    again = tester.shaped_noise(1000, measure.GRID, frequency, psd, tester.generator(3, 1, 4))
    other = tester.shaped_noise(1000, measure.GRID, frequency, psd, tester.generator(3, 1, 5))
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_garbled_density_fails():
    frequency = np.array([1e6, 1e9, 8e9])
    with pytest.raises(MeasurementError):
        tester.shaped_noise(100, measure.GRID, frequency, np.array([1e-17, -1e-17, 1e-17]), tester.generator(1))
    with pytest.raises(MeasurementError):
        tester.shaped_noise(100, measure.GRID, frequency[::-1], np.full(3, 1e-17), tester.generator(1))
    with pytest.raises(MeasurementError):
        tester.shaped_noise(100, measure.GRID, frequency, np.array([1e-17, math.nan, 1e-17]), tester.generator(1))
    with pytest.raises(MeasurementError):
        tester.generator(-1)


# the tester's noise and averages

def test_tester_rms_adds_its_own_noise_and_divides_by_the_averages():
    frequency = np.logspace(6, 10, 200)
    density = np.full(frequency.size, 2e-9)
    single = tester.NoisyTester(frequency, density, averages=1, tester_noise=0.3e-3, bandwidth=8e9)
    expected = math.sqrt((2e-9) ** 2 * (8e9 - 1e6) + 0.3e-3 ** 2 * (8e9 - 1e6) / 8e9)
    assert single.rms() == pytest.approx(expected, rel=1e-3)
    averaged = tester.NoisyTester(frequency, density, averages=16, tester_noise=0.3e-3, bandwidth=8e9)
    assert averaged.rms() == pytest.approx(expected / 4, rel=1e-3)


def step_record(zeta=0.6):
    time = np.arange(2501) * measure.GRID
    omega = 2 * math.pi * 2e9
    elapsed = np.clip(time - trim.STEP_TIME, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * elapsed) * (np.cos(damped * elapsed)
                                                       + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))
    return time, 4.5e-3 * response


def test_averaged_noisy_reading_spreads_as_the_square_root_of_the_averages():
    time, value = step_record()
    frequency = np.logspace(6, np.log10(8e9), 200)
    density = np.full(frequency.size, 3e-9)
    few = tester.NoisyTester(frequency, density, averages=64).spread(time, value, 200, 11)
    many = tester.NoisyTester(frequency, density, averages=1024).spread(time, value, 200, 11)
    assert few / many == pytest.approx(4, rel=0.2)


def test_noisy_reader_repeats_with_its_seed_and_code():
    time, value = step_record()
    noisy = tester.NoisyTester(np.array([1e6, 8e9]), np.array([3e-9, 3e-9]), averages=256)
    read = noisy.reader(12)
    assert read(time, value, 3) == noisy.reader(12)(time, value, 3)
    assert read(time, value, 3) != read(time, value, 4)
    expected = math.exp(-math.pi * 0.6 / 0.8)
    assert read(time, value, 3) == pytest.approx(expected, abs=0.01)


def test_noisy_tester_refuses_a_record_in_nanoseconds():
    time, value = step_record()
    noisy = tester.NoisyTester(np.array([1e6, 8e9]), np.array([3e-9, 3e-9]), averages=256)
    with pytest.raises(measure.RecordSpanError):
        noisy.reader(12)(time * 1e9, value, 3)


def test_sample_edge_stays_within_its_tolerance():
    sampled = [tester.sample_edge(seed) for seed in range(200)]
    assert min(sampled) >= trim.STEP_EDGE - trim.STEP_EDGE_TOLERANCE
    assert max(sampled) <= trim.STEP_EDGE + trim.STEP_EDGE_TOLERANCE
    assert max(sampled) - min(sampled) > 1.6 * trim.STEP_EDGE_TOLERANCE
    assert tester.sample_edge(5) == tester.sample_edge(5)
    ramps = tester.edges()
    assert [trim.RAMP_SHARE_20_80 * ramp for ramp in ramps] == pytest.approx([35e-12, 50e-12, 65e-12])


def test_edge_is_the_ramp_of_the_quoted_rise_time():
    # a linear ramp passes 20 to 80 % in 0.6 of its length: 50 ps quoted is an 83 ps ramp
    assert trim.STEP_EDGE == pytest.approx(83.33e-12, rel=1e-4)
    assert trim.STEP_EDGE_TOLERANCE == pytest.approx(25e-12)
    time = np.linspace(0, 2 * trim.STEP_EDGE, 20001)
    ramp = np.clip(time / trim.STEP_EDGE, 0, 1)
    rise = np.interp(0.8, ramp[ramp < 1], time[ramp < 1]) - np.interp(0.2, ramp[ramp < 1], time[ramp < 1])
    assert rise == pytest.approx(trim.RISE_TIME, rel=1e-3)
    assert f"{{{trim.STEP_TIME:g}+edge}}" in trim.step_drive()[1]
    assert trim.step_drive()[0] == f".param edge={trim.STEP_EDGE:g}"


# trials

def test_code_distance_of_known_trials():
    assert tester.code_distance([3, 3, 4, 2, 3], 3) == (1, pytest.approx(0.4))
    assert tester.code_distance([3, 5, 3, 3], 3) == (2, 0.0)
    assert tester.code_distance([0, 0, 1], 1) == (1, pytest.approx(2 / 3))


def test_garbled_trials_fail():
    with pytest.raises(MeasurementError):
        tester.code_distance([], 3)
    with pytest.raises(MeasurementError):
        tester.code_distance([3, 8], 3)
    with pytest.raises(MeasurementError):
        tester.code_distance([3, 3], -1)


def test_noise_share_at_the_local_slope():
    overshoots = {code: 0.02 * code for code in range(8)}
    peakings = dict(enumerate([0.0, 0.1, 0.3, 0.6, 1.0, 1.5, 2.1, 2.8]))
    # between codes 3 and 4 the peaking rises 0.4 dB in 2 points: 3 x 0.5 point x 0.2 dB
    assert trim.noise_share(0.005, overshoots, peakings, 0.07) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        trim.noise_share(0.005, overshoots, peakings, 0.2)
