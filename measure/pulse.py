"""FWHM, ringing, peak, peak time, pulse count and settle time of the output pulses."""

from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


@dataclass
class Pulse:
    trigger: float      # falling zero crossing of the trigger at the source (s)
    peak: float         # main lobe height above 0 V (V)
    time: float         # peak time (s)
    fwhm: float         # full width at half maximum (s)
    ringing: float      # largest excursion from 0 V after the main lobe, share of peak
    end: float          # time where the main lobe ends (s)
    start: float = 0.0  # time where the main lobe starts (s)
    complete: bool = False  # ringing ran on to the start of the next main lobe

    @property
    def delay(self):
        return self.time - self.trigger


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and signal differ in shape")
    if len(t) < 3:
        raise MeasureError("fewer than 3 samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, direction):
    """Interpolated times where v crosses level; direction is 'rise' or 'fall'."""
    t, v = _check(t, v)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction!r}")
    above = v > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def trigger_falls(t, trigger, hysteresis=0.1):
    """Falling zero crossings of the trigger, taken at its source.

    A fall counts only when the trigger swings from above to below a share of its largest
    excursion, so a trigger held at 0 V gives none.
    """
    t, trigger = _check(t, trigger)
    level = hysteresis * float(np.abs(trigger).max())
    falls = []
    if level > 0:
        high = False
        for index in np.nonzero((trigger > level) | (trigger < -level))[0]:
            if trigger[index] > level:
                high = True
            elif high:
                high = False
                before = np.nonzero((trigger[:index] > 0) & (trigger[1:index + 1] <= 0))[0]
                i = before[-1]
                falls.append(t[i] + (0 - trigger[i]) * (t[i + 1] - t[i]) / (trigger[i + 1] - trigger[i]))
    if not falls:
        raise MeasureError("the trigger never falls through 0 V")
    return np.array(falls)


