"""Known-answer tests of the project's measurements and the trim rule."""

import math

import numpy as np
import pytest

from prodtest import measure, spice, trim
from prodtest.measure import MeasurementError


def second_order_step(zeta, natural_hz, time, step_time):
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - zeta ** 2)
    t = np.clip(time - step_time, 0, None)
    response = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    return np.where(time < step_time, 0.0, response)


# step overshoot

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_overshoot_of_second_order_step(zeta):
    time = np.linspace(0, 5e-9, 20001)
    value = 0.4 + 0.01 * second_order_step(zeta, 2e9, time, 0.5e-9)
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert measure.overshoot(time, value, 0.5e-9, 1e-9) == pytest.approx(expected, rel=0.02)


def test_overshoot_of_falling_step_has_the_same_size():
    time = np.linspace(0, 5e-9, 20001)
    rising = 0.4 + 0.01 * second_order_step(0.5, 2e9, time, 0.5e-9)
    falling = 0.4 - 0.01 * second_order_step(0.5, 2e9, time, 0.5e-9)
    assert measure.overshoot(time, falling, 0.5e-9, 1e-9) == pytest.approx(measure.overshoot(time, rising, 0.5e-9, 1e-9), rel=1e-6)
    assert measure.overshoot(time, falling, 0.5e-9, 1e-9) == pytest.approx(0.163, abs=0.003)


def test_step_swing_of_a_falling_step_is_negative():
    time = np.linspace(0, 5e-9, 5001)
    value = 0.7 - 0.004 * (time >= 0.5e-9) * (1 - np.exp(-(time - 0.5e-9) / 100e-12))
    assert measure.step_swing(time, value, 0.5e-9, 1e-9) == pytest.approx(-0.004, rel=1e-6)
    assert measure.step_swing(time, 2 * value, 0.5e-9, 1e-9) == pytest.approx(-0.008, rel=1e-6)


def test_step_swing_without_a_settled_tail_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasurementError):
        measure.step_swing(time, np.ones_like(time), 0.5e-9, 1e-9)
    with pytest.raises(MeasurementError):
        measure.step_swing(time, np.full_like(time, np.nan), 0.2e-9, 0.2e-9)


def test_overshoot_of_first_order_step_is_zero():
    time = np.linspace(0, 5e-9, 5001)
    value = np.where(time < 0.5e-9, 0, 1 - np.exp(-(time - 0.5e-9) / 0.1e-9))
    assert measure.overshoot(time, value, 0.5e-9, 1e-9) == pytest.approx(0, abs=1e-9)


# frequency response

def test_single_pole_bandwidth():
    frequency = np.logspace(6, 11, 501)
    magnitude = 800 / np.sqrt(1 + (frequency / 1.5e9) ** 2)
    bandwidth, peaking = measure.response(frequency, magnitude, 10e6)
    assert bandwidth == pytest.approx(1.5e9, rel=0.01)
    assert peaking == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_second_order_peaking_and_bandwidth(zeta):
    natural = 2e9
    frequency = np.logspace(6, 11, 2001)
    ratio = frequency / natural
    magnitude = 1 / np.sqrt((1 - ratio ** 2) ** 2 + (2 * zeta * ratio) ** 2)
    bandwidth, peaking = measure.response(frequency, magnitude, 10e6)
    expected_peak = 20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2)))
    expected_bandwidth = natural * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    assert peaking == pytest.approx(expected_peak, abs=0.02)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.01)


def test_response_never_down_3_db_fails():
    frequency = np.logspace(6, 9, 100)
    with pytest.raises(MeasurementError):
        measure.response(frequency, np.ones_like(frequency), 10e6)


# eye opening

def held_bits(levels, bit_time, delay, points=40):
    time = np.arange(len(levels) * points) * bit_time / points
    index = np.floor((time - delay) / bit_time).astype(int)
    value = np.where(index >= 0, np.asarray(levels)[np.clip(index, 0, None)], levels[0])
    return time, value


