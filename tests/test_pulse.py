import math

import numpy as np
import pytest
from scipy.optimize import brentq

from pixelfront.pulse import measure_pulse

TAU = 100e-9
AMPLITUDE = 0.2
BASELINE = 0.6
ARRIVAL = 1e-6


def cr_rc(time, start, tau, height):
    """height (t'/tau) exp(1 - t'/tau) from start on, zero before; peaks at start + tau."""
    s = np.clip((time - start) / tau, 0, None)
    return height * s * np.exp(1 - s)


def record(step, end=4e-6, arrival=ARRIVAL):
    time = np.arange(0, end, step)
    return time, BASELINE + cr_rc(time, arrival, TAU, AMPLITUDE)


def return_after(fraction):
    """Time after arrival at which the CR-RC pulse falls back to fraction of its peak."""
    return TAU * brentq(lambda s: s * math.exp(1 - s) - fraction, 1, 50)


# coarse and fine sampling, with the arrival off the grid by various amounts
@pytest.mark.parametrize("step, time_tolerance, amplitude_tolerance, return_tolerance", [
    (20e-9, 2e-9, 2e-3, 1e-9),
    (0.5e-9, 0.01e-9, 1e-6, 0.01e-9),
])
@pytest.mark.parametrize("offset", [0.0, 0.13, 0.5, 0.77])
def test_cr_rc_pulse(step, time_tolerance, amplitude_tolerance, return_tolerance, offset):
    arrival = ARRIVAL + offset * step
    time, voltage = record(step, arrival=arrival)
    pulse = measure_pulse(time, voltage, arrival)
    assert pulse.baseline == pytest.approx(BASELINE, abs=1e-12)
    assert pulse.amplitude == pytest.approx(AMPLITUDE, rel=amplitude_tolerance)
    assert pulse.peaking_time == pytest.approx(TAU, abs=time_tolerance)
    assert pulse.peak_time == pytest.approx(arrival + TAU, abs=time_tolerance)
    assert pulse.undershoot == 0
    assert pulse.overshoot == 0
    assert pulse.return_time == pytest.approx(arrival + return_after(0.01), abs=return_tolerance)


def test_peak_between_coarse_samples_is_interpolated():
    # the arrival half a step off the grid puts the two samples nearest the peak 10 ns either side of it
    step = 20e-9
    arrival = ARRIVAL + step / 2
    time, voltage = record(step, arrival=arrival)
    nearest = time[np.argmax(voltage)] - arrival
    assert abs(nearest - TAU) == pytest.approx(step / 2)
    assert measure_pulse(time, voltage, arrival).peaking_time == pytest.approx(TAU, abs=1e-9)


def test_return_fraction_is_the_callers():
    time, voltage = record(0.5e-9)
    pulse = measure_pulse(time, voltage, ARRIVAL, return_fraction=0.05)
    assert pulse.return_time == pytest.approx(ARRIVAL + return_after(0.05), abs=0.01e-9)
    assert pulse.return_time < measure_pulse(time, voltage, ARRIVAL).return_time


def test_record_ending_before_the_return():
    time, voltage = record(0.5e-9, end=ARRIVAL + 500e-9)
    pulse = measure_pulse(time, voltage, ARRIVAL)
    assert pulse.return_time == math.inf
    assert pulse.amplitude == pytest.approx(AMPLITUDE, rel=1e-6)


def test_baseline_window():
    time, voltage = record(1e-9)
    voltage[time < 0.3e-6] += 0.05
    everything = measure_pulse(time, voltage, ARRIVAL)
    early = np.count_nonzero(time < 0.3e-6) / np.count_nonzero(time < ARRIVAL)
    assert everything.baseline == pytest.approx(BASELINE + 0.05 * early, abs=1e-12)
    assert everything.amplitude == pytest.approx(AMPLITUDE - 0.05 * early, rel=1e-5)

    windowed = measure_pulse(time, voltage, ARRIVAL, baseline_window=0.5e-6)
    assert windowed.baseline == pytest.approx(BASELINE, abs=1e-12)
    assert windowed.amplitude == pytest.approx(AMPLITUDE, rel=1e-6)


# a slow negative lobe that starts once the pulse has died away, then a small late bump
LOBE_START = ARRIVAL + 1e-6
LOBE_TAU = 300e-9
LOBE_DEPTH = 0.08 * AMPLITUDE
BUMP_START = ARRIVAL + 5e-6
BUMP_HEIGHT = 0.03 * AMPLITUDE


@pytest.mark.parametrize("step, tolerance", [(20e-9, 5e-4), (0.5e-9, 2e-4)])
def test_undershoot_of_a_slow_lobe(step, tolerance):
    time, voltage = record(step, end=11e-6)
    voltage -= cr_rc(time, LOBE_START, LOBE_TAU, LOBE_DEPTH)
    pulse = measure_pulse(time, voltage, ARRIVAL)
    assert pulse.undershoot == pytest.approx(0.08, abs=tolerance)
    assert pulse.overshoot == 0
    assert pulse.amplitude == pytest.approx(AMPLITUDE, rel=2e-3)
    assert pulse.return_time == pytest.approx(ARRIVAL + return_after(0.01), abs=1e-9)


@pytest.mark.parametrize("step, tolerance", [(20e-9, 5e-4), (0.5e-9, 2e-4)])
def test_overshoot_after_the_return(step, tolerance):
    time, voltage = record(step, end=11e-6)
    voltage -= cr_rc(time, LOBE_START, LOBE_TAU, LOBE_DEPTH)
    voltage += cr_rc(time, BUMP_START, LOBE_TAU, BUMP_HEIGHT)
    pulse = measure_pulse(time, voltage, ARRIVAL)
    assert pulse.overshoot == pytest.approx(0.03, abs=tolerance)
    assert pulse.undershoot == pytest.approx(0.08, abs=tolerance)


