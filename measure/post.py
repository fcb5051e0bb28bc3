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

# the load returns to the die's vss, which the ground wire lifts during each pulse, so the pulse
# is the voltage across the load and never v(out) against the testbench ground
OUTPUT = "v(out)"
LOAD_RETURN = "v(vss)"


def _load(folder, name):
    return read(Path(folder) / name)


def across_load(wave):
    return wave[OUTPUT] - wave[LOAD_RETURN]


def _pulses(wave, since=0.0, gap=None):
    return pulse.pulses(wave.time, across_load(wave), wave[TRIGGER], since=since, gap=gap)


def _settled(wave, warmup, count):
    """The complete pulses after the warm-up periods, at least count of them."""
    found = [p for p in _pulses(wave, since=warmup) if p.complete]
    if len(found) < count:
        raise pulse.MeasureError(
            f"{len(found)} complete pulses after {warmup * 1e9:.3g} ns in {wave.source}, {count} needed")
    return found


def figures_pulse(folder, warmup):
    found = _settled(_load(folder, "pulse.txt"), warmup, 3)
    return {
        "fwhm_ps": max(p.fwhm for p in found) * 1e12,
        "ringing_pct": max(p.ringing for p in found) * 100,
        "peak_mv": min(p.peak for p in found) * 1e3,
        "delay_ps": float(np.mean([p.delay for p in found])) * 1e12,
        "settle_pct": pulse.spread([p.peak for p in found]) * 100,
    }


def figures_ripple(folder, warmup, ripple_hz):
    found = _settled(_load(folder, "ripple.txt"), warmup, 10)
    return {
        "peak_min_mv": min(p.peak for p in found) * 1e3,
        "ringing_max_pct": max(p.ringing for p in found) * 100,
        "settle_pct": pulse.drift([p.trigger for p in found], [p.peak for p in found], ripple_hz) * 100,
    }


def figures_select(folder, warmup):
    peaks, spreads = {}, []
    for code in (0, 3):
        found = _settled(_load(folder, f"select{code}.txt"), warmup, 2)
        peaks[code] = float(np.mean([p.peak for p in found]))
        spreads.append(pulse.spread([p.peak for p in found]))
    return {
        "peak_sel0_mv": peaks[0] * 1e3,
        "peak_sel3_mv": peaks[3] * 1e3,
        "peak_ratio": peaks[3] / peaks[0],
        "settle_pct": max(spreads) * 100,
    }


def bursts(found, gap):
    """Pulses split into bursts wherever the trigger paused for longer than gap."""
    groups = [[found[0]]]
    for before, after in zip(found[:-1], found[1:]):
        if after.trigger - before.trigger > gap:
            groups.append([])
        groups[-1].append(after)
    return groups


