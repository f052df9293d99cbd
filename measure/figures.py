"""Converter figures from sampled waveforms on a non-uniform time grid."""

import numpy as np

from .waveform import MeasureError


def crossings(time, signal, level, rising, band=0.0):
    """Interpolated times at which signal crosses level in the given direction.

    With a band, a crossing counts only once the signal has gone beyond level - band and then
    beyond level + band (or the reverse), so a gate that wobbles on its Miller plateau at the
    level gives one edge, at its last crossing of the level.
    """
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if band > 0.0:
        index = _debounced(signal, level, band, rising, index)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _debounced(signal, level, band, rising, index):
    """The last crossing in index before each entry into the far side of the band."""
    far = signal > level + band if rising else signal < level - band
    near = signal < level - band if rising else signal > level + band
    kept = []
    armed = False
    for i in np.nonzero(far | near)[0]:
        if near[i]:
            armed = True
        elif armed:
            last = np.searchsorted(index, i) - 1
            if last >= 0:
                kept.append(index[last])
            armed = False
    return np.asarray(kept, dtype=int)


def turn_on_edges(time, gate, supply):
    """High-side turn-on times: gp falling through half the supply, with a band of a quarter of it."""
    return crossings(time, gate - supply / 2, 0.0, rising=False, band=supply.min() / 4)


def cycles(edges, start, least=2):
    """The edges at or after start that bound whole cycles; at least `least` cycles."""
    kept = edges[edges >= start]
    if len(kept) < least + 1:
        raise MeasureError(f"{len(kept)} switching edges after {start:.3g} s, fewer than {least + 1}")
    return kept


def mean_between(time, signal, start, stop):
    """Time average of signal over [start, stop], trapezoidal on the sample grid."""
    if stop <= start:
        raise MeasureError("an empty averaging window")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def frequency(edges):
    return (len(edges) - 1) / (edges[-1] - edges[0])


def period_spread_pct(edges):
    return spread_pct(np.diff(edges))


def drift(time, signal, edges):
    """Average of signal over the last third of the cycles less that over the first third."""
    third = (len(edges) - 1) // 3
    if third < 1:
        raise MeasureError(f"{len(edges) - 1} cycles, too few to split into thirds")
    early = mean_between(time, signal, edges[0], edges[third])
    late = mean_between(time, signal, edges[-1 - third], edges[-1])
    return late - early


def ripple(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    return np.ptp(signal[window])


def efficiency(time, power_in, power_out, start, stop):
    drawn = mean_between(time, power_in, start, stop)
    if drawn <= 0:
        raise MeasureError("the input power is not positive")
    return mean_between(time, power_out, start, stop) / drawn


def time_outside(time, signal, low, high, start, stop):
    """How long signal lies below low or above high within [start, stop]."""
    outside = ((signal < low) | (signal > high)).astype(float)
    return mean_between(time, outside, start, stop) * (stop - start)


def moving_average(time, signal, width):
    """Average of signal over the width before each sample, on the sample grid."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    earlier = np.interp(time - width, time, area)
    span = np.minimum(width, time - time[0])
    span[span <= 0] = np.nan
    return (area - earlier) / span


def undershoot(time, signal, before, step_at, stop):
    """Drop of signal below its average over `before` (a (start, stop) pair), after step_at."""
    level = mean_between(time, signal, *before)
    after = (time >= step_at) & (time <= stop)
    return level - np.min(signal[after])


def recovery(time, averaged, level, band, step_at, hold=0.0):
    """Time from step_at until averaged stays within band of level to the end of the record, at least hold before it."""
    after = time >= step_at
    outside = after & (np.abs(averaged - level) > band)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last >= len(time) - 1:
        raise MeasureError("the output is still outside its band at the end of the run")
    if time[-1] - time[last + 1] < hold:
        raise MeasureError(f"the output is back in its band only {1e6 * (time[-1] - time[last + 1]):.3g} us before the end of the run")
    return time[last + 1] - step_at


def phasor(time, signal, frequency_hz, start, stop):
    """Complex amplitude of one tone over [start, stop], which must hold whole periods of it."""
    turns = frequency_hz * (stop - start)
    if abs(turns - round(turns)) > 1e-3 or round(turns) < 1:
        raise MeasureError(f"the window holds {turns:.4g} periods of the {frequency_hz:.4g} Hz tone, not a whole number")
    grid = np.linspace(start, stop, 20001)
    values = np.interp(grid, time, signal)
    values = values - np.trapezoid(values, grid) / (stop - start)
    turn = np.exp(-2j * np.pi * frequency_hz * grid)
    return 2 * np.trapezoid(values * turn, grid) / (stop - start)


def loop_gain(time, driven, sensed, tones, start, stop):
    """T = -driven/sensed at each tone, for an injection between the driven and the sensed node."""
    return np.array([-phasor(time, driven, f, start, stop) / phasor(time, sensed, f, start, stop) for f in tones])


def phase_margin(tones, gain):
    """Phase margin in degrees at the first crossing of |T| = 1, by log interpolation between tones."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.ceil(phase[0] / 360)
    above = magnitude >= 1
    if above.all() or not above.any() or not above[0]:
        raise MeasureError(f"the loop gain does not cross 1 inside the tones: |T| = {np.round(magnitude, 3).tolist()}")
    k = int(np.nonzero(~above)[0][0]) - 1
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossing = tones[k] * (tones[k + 1] / tones[k]) ** share
    angle = phase[k] + share * (phase[k + 1] - phase[k])
    return 180 + angle, crossing


def cycle_peaks(time, signal, edges):
    """Largest value of signal within each cycle between consecutive edges."""
    return np.array([np.max(signal[(time >= start) & (time < stop)]) for start, stop in zip(edges[:-1], edges[1:])])


def spread_pct(values):
    """Standard deviation over mean, in percent."""
    if len(values) < 2:
        raise MeasureError("a spread needs two values or more")
    return 100 * np.std(values) / np.mean(values)