def test_tail_above_the_baseline_before_the_return_is_no_overshoot():
    # a second, smaller pulse on the tail before the signal has come down through the baseline
    time, voltage = record(0.5e-9, end=6e-6)
    voltage += cr_rc(time, ARRIVAL + 2e-6, TAU, 0.25 * AMPLITUDE)
    pulse = measure_pulse(time, voltage, ARRIVAL)
    assert pulse.overshoot == 0
    assert pulse.amplitude == pytest.approx(AMPLITUDE, rel=1e-6)


@pytest.mark.parametrize("heights, later", [((0.3, 0.12), False), ((0.12, 0.3), True)])
def test_higher_of_two_peaks_in_either_order(heights, later):
    time = np.arange(0, 5e-6, 1e-9)
    second = ARRIVAL + 1.5e-6
    voltage = BASELINE + cr_rc(time, ARRIVAL, TAU, heights[0]) + cr_rc(time, second, TAU, heights[1])
    pulse = measure_pulse(time, voltage, ARRIVAL)
    assert pulse.amplitude == pytest.approx(0.3, rel=1e-5)
    assert pulse.peak_time == pytest.approx((second if later else ARRIVAL) + TAU, abs=0.02e-9)


@pytest.mark.parametrize("depths", [(0.05, 0.12), (0.12, 0.05)])
def test_deeper_of_two_lobes_in_either_order(depths):
    time, voltage = record(1e-9, end=8e-6)
    voltage -= cr_rc(time, LOBE_START, LOBE_TAU, depths[0] * AMPLITUDE)
    voltage -= cr_rc(time, LOBE_START + 3e-6, LOBE_TAU, depths[1] * AMPLITUDE)
    assert measure_pulse(time, voltage, ARRIVAL).undershoot == pytest.approx(0.12, abs=2e-4)


@pytest.mark.parametrize("heights", [(0.01, 0.025), (0.025, 0.01)])
def test_higher_of_two_overshoots_in_either_order(heights):
    time, voltage = record(1e-9, end=11e-6)
    voltage -= cr_rc(time, LOBE_START, LOBE_TAU, LOBE_DEPTH)
    voltage += cr_rc(time, BUMP_START, LOBE_TAU, heights[0] * AMPLITUDE)
    voltage += cr_rc(time, BUMP_START + 3e-6, LOBE_TAU, heights[1] * AMPLITUDE)
    assert measure_pulse(time, voltage, ARRIVAL).overshoot == pytest.approx(0.025, abs=2e-4)


def test_noisy_pulse():
    rng = np.random.default_rng(20240)
    time, voltage = record(1e-9)
    voltage += rng.normal(0, 1e-3, voltage.size)
    pulse = measure_pulse(time, voltage, ARRIVAL, baseline_window=0.8e-6)
    assert pulse.baseline == pytest.approx(BASELINE, abs=2e-4)
    assert pulse.amplitude == pytest.approx(AMPLITUDE, abs=4e-3)
    assert pulse.peaking_time == pytest.approx(TAU, abs=10e-9)


# bad input
TIME, VOLTAGE = record(10e-9)


@pytest.mark.parametrize("time, voltage, message", [
    (None, VOLTAGE, "time is missing"),
    (TIME, None, "voltage is missing"),
    ([], [], "empty"),
    (TIME, VOLTAGE[:-1], "samples"),
    (TIME, np.where(TIME == TIME[40], np.nan, VOLTAGE), "non-finite"),
    (np.where(TIME == TIME[-1], np.inf, TIME), VOLTAGE, "non-finite"),
    (np.where(TIME == TIME[150], TIME[149], TIME), VOLTAGE, "strictly increasing"),
    (TIME[::-1], VOLTAGE, "strictly increasing"),
    (TIME, 2 * BASELINE - VOLTAGE, "no positive peak"),
    (TIME, np.full(TIME.size, BASELINE), "no positive peak"),
])
def test_bad_record_fails(time, voltage, message):
    with pytest.raises(ValueError, match=message):
        measure_pulse(time, voltage, ARRIVAL)


@pytest.mark.parametrize("arrival", [TIME[0], TIME[0] - 1e-9])
def test_no_samples_before_the_arrival_fails(arrival):
    with pytest.raises(ValueError, match="before the arrival"):
        measure_pulse(TIME, VOLTAGE, arrival)


@pytest.mark.parametrize("arrival", [TIME[-1], TIME[-1] + 1e-9])
def test_no_samples_after_the_arrival_fails(arrival):
    with pytest.raises(ValueError, match="after the arrival"):
        measure_pulse(TIME, VOLTAGE, arrival)


def test_empty_baseline_window_fails():
    with pytest.raises(ValueError, match="before the arrival"):
        measure_pulse(TIME, VOLTAGE, ARRIVAL + 1e-9, baseline_window=0.5e-9)


def test_record_ending_on_the_rise_fails():
    time, voltage = record(1e-9, end=ARRIVAL + 60e-9)
    with pytest.raises(ValueError, match="before the pulse has peaked"):
        measure_pulse(time, voltage, ARRIVAL)


@pytest.mark.parametrize("settings", [
    {"return_fraction": 0}, {"return_fraction": 1}, {"return_fraction": math.nan},
    {"baseline_window": 0}, {"baseline_window": -1e-7}, {"baseline_window": math.inf},
])
def test_bad_settings_fail(settings):
    with pytest.raises(ValueError):
        measure_pulse(TIME, VOLTAGE, ARRIVAL, **settings)


def test_arrival_not_finite_fails():
    with pytest.raises(ValueError, match="arrival"):
        measure_pulse(TIME, VOLTAGE, math.nan)