def _interpolate(t, v, i, level):
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _vertex(t, v, i, first, last):
    """Peak time and height from a parabola through the highest sample and its neighbours."""
    if i <= first or i >= last:
        return float(t[i]), float(v[i])
    x = t[i - 1:i + 2] - t[i]
    y = v[i - 1:i + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return float(t[i]), float(v[i])
    offset = float(np.clip(-b / (2 * a), x[0], x[2]))
    return float(t[i] + offset), max(float(v[i]), float(a * offset ** 2 + b * offset + c))


def measure_pulse(t, v, start, stop, trigger=None, threshold=0.0):
    """The main lobe in [start, stop): its peak, width at half height and the ringing after it."""
    t, v = _check(t, v)
    if not stop > start:
        raise MeasureError("empty window")
    window = np.nonzero((t >= start) & (t < stop))[0]
    if len(window) < 3:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds fewer than 3 samples")
    first, last = window[0], window[-1]

    i_peak = first + int(np.argmax(v[first:last + 1]))
    peak_time, peak = _vertex(t, v, i_peak, first, last)
    if peak <= threshold or peak <= 0:
        raise MeasureError(f"no pulse in {start:.4g} to {stop:.4g} s (highest {peak * 1e3:.3g} mV)")

    # half height, main lobe only
    half = peak / 2
    i_left = i_peak
    while i_left > first and v[i_left] > half:
        i_left -= 1
    i_right = i_peak
    while i_right < last and v[i_right] > half:
        i_right += 1
    if v[i_left] > half or v[i_right] > half:
        raise MeasureError(f"pulse at {t[i_peak]:.4g} s does not fall to half height inside its window")
    left = _interpolate(t, v, i_left, half)
    right = _interpolate(t, v, i_right - 1, half)

    # the lobe ends where it returns to 0 V, or at its first minimum if it stays above
    i_end = i_right
    while i_end < last and v[i_end] > 0:
        i_end += 1
    if v[i_end] > 0:
        i_end = i_right
        while i_end < last and v[i_end + 1] < v[i_end]:
            i_end += 1

    # the lobe starts where it leaves 0 V, or at the minimum before it if it stays above
    i_start = i_left
    while i_start > first and v[i_start] > 0:
        i_start -= 1
    if v[i_start] > 0:
        i_start = i_left
        while i_start > first and v[i_start - 1] < v[i_start]:
            i_start -= 1

    tail = np.abs(v[i_end:last + 1])
    ringing = float(tail.max()) / peak if len(tail) else 0.0

    return Pulse(
        trigger=start if trigger is None else trigger,
        peak=float(peak),
        time=peak_time,
        fwhm=float(right - left),
        ringing=ringing,
        end=float(t[i_end]),
        start=float(t[i_start]),
    )


def pulses(t, v, trigger, since=0.0, until=None, lead=0.0, gap=None):
    """One pulse for each trigger fall after since, each window running to the next fall.

    A pulse's ringing runs on past its window to the start of the next main lobe, and the pulse
    is then marked complete. Falls further apart than gap (a stopped trigger) end a burst: the
    last pulse of a burst is measured over gap alone and stays incomplete.
    """
    t, v = _check(t, v)
    falls = trigger_falls(t, trigger)
    end = t[-1] if until is None else min(until, t[-1])
    result = []
    for index, fall in enumerate(falls):
        if fall < since:
            continue
        stop = falls[index + 1] if index + 1 < len(falls) else None
        if gap is not None and stop is not None and stop - fall > gap:
            stop = fall + gap
        if stop is None or stop > end:
            break
        result.append(measure_pulse(t, v, fall + lead, stop + lead, trigger=fall))
    if not result:
        raise MeasureError("no whole trigger period to measure")

    for current, following in zip(result[:-1], result[1:]):
        if gap is not None and following.trigger - current.trigger > gap:
            continue
        between = (t >= current.end) & (t < following.start)
        if between.any():
            current.ringing = max(current.ringing, float(np.abs(v[between]).max()) / current.peak)
        current.complete = True
    return result


def spread(peaks):
    """Largest minus smallest peak, as a share of their mean."""
    peaks = np.asarray(peaks, dtype=float)
    if len(peaks) < 2:
        raise MeasureError("a spread needs at least 2 pulses")
    if peaks.mean() <= 0:
        raise MeasureError("mean peak is not positive")
    return float((peaks.max() - peaks.min()) / peaks.mean())


def drift(times, peaks, ripple_hz):
    """Linear drift of the peaks over their span, as a share of their mean, after a sine of the
    ripple frequency is fitted out."""
    times = np.asarray(times, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if times.shape != peaks.shape or len(peaks) < 6:
        raise MeasureError("a drift needs at least 6 pulses")
    phase = 2 * np.pi * ripple_hz * times
    span = times[-1] - times[0]
    ramp = (times - times[0]) / span - 0.5
    basis = np.column_stack([np.ones_like(times), np.sin(phase), np.cos(phase), ramp])
    (mean, _, _, slope), *_ = np.linalg.lstsq(basis, peaks, rcond=None)
    if mean <= 0:
        raise MeasureError("mean peak is not positive")
    return float(abs(slope) / mean)


def lobes(t, v, start, stop, level):
    """Number of separate excursions above level inside [start, stop)."""
    t, v = _check(t, v)
    inside = (t >= start) & (t < stop)
    if inside.sum() < 3:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds fewer than 3 samples")
    segment = v[inside]
    above = segment > level
    count = int(np.count_nonzero(~above[:-1] & above[1:]))
    if above[0]:
        count += 1
    return count


def settle_time(times, peaks, tolerance=0.10, tail=5):
    """First pulse time after which every peak stays within tolerance of the settled peak."""
    times = np.asarray(times, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if times.shape != peaks.shape or times.ndim != 1:
        raise MeasureError("pulse times and peaks differ in shape")
    if len(peaks) < tail + 1:
        raise MeasureError(f"{len(peaks)} pulses, at least {tail + 1} needed to call a settled peak")
    settled = float(np.median(peaks[-tail:]))
    if settled <= 0:
        raise MeasureError("settled peak is not positive")
    outside = np.nonzero(np.abs(peaks - settled) > tolerance * settled)[0]
    if len(outside) == 0:
        return float(times[0]), settled
    if outside[-1] >= len(peaks) - tail:
        raise MeasureError("the last pulses are not settled")
    return float(times[outside[-1] + 1]), settled