@pytest.mark.parametrize("delay_bits", [0.0, 1.3, 2.7])
def test_eye_of_known_pattern(delay_bits):
    bits = measure.prbs7(127)
    # a one after a zero reaches only 0.9, a zero after a one stays at 0.05
    levels = [(0.9 if index and not bits[index - 1] else 1.0) if bit else (0.05 if index and bits[index - 1] else 0.0)
              for index, bit in enumerate(bits)]
    time, value = held_bits(levels, 800e-12, delay_bits * 800e-12)
    ones = np.array([level for level, bit in zip(levels, bits) if bit][8:])
    zeros = np.array([level for level, bit in zip(levels, bits) if not bit][8:])
    expected = 100 * (0.9 - 0.05) / (ones.mean() - zeros.mean())
    eye = measure.eye_opening(time, value, bits, 800e-12, 8)
    assert eye == pytest.approx(expected, rel=0.03)
    assert 88 < eye < 96


def test_eye_of_inverted_output_is_not_open():
    bits = measure.prbs7(127)
    time, value = held_bits([1.0 - bit for bit in bits], 800e-12, 0)
    try:
        eye = measure.eye_opening(time, value, bits, 800e-12, 8)
    except MeasurementError:
        return
    assert eye < 0


def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert list(bits[:127]) == list(bits[127:])
    assert bits[:127].sum() == 64


# trim rule

def test_rule_keeps_last_code_within_target():
    assert trim.pick({0: 0.02, 1: 0.04, 2: 0.07, 3: 0.09, 4: 0.12, 5: 0.15, 6: 0.18, 7: 0.2}, 0.10) == (3, True)


def test_rule_in_falling_order_keeps_code_0_unmet():
    assert trim.pick({0: 0.2, 1: 0.18, 2: 0.15, 3: 0.12, 4: 0.09, 5: 0.07, 6: 0.04, 7: 0.02}, 0.10) == (0, False)


def test_rule_with_code_0_above_target():
    assert trim.pick({code: 0.11 + 0.01 * code for code in range(8)}, 0.10) == (0, False)


def test_rule_stops_at_first_code_above_target():
    overshoots = {0: 0.02, 1: 0.11, 2: 0.05, 3: 0.06, 4: 0.07, 5: 0.08, 6: 0.09, 7: 0.095}
    assert trim.pick(overshoots, 0.10) == (0, True)


def test_rule_with_every_code_far_within_target_is_out_of_range():
    # code 7 at 7 % is 3 points under a 10 % target, three steps of 1 point
    assert trim.pick({code: 0.01 * code for code in range(8)}, 0.10) == (7, False)


def test_rule_keeps_code_7_within_one_step_of_target():
    overshoots = {0: 0.02, 1: 0.03, 2: 0.04, 3: 0.05, 4: 0.06, 5: 0.07, 6: 0.08, 7: 0.095}
    assert trim.pick(overshoots, 0.10) == (7, True)


# The top step is the one from code 6 to 7. Each case below has a mean step over all
# codes on the other side of the margin, and the margin lies between half and twice the
# top step, so a mean, a halved or a doubled step, or a step of the wrong sign all fail.

def test_rule_top_step_larger_than_mean_step():
    overshoots = {0: 0.010, 1: 0.011, 2: 0.012, 3: 0.013, 4: 0.014, 5: 0.015, 6: 0.040, 7: 0.080}
    # top step 4 points, margin 3 points, mean step 1 point
    assert trim.pick(overshoots, 0.11) == (7, True)


def test_rule_top_step_smaller_than_mean_step():
    overshoots = {0: 0.0, 1: 0.02, 2: 0.04, 3: 0.06, 4: 0.08, 5: 0.09, 6: 0.095, 7: 0.097}
    # top step 0.2 point, margin 1.3 points, mean step 1.4 points
    assert trim.pick(overshoots, 0.11) == (7, False)


def test_rule_margin_between_top_step_and_twice_it():
    overshoots = {0: 0.0, 1: 0.01, 2: 0.02, 3: 0.03, 4: 0.04, 5: 0.05, 6: 0.06, 7: 0.08}
    # top step 2 points, margin 3 points
    assert trim.pick(overshoots, 0.11) == (7, False)


def test_rule_falling_top_step_is_out_of_range():
    overshoots = {0: 0.02, 1: 0.03, 2: 0.04, 3: 0.05, 4: 0.06, 5: 0.07, 6: 0.09, 7: 0.085}
    assert trim.pick(overshoots, 0.09) == (7, False)
    assert trim.pick({**overshoots, 6: 0.085, 7: 0.09}, 0.09) == (7, True)


