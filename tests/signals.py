"""Synthetic testbench waveforms with known figures."""

import numpy as np

PERIOD = 1e-9


def gaussian(t, centre, height, fwhm):
    return height * np.exp(-4 * np.log(2) * ((t - centre) / fwhm) ** 2)


def time_axis(periods, step=0.2e-12):
    return np.arange(0, periods * PERIOD, step)


def trigger(t, amplitude=0.5):
    # falls through 0 V at (k + 0.5) ns
    return amplitude * np.sin(2 * np.pi * t / PERIOD)


def train(t, peaks, fwhms, delay=150e-12, dips=None, dip_after=250e-12):
    """One pulse a period after each trigger fall; peaks, fwhms and dips are per period."""
    v = np.zeros_like(t)
    for k, (height, width) in enumerate(zip(peaks, fwhms)):
        fall = (k + 0.5) * PERIOD
        if height:
            v += gaussian(t, fall + delay, height, width)
        if dips is not None and dips[k]:
            v += gaussian(t, fall + delay + dip_after, dips[k], 20e-12)
    return v


def load(v, ground=None):
    """Columns of the output node and of the die's vss, whose difference is v."""
    ground = np.zeros_like(v) if ground is None else np.broadcast_to(ground, np.shape(v))
    return {"v(out)": v + ground, "v(vss)": ground}


def write_wrdata(path, t, columns):
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{n:<16}" for n in names) + "\n")
        data = np.column_stack([t] + [columns[n] for n in columns])
        for row in data:
            handle.write(" ".join(f"{x: .8e}" for x in row) + "\n")
