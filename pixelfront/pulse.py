import math
from dataclasses import dataclass

import numpy as np

from pixelfront.arrays import finite_vector


@dataclass
class Pulse:
    """What measure_pulse finds on one pulse, in seconds and volts; see measure_pulse."""
    baseline: float
    amplitude: float
    peak_time: float
    peaking_time: float
    undershoot: float
    overshoot: float
    return_time: float


def measure_pulse(time, voltage, arrival, baseline_window=None, return_fraction=0.01):
    """Baseline, peak and tail of one positive-going pulse sampled at the given times.

    baseline: mean of the samples at arrival - baseline_window <= t < arrival, or of all
    samples before arrival when baseline_window is None.
    peak_time, amplitude: vertex of the parabola through the largest sample after arrival
    and its two neighbours; amplitude is the vertex voltage minus the baseline.
    peaking_time: peak_time - arrival.
    undershoot: (baseline - lowest voltage after the peak) / amplitude, or 0 when that is
    negative.
    overshoot: (highest voltage from the first sample after the peak at or below the baseline
    on - baseline) / amplitude, or 0 when that is negative or no such sample exists.
    return_time: first time after the peak at which the pulse, read linearly between
    samples, is within return_fraction * amplitude of the baseline; infinite when it never
    is within the record. Like peak_time it is on the clock of the time array.

    The lowest and highest points of the tail are parabola vertices as the peak is. Where the
    sample is the last of the record, or is not the highest or lowest of the three, it is
    taken as it is.
    """
    time = finite_vector("time", time)
    voltage = finite_vector("voltage", voltage)
    if len(time) != len(voltage):
        raise ValueError(f"time has {len(time)} samples and voltage {len(voltage)}")
    if not math.isfinite(arrival):
        raise ValueError(f"arrival is {arrival}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not 0 < return_fraction < 1:
        raise ValueError(f"return_fraction must lie between 0 and 1, not {return_fraction}")

    # baseline
    before = time < arrival
    if baseline_window is not None:
        if not (math.isfinite(baseline_window) and baseline_window > 0):
            raise ValueError(f"baseline_window must be positive, not {baseline_window}")
        before &= time >= arrival - baseline_window
    if not before.any():
        raise ValueError(f"no samples before the arrival at {arrival} s to take the baseline from")
    baseline = float(voltage[before].mean())

    # peak
    after = np.flatnonzero(time > arrival)
    if after.size == 0:
        raise ValueError(f"no samples after the arrival at {arrival} s")
    top = after[np.argmax(voltage[after])]
    if voltage[top] <= baseline:
        raise ValueError("the pulse has no positive peak above the baseline")
    if top == len(voltage) - 1:
        raise ValueError("the record ends before the pulse has peaked")
    peak_time, peak = _vertex(time, voltage, top)
    amplitude = peak - baseline

    # undershoot
    tail = np.arange(top + 1, len(voltage))
    low = tail[np.argmin(voltage[tail])]
    lowest = _vertex(time, voltage, low)[1]
    undershoot = max(0.0, (baseline - lowest) / amplitude)

    # overshoot after the return
    overshoot = 0.0
    down = tail[voltage[tail] <= baseline]
    if down.size:
        rest = np.arange(down[0], len(voltage))
        high = rest[np.argmax(voltage[rest])]
        highest = _vertex(time, voltage, high)[1]
        overshoot = max(0.0, (highest - baseline) / amplitude)

    # return into the band
    edge = baseline + return_fraction * amplitude
    inside = tail[voltage[tail] <= edge]
    return_time = math.inf
    if inside.size:
        k = inside[0]
        share = (voltage[k - 1] - edge) / (voltage[k - 1] - voltage[k])
        return_time = float(time[k - 1] + share * (time[k] - time[k - 1]))

    return Pulse(baseline, float(amplitude), float(peak_time), float(peak_time - arrival),
                 float(undershoot), float(overshoot), return_time)


def _vertex(time, voltage, i):
    """Time and voltage of the vertex of the parabola through samples i - 1, i and i + 1,
    or of sample i when it is at an end of the record or not an extreme of the three."""
    if i == 0 or i == len(voltage) - 1:
        return float(time[i]), float(voltage[i])
    if (voltage[i] - voltage[i - 1]) * (voltage[i + 1] - voltage[i]) > 0:
        return float(time[i]), float(voltage[i])

    # relative to the middle sample, so that squares of times near 1e-7 keep their digits
    x0, x2 = time[i - 1] - time[i], time[i + 1] - time[i]
    slope_left = (voltage[i] - voltage[i - 1]) / -x0
    slope_right = (voltage[i + 1] - voltage[i]) / x2
    curvature = (slope_right - slope_left) / (x2 - x0)
    if curvature == 0:
        return float(time[i]), float(voltage[i])
    x = (x0 - slope_left / curvature) / 2
    value = voltage[i - 1] + slope_left * (x - x0) + curvature * (x - x0) * x
    return float(time[i] + x), float(value)