def test_rule_out_of_range_measures_every_code():
    asked = []

    def tester(code):
        asked.append(code)
        return 0.01 * code

    assert trim.pick(tester, 0.10) == (7, False)
    assert asked == list(range(8))


def test_rule_measures_no_code_past_the_first_above():
    asked = []

    def tester(code):
        asked.append(code)
        return 0.03 * code

    assert trim.pick(tester, 0.10) == (3, True)
    assert asked == [0, 1, 2, 3, 4]


def test_trim_pin_bits():
    assert [trim.bits(code) for code in (0, 1, 4, 6, 7)] == [(0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 1, 0), (1, 1, 1)]


# overshoot target from the peaking at every code

LINEAR_RISE = {code: 0.02 * code for code in range(8)}
GROWING_PEAKING = dict(enumerate([0.0, 0.1, 0.3, 0.6, 1.0, 1.5, 2.1, 2.8]))


def test_residual_share_of_an_even_spread_over_one_step():
    top, step = 1.0, 0.4
    spread = np.linspace(top - step, top, 100001)
    assert trim.RESIDUAL_SHARE == pytest.approx(0.366, abs=0.001)
    assert spread.mean() + 3 * spread.std() == pytest.approx(top + trim.RESIDUAL_SHARE * step, abs=1e-4)


def test_peaking_interpolated_at_the_target():
    top, step = trim.peaking_at(0.07, LINEAR_RISE, GROWING_PEAKING)
    assert top == pytest.approx(0.8)
    assert step == pytest.approx(0.4)
    assert trim.peaking_at(0.06, LINEAR_RISE, GROWING_PEAKING) == pytest.approx((0.6, 0.4))


def test_highest_target_of_growing_peaking():
    expected = 0.08 + (0.2 - trim.RESIDUAL_SHARE * 0.5) / 25
    target = trim.highest_target(LINEAR_RISE, GROWING_PEAKING, 1.2)
    assert target == pytest.approx(expected, rel=1e-9)
    top, step = trim.peaking_at(target, LINEAR_RISE, GROWING_PEAKING)
    assert top + trim.RESIDUAL_SHARE * step == pytest.approx(1.2)


def test_highest_target_where_the_step_jumps():
    peakings = dict(enumerate([0.0, 0.1, 0.2, 0.3, 0.4, 1.0, 1.6, 2.2]))
    # the figure is 0.36 just below code 4 and 0.62 at code 4
    assert trim.highest_target(LINEAR_RISE, peakings, 0.5) == pytest.approx(0.08)


def test_highest_target_takes_the_first_crossing_in_either_order():
    early = dict(enumerate([0.0, 0.6, 1.4, 0.2, 0.3, 0.4, 0.5, 0.6]))
    late = dict(enumerate([0.0, 0.05, 0.1, 0.15, 0.2, 0.6, 1.4, 2.2]))
    # early crosses within codes 1 to 2, late within codes 5 to 6
    assert trim.highest_target(LINEAR_RISE, early, 1.0) == pytest.approx(0.02 + (1.0 - 0.6 - trim.RESIDUAL_SHARE * 0.8) / 40)
    assert trim.highest_target(LINEAR_RISE, late, 1.0) == pytest.approx(0.10 + (1.0 - 0.6 - trim.RESIDUAL_SHARE * 0.8) / 40)


def test_highest_target_never_reached_is_code_7():
    flat = {code: 0.01 * code for code in range(8)}
    assert trim.highest_target(LINEAR_RISE, flat, 1.2) == pytest.approx(0.14)


def test_target_with_garbled_tables_fails():
    with pytest.raises(MeasurementError):
        trim.highest_target({0: 0.01, 1: 0.02}, GROWING_PEAKING)
    with pytest.raises(MeasurementError):
        trim.highest_target({**LINEAR_RISE, 3: math.nan}, GROWING_PEAKING)
    with pytest.raises(MeasurementError):
        trim.highest_target({**LINEAR_RISE, 5: 0.07}, GROWING_PEAKING)
    with pytest.raises(MeasurementError):
        trim.peaking_at(0.15, LINEAR_RISE, GROWING_PEAKING)
    with pytest.raises(MeasurementError):
        trim.peaking_at(-0.01, LINEAR_RISE, GROWING_PEAKING)


