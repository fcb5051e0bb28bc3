"""Figures of the CITEP testbenches, read from the waveforms that each deck writes.

Run from the project root as `python3 -m measure.post BENCH`; the run folder comes from
$SIGNOFF_DIR (or --dir). Each figure is printed as `name = number`.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import pulse
from measure.waveform import WaveformError, read

PERIOD = 1e-9
LOBE_LEVEL = 0.040
TRIGGER = "v(trig_src)"
OUTPUT = "v(out)"


def _load(folder, name):
    return read(Path(folder) / name)


def _pulses(wave, since=0.0, count=None):
    found = pulse.pulses(wave.time, wave[OUTPUT], wave[TRIGGER], since=since)
    if count is not None:
        if len(found) < count:
            raise pulse.MeasureError(f"{len(found)} whole periods in {wave.source}, {count} needed")
        found = found[-count:]
    return found


def figures_pulse(folder):
    wave = _load(folder, "pulse.txt")
    found = _pulses(wave, count=3)
    return {
        "fwhm_ps": max(p.fwhm for p in found) * 1e12,
        "ringing_pct": max(p.ringing for p in found) * 100,
        "peak_mv": min(p.peak for p in found) * 1e3,
        "delay_ps": float(np.mean([p.delay for p in found])) * 1e12,
    }


def figures_ripple(folder):
    wave = _load(folder, "ripple.txt")
    found = _pulses(wave, count=10)
    return {
        "peak_min_mv": min(p.peak for p in found) * 1e3,
        "ringing_max_pct": max(p.ringing for p in found) * 100,
    }


def figures_select(folder):
    peaks = {}
    for code in (0, 3):
        wave = _load(folder, f"select{code}.txt")
        found = _pulses(wave, count=2)
        peaks[code] = float(np.mean([p.peak for p in found]))
    return {
        "peak_sel0_mv": peaks[0] * 1e3,
        "peak_sel3_mv": peaks[3] * 1e3,
        "peak_ratio": peaks[3] / peaks[0],
    }


def peak_shift(stepped, twin, since, span):
    """Largest difference of pulse delay between a run and its twin, pulse by pulse."""
    reference = [p for p in twin if since <= p.trigger < since + span]
    shifts = []
    for moved in stepped:
        if not since <= moved.trigger < since + span:
            continue
        match = [p for p in reference if abs(p.trigger - moved.trigger) < PERIOD / 4]
        if match:
            shifts.append(abs(moved.delay - match[0].delay))
    if len(shifts) < 0.9 * span / PERIOD:
        raise pulse.MeasureError(f"{len(shifts)} pulses paired over {span * 1e9:.0f} ns")
    return max(shifts)


def figures_supply_step(folder, step_time):
    stepped = _load(folder, "step.txt")
    twin = _load(folder, "twin.txt")
    since = step_time - PERIOD
    found = [_pulses(w, since=since) for w in (stepped, twin)]
    shift = peak_shift(found[0], found[1], since, 30e-9)
    return {"peak_shift_ps": shift * 1e12}


def figures_function(folder, enable_time, low_periods=2, high_periods=8):
    wave = _load(folder, "function.txt")
    falls = pulse.trigger_falls(wave.time, wave[TRIGGER])
    windows = list(zip(falls[:-1], falls[1:]))
    low = [w for w in windows if w[0] < enable_time][-low_periods:]
    high = [w for w in windows if w[0] >= enable_time + PERIOD][:high_periods]
    if len(low) < low_periods or len(high) < high_periods:
        raise pulse.MeasureError(
            f"run too short: {len(low)} periods with enable low and {len(high)} with enable high")
    right = sum(pulse.lobes(wave.time, wave[OUTPUT], a, b, LOBE_LEVEL) == 0 for a, b in low)
    right += sum(pulse.lobes(wave.time, wave[OUTPUT], a, b, LOBE_LEVEL) == 1 for a, b in high)
    return {"periods_ok": right}


def window_peaks(wave, since):
    """Highest output in each whole trigger period after since, 0 V where nothing rises."""
    falls = pulse.trigger_falls(wave.time, wave[TRIGGER])
    falls = falls[falls >= since]
    if len(falls) < 2:
        raise pulse.MeasureError(f"no whole trigger period after {since:.4g} s")
    times, peaks = [], []
    for start, stop in zip(falls[:-1], falls[1:]):
        inside = (wave.time >= start) & (wave.time < stop)
        if inside.sum() < 3:
            raise pulse.MeasureError(f"period at {start:.4g} s holds fewer than 3 samples")
        index = np.argmax(wave[OUTPUT][inside])
        times.append(wave.time[inside][index])
        peaks.append(max(float(wave[OUTPUT][inside][index]), 0.0))
    return np.array(times), np.array(peaks)


def figures_startup(folder, valid_time):
    wave = _load(folder, "startup.txt")
    times, peaks = window_peaks(wave, valid_time)
    start, settled = pulse.settle_time(times, peaks)
    return {"settle_ns": (start - valid_time) * 1e9, "settled_peak_mv": settled * 1e3}


BENCHES = {
    "pulse": lambda args: figures_pulse(args.dir),
    "ripple": lambda args: figures_ripple(args.dir),
    "select": lambda args: figures_select(args.dir),
    "supply_step": lambda args: figures_supply_step(args.dir, args.step_time),
    "function": lambda args: figures_function(args.dir, args.enable_time),
    "startup": lambda args: figures_startup(args.dir, args.valid_time),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--step-time", type=float, default=4e-9)
    parser.add_argument("--enable-time", type=float, default=3e-9)
    parser.add_argument("--valid-time", type=float, default=10e-9)
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    try:
        figures = BENCHES[args.bench](args)
    except (WaveformError, pulse.MeasureError) as error:
        print(f"measure.post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