def figures_restart(folder, settled_count=2, least=4):
    """First pulse of each burst against the last pulses of the same burst."""
    wave = _load(folder, "restart.txt")
    groups = bursts(_pulses(wave, gap=1.5 * PERIOD), 1.5 * PERIOD)
    if len(groups) < 2:
        raise pulse.MeasureError(f"{len(groups)} trigger burst in {wave.source}, 2 needed")
    peak_devs, delay_devs, firsts, ringings, spreads = [], [], [], [], []
    for group in groups:
        if len(group) < least:
            raise pulse.MeasureError(f"a burst of {len(group)} pulses, {least} needed")
        tail = group[-settled_count:]
        settled_peak = float(np.mean([p.peak for p in tail]))
        settled_delay = float(np.mean([p.delay for p in tail]))
        peak_devs.append(abs(group[0].peak - settled_peak) / settled_peak)
        delay_devs.append(abs(group[0].delay - settled_delay))
        firsts.append(group[0].peak)
        ringings.append(group[0].ringing)
        spreads.append(pulse.spread([p.peak for p in tail]))
    return {
        "first_peak_dev_pct": max(peak_devs) * 100,
        "first_delay_dev_ps": max(delay_devs) * 1e12,
        "first_peak_mv": min(firsts) * 1e3,
        "first_ringing_pct": max(ringings) * 100,
        "settle_pct": max(spreads) * 100,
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


def step_size(wave, step_time, column="v(vdd_ext)"):
    """Size of the supply step, from the supply waveform on either side of the step."""
    supply = wave[column]
    before = supply[wave.time < step_time]
    after = supply[wave.time > step_time + 1e-9]
    if len(before) < 3 or len(after) < 3:
        raise pulse.MeasureError(f"{wave.source}: too few samples around the step at {step_time:.3g} s")
    return float(np.median(after) - np.median(before))


def figures_supply_step(folder, step_time, span=30e-9, settled_count=5):
    stepped = _load(folder, "step.txt")
    twin = _load(folder, "twin.txt")
    since = step_time - PERIOD
    found = [_pulses(w, since=since) for w in (stepped, twin)]
    figures = {"peak_shift_ps": peak_shift(found[0], found[1], since, span) * 1e12}

    # settled slope of the whole path, from the last pulses of the span
    step = step_size(stepped, step_time)
    if abs(step) >= 1e-3:
        last = since + span
        moved = {round(p.trigger / PERIOD): p.delay for p in found[0] if p.trigger < last}
        still = {round(p.trigger / PERIOD): p.delay for p in found[1] if p.trigger < last}
        common = sorted(set(moved) & set(still))[-settled_count:]
        if len(common) < settled_count:
            raise pulse.MeasureError(f"{len(common)} settled pulses paired, {settled_count} needed")
        shift = np.mean([moved[k] - still[k] for k in common])
        figures["path_slope_ps_per_mv"] = float(shift * 1e12 / (step * 1e3))
    return figures


def figures_function(folder, enable_time, low_periods=2, high_periods=8):
    wave = _load(folder, "function.txt")
    falls = pulse.trigger_falls(wave.time, wave[TRIGGER])
    windows = list(zip(falls[:-1], falls[1:]))
    low = [w for w in windows if w[0] < enable_time][-low_periods:]
    high = [w for w in windows if w[0] >= enable_time + PERIOD][:high_periods]
    if len(low) < low_periods or len(high) < high_periods:
        raise pulse.MeasureError(
            f"run too short: {len(low)} periods with enable low and {len(high)} with enable high")
    load = across_load(wave)
    right = sum(pulse.lobes(wave.time, load, a, b, LOBE_LEVEL) == 0 for a, b in low)
    right += sum(pulse.lobes(wave.time, load, a, b, LOBE_LEVEL) == 1 for a, b in high)
    return {"periods_ok": right}


def window_peaks(wave, since):
    """Highest output in each whole trigger period after since, 0 V where nothing rises."""
    falls = pulse.trigger_falls(wave.time, wave[TRIGGER])
    falls = falls[falls >= since]
    if len(falls) < 2:
        raise pulse.MeasureError(f"no whole trigger period after {since:.4g} s")
    load = across_load(wave)
    times, peaks = [], []
    for start, stop in zip(falls[:-1], falls[1:]):
        inside = (wave.time >= start) & (wave.time < stop)
        if inside.sum() < 3:
            raise pulse.MeasureError(f"period at {start:.4g} s holds fewer than 3 samples")
        index = np.argmax(load[inside])
        times.append(wave.time[inside][index])
        peaks.append(max(float(load[inside][index]), 0.0))
    return np.array(times), np.array(peaks)


def figures_startup(folder, valid_time):
    wave = _load(folder, "startup.txt")
    times, peaks = window_peaks(wave, valid_time)
    start, settled = pulse.settle_time(times, peaks)
    return {"settle_ns": (start - valid_time) * 1e9, "settled_peak_mv": settled * 1e3}


BENCHES = {
    "pulse": lambda args: figures_pulse(args.dir, args.warmup),
    "ripple": lambda args: figures_ripple(args.dir, args.warmup, args.ripple_hz),
    "select": lambda args: figures_select(args.dir, args.warmup),
    "restart": lambda args: figures_restart(args.dir),
    "supply_step": lambda args: figures_supply_step(args.dir, args.step_time),
    "function": lambda args: figures_function(args.dir, args.enable_time),
    "startup": lambda args: figures_startup(args.dir, args.valid_time),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--warmup", type=float, default=2e-9, help="time before the measured periods (s)")
    parser.add_argument("--ripple-hz", type=float, default=100e6)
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