def test_path_target_maps_the_target_between_the_bracketing_codes():
    # the path reads 0.9 of the step's overshoot at code 3 and 0.8 at code 4
    at_out = dict(enumerate([0.01, 0.03, 0.05, 0.08, 0.11, 0.13, 0.15, 0.17]))
    through_path = {code: value * (0.9 if code <= 3 else 0.8) for code, value in at_out.items()}
    assert trim.path_target(at_out, through_path, 0.09) == pytest.approx(0.072 + (0.088 - 0.072) / 3)
    assert trim.path_target(at_out, through_path, 0.08) == pytest.approx(0.072)


def test_path_target_with_garbled_readings_fails():
    with pytest.raises(MeasurementError):
        trim.path_target(LINEAR_RISE, {0: 0.01}, 0.05)
    with pytest.raises(MeasurementError):
        trim.path_target(LINEAR_RISE, {**LINEAR_RISE, 2: math.nan}, 0.05)
    with pytest.raises(MeasurementError):
        trim.path_target({**LINEAR_RISE, 4: 0.01}, LINEAR_RISE, 0.05)
    with pytest.raises(MeasurementError):
        trim.path_target(LINEAR_RISE, LINEAR_RISE, 0.5)


# missing or garbled input

def test_rule_with_a_missing_code_fails():
    with pytest.raises(MeasurementError):
        trim.pick({0: 0.02, 1: 0.04}, 0.10)


def test_rule_with_nan_fails():
    with pytest.raises(MeasurementError):
        trim.pick({code: math.nan for code in range(8)}, 0.10)


def test_garbled_waveforms_fail():
    time = np.linspace(0, 5e-9, 100)
    value = np.ones_like(time)
    value[40] = math.nan
    with pytest.raises(MeasurementError):
        measure.overshoot(time, value, 0.5e-9, 1e-9)
    with pytest.raises(MeasurementError):
        measure.overshoot(time, value[:50], 0.5e-9, 1e-9)
    with pytest.raises(MeasurementError):
        measure.overshoot(time[::-1], np.ones_like(time), 0.5e-9, 1e-9)
    with pytest.raises(MeasurementError):
        measure.overshoot(time, np.ones_like(time), 0.5e-9, 1e-9)


def test_missing_and_garbled_wrdata_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        spice.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-12 x\n")
    with pytest.raises(MeasurementError):
        spice.read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-12 2\n")
    with pytest.raises(MeasurementError):
        spice.read_wrdata(short)
    complex_file = tmp_path / "ac.txt"
    complex_file.write_text("".join(f"{1e6 * (k + 1)} {k} {-k}\n" for k in range(10)))
    with pytest.raises(MeasurementError):
        spice.read_wrdata(complex_file)
    frequency, value = spice.read_wrdata(complex_file, complex_values=True)
    assert value[3] == 3 - 3j


def test_failed_simulation_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nr1 a 0 1k\nxq a b nosuchcell\n.op\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck)


# open ngspice session

def divider_deck(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\n.param top=1k\nv1 a 0 1\nr1 a b {top}\nr2 b 0 1k\n.end\n")
    return deck


def test_session_keeps_the_circuit_across_commands(tmp_path):
    with spice.Session(divider_deck(tmp_path)) as session:
        assert "v(b) = 5.0000" in session.command("op", "print v(b)")
        assert "v(b) = 2.5000" in session.command("alterparam top=3k", "reset", "op", "print v(b)")
    assert "alterparam top=3k" in (tmp_path / "divider.log").read_text()


def test_session_with_a_bad_command_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        with spice.Session(divider_deck(tmp_path)) as session:
            session.command("op", "nosuchcommand")


def test_session_with_a_missing_vector_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        with spice.Session(divider_deck(tmp_path)) as session:
            session.command("op", "print v(nosuchnode)")


def test_session_that_ends_early_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        with spice.Session(divider_deck(tmp_path)) as session:
            session.command("quit")


def test_session_on_a_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nr1 a 0 1k\nxq a b nosuchcell\n.end\n")
    with pytest.raises(spice.SimulationError):
        with spice.Session(deck) as session:
            session.command("op")


# peak estimate under noise

def noisy_step(zeta, seed, rms, points=2501):
    time = np.linspace(0, 5e-9, points)
    clean = 0.4 + 0.01 * second_order_step(zeta, 2e9, time, 0.5e-9)
    noise = np.random.default_rng(seed).normal(0, rms, time.size)
    return time, clean, clean + noise


@pytest.mark.parametrize("seed", range(5))
def test_noisy_step_reads_its_noiseless_overshoot(seed):
    # white noise of 0.5 % of the step on each 2 ps sample: the raw maximum of the same
    # record reads 0.6 point high or more, the estimate within 0.3 point
    time, clean, noisy = noisy_step(0.6, seed, 5e-5)
    expected = math.exp(-math.pi * 0.6 / math.sqrt(1 - 0.36))
    assert measure.overshoot(time, clean, 0.5e-9, 1e-9) == pytest.approx(expected, abs=2e-4)
    assert measure.overshoot(time, noisy, 0.5e-9, 1e-9) == pytest.approx(expected, abs=3e-3)
    after = time >= 0.5e-9
    raw = (noisy[after].max() - noisy[time >= 4e-9].mean()) / 0.01
    assert raw > expected + 0.006


def test_peak_estimate_follows_a_skewed_peak():
    # a step of a sharp second-order pair, 1.6 % peak, read within 0.02 point of its maximum
    time = np.linspace(0, 5e-9, 5001)
    value = second_order_step(0.3, 1.2e9, time, 0.5e-9) + second_order_step(0.8, 6e9, time, 0.5e-9)
    after = time >= 0.5e-9
    assert measure.peak(time, value, 0.5e-9, 4e-9) == pytest.approx(value[after].max(), abs=2e-4)


def test_peak_of_a_rising_record_is_its_level_at_the_end_of_the_search():
    time = np.linspace(0, 5e-9, 2501)
    value = time / 5e-9
    assert measure.peak(time, value, 0.5e-9, 4e-9) == pytest.approx(0.8 + 0.016, abs=0.002)


def test_uniform_grid_keeps_a_uniform_record():
    time = np.arange(2501) * measure.GRID
    value = np.sin(time * 3e9)
    grid, again = measure.uniform(time, value)
    assert np.array_equal(grid, time)
    assert np.array_equal(again, value)


def test_garbled_peak_records_fail():
    time, clean, _ = noisy_step(0.6, 0, 0)
    with pytest.raises(MeasurementError):
        measure.peak(time, clean, 0.5e-9, 0.6e-9)
    garbled = clean.copy()
    garbled[700] = math.inf
    with pytest.raises(MeasurementError):
        measure.overshoot(time, garbled, 0.5e-9, 1e-9)
    with pytest.raises(MeasurementError):
        measure.overshoot(time[:20], clean[:20], 0.5e-9, 1e-9)


def test_record_in_the_wrong_time_unit_is_refused_before_resampling():
    # a 5 ns step whose times were written in nanoseconds and read as seconds would ask
    # for 2.5e12 grid points
    time, clean, _ = noisy_step(0.6, 0, 0)
    with pytest.raises(measure.RecordSpanError, match="another unit"):
        measure.uniform(time * 1e9, clean)
    with pytest.raises(measure.RecordSpanError):
        measure.overshoot(time * 1e9, clean, 0.5, 1)
    with pytest.raises(measure.RecordSpanError):
        measure.uniform(time * 1e-9, clean)
    assert issubclass(measure.RecordSpanError, MeasurementError)


def test_distinct_times_drops_a_repeated_point_and_keeps_its_last_value():
    time, value = spice.distinct_times([0, 1, 1, 2], [5, 6, 7, 8])
    assert list(time) == [0, 1, 2]
    assert list(value) == [5, 7, 8]


def test_distinct_times_leaves_a_falling_time_for_the_measurement_to_refuse():
    time, value = spice.distinct_times(np.arange(10.0)[[0, 1, 2, 4, 3, 5, 6, 7, 8, 9]], np.arange(10.0))
    assert time.size == 10
    with pytest.raises(MeasurementError):
        measure.step_swing(time, value, 2.5, 2)


def test_distinct_times_of_unequal_arrays_fails():
    with pytest.raises(MeasurementError):
        spice.distinct_times([0, 1, 2], [0, 1])
