import numpy as np
import pytest

from measure import pulse
from signals import PERIOD, gaussian, time_axis, train, trigger


def test_fwhm_of_gaussian():
    t = time_axis(1)
    v = gaussian(t, 0.6e-9, 0.1, 5e-12)
    found = pulse.measure_pulse(t, v, 0.5e-9, 1.0e-9)
    assert found.fwhm == pytest.approx(5e-12, abs=0.02e-12)
    assert found.peak == pytest.approx(0.1, rel=1e-4)
    assert found.time == pytest.approx(0.6e-9, abs=0.2e-12)


def test_fwhm_is_not_half_or_double():
    t = time_axis(1)
    for width in (3e-12, 8e-12, 16e-12):
        found = pulse.measure_pulse(t, gaussian(t, 0.6e-9, 0.2, width), 0.5e-9, 1.0e-9)
        assert found.fwhm / width == pytest.approx(1.0, abs=0.01)


def test_fwhm_ignores_a_later_lobe():
    t = time_axis(1)
    v = gaussian(t, 0.6e-9, 0.1, 5e-12) + gaussian(t, 0.65e-9, 0.045, 5e-12)
    found = pulse.measure_pulse(t, v, 0.5e-9, 1.0e-9)
    assert found.fwhm == pytest.approx(5e-12, abs=0.05e-12)


@pytest.mark.parametrize("dip, bump, expected", [
    (-0.015, 0.008, 0.15),
    (-0.008, 0.015, 0.15),
    (-0.004, 0.0, 0.04),
])
def test_ringing_is_largest_excursion_of_either_sign(dip, bump, expected):
    t = time_axis(1)
    v = gaussian(t, 0.6e-9, 0.1, 5e-12)
    v += gaussian(t, 0.63e-9, dip, 10e-12) + gaussian(t, 0.9e-9, bump, 30e-12)
    found = pulse.measure_pulse(t, v, 0.5e-9, 1.0e-9)
    assert found.ringing == pytest.approx(expected, rel=0.02)


def test_ringing_without_return_to_zero_starts_at_the_minimum():
    t = time_axis(1)
    v = gaussian(t, 0.6e-9, 0.1, 5e-12) + 0.002 + gaussian(t, 0.8e-9, 0.012, 40e-12)
    found = pulse.measure_pulse(t, v, 0.5e-9, 1.0e-9)
    assert found.ringing == pytest.approx(0.14, abs=0.005)


def test_no_pulse_fails():
    t = time_axis(1)
    with pytest.raises(pulse.MeasureError, match="no pulse"):
        pulse.measure_pulse(t, -gaussian(t, 0.6e-9, 0.1, 5e-12), 0.5e-9, 1.0e-9)


def test_pulse_cut_by_window_fails():
    t = time_axis(1)
    v = gaussian(t, 0.6e-9, 0.1, 50e-12)
    with pytest.raises(pulse.MeasureError, match="half height"):
        pulse.measure_pulse(t, v, 0.59e-9, 1.0e-9)


def test_trigger_falls_not_rises():
    t = time_axis(3)
    falls = pulse.trigger_falls(t, trigger(t))
    assert falls[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=0.01e-12)
    rises = pulse.crossings(t, trigger(t), 0.0, "rise")
    assert rises[:2] == pytest.approx([0.0, 1.0e-9], abs=0.01e-12)


def test_flat_trigger_fails():
    t = time_axis(2)
    with pytest.raises(pulse.MeasureError, match="never falls"):
        pulse.trigger_falls(t, np.zeros_like(t))


def test_peak_time_from_falling_trigger():
    t = time_axis(4)
    v = train(t, [0.1] * 4, [5e-12] * 4, delay=150e-12)
    found = pulse.pulses(t, v, trigger(t))
    assert len(found) == 3
    for p in found:
        assert p.delay == pytest.approx(150e-12, abs=0.3e-12)


def test_inverted_trigger_moves_peak_time():
    # the rising crossing sits half a period away, so a swapped edge cannot pass
    t = time_axis(4)
    v = train(t, [0.1] * 4, [5e-12] * 4, delay=150e-12)
    found = pulse.pulses(t, v, -trigger(t))
    assert all(p.delay > 400e-12 or p.delay < 0 for p in found)


@pytest.mark.parametrize("widths", [(4e-12, 7e-12, 5e-12), (7e-12, 4e-12, 5e-12), (5e-12, 4e-12, 7e-12)])
def test_widest_pulse_found_in_any_order(widths):
    t = time_axis(4)
    v = train(t, [0.1, 0.1, 0.1, 0.1], list(widths) + [5e-12])
    found = pulse.pulses(t, v, trigger(t))
    assert max(p.fwhm for p in found) == pytest.approx(7e-12, abs=0.03e-12)


@pytest.mark.parametrize("peaks", [(0.09, 0.12, 0.1), (0.12, 0.1, 0.09)])
def test_smallest_peak_found_in_any_order(peaks):
    t = time_axis(4)
    v = train(t, list(peaks) + [0.1], [5e-12] * 4)
    found = pulse.pulses(t, v, trigger(t))
    assert min(p.peak for p in found) == pytest.approx(0.09, rel=1e-3)


def test_lobe_count():
    t = time_axis(1)
    single = gaussian(t, 0.3e-9, 0.1, 5e-12)
    double = single + gaussian(t, 0.6e-9, 0.05, 5e-12)
    small = gaussian(t, 0.3e-9, 0.03, 5e-12)
    assert pulse.lobes(t, single, 0, 1e-9, 0.04) == 1
    assert pulse.lobes(t, double, 0, 1e-9, 0.04) == 2
    assert pulse.lobes(t, small, 0, 1e-9, 0.04) == 0


def test_lobe_count_at_window_start():
    t = time_axis(1)
    v = gaussian(t, 0.3e-9, 0.1, 50e-12)
    assert pulse.lobes(t, v, 0.3e-9, 1e-9, 0.04) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_settle_time(order):
    times = np.arange(20) * 1e-9
    peaks = np.full(20, 0.1)
    peaks[:6] = np.linspace(0.02, 0.085, 6)[::order]
    start, settled = pulse.settle_time(times, peaks)
    assert settled == pytest.approx(0.1)
    assert start == pytest.approx(6e-9)


def test_settle_time_overshoot_counts():
    times = np.arange(20) * 1e-9
    peaks = np.full(20, 0.1)
    peaks[8] = 0.115
    start, _ = pulse.settle_time(times, peaks)
    assert start == pytest.approx(9e-9)


def test_settle_time_needs_settled_tail():
    times = np.arange(10) * 1e-9
    peaks = np.linspace(0.02, 0.1, 10)
    with pytest.raises(pulse.MeasureError, match="not settled"):
        pulse.settle_time(times, peaks)


def test_settle_time_needs_pulses():
    with pytest.raises(pulse.MeasureError, match="at least"):
        pulse.settle_time([1e-9, 2e-9], [0.1, 0.1])


def test_unsorted_time_fails():
    with pytest.raises(pulse.MeasureError, match="increasing"):
        pulse.measure_pulse([0, 2e-12, 1e-12, 3e-12], [0, 1, 0, 0], 0, 1)


@pytest.mark.parametrize("offset", [0.0, 0.3e-12, -0.7e-12])
def test_peak_time_between_samples(offset):
    t = np.arange(0, 1e-9, 1e-12)
    centre = 0.6e-9 + offset
    found = pulse.measure_pulse(t, gaussian(t, centre, 0.1, 5e-12), 0.5e-9, 1.0e-9)
    assert found.time == pytest.approx(centre, abs=0.05e-12)


def test_ringing_runs_on_to_the_next_lobe():
    t = time_axis(3)
    v = train(t, [0.1] * 3, [5e-12] * 3)
    v -= 0.03 * np.exp(-4 * np.log(2) * ((t - 1.6e-9) / 20e-12) ** 2)
    found = pulse.pulses(t, v, trigger(t))
    assert [p.complete for p in found] == [True, False]
    assert found[0].ringing == pytest.approx(0.3, rel=0.01)
    assert found[1].ringing < 0.01


def test_pause_ends_a_burst():
    t = time_axis(8)
    gate = ((t < 3e-9) | (t >= 5e-9)).astype(float)
    v = train(t, [0.1, 0.1, 0.1, 0, 0, 0.1, 0.1, 0.1], [5e-12] * 8)
    found = pulse.pulses(t, v, trigger(t) * gate, gap=1.5 * PERIOD)
    assert [round(p.trigger * 1e9, 2) for p in found] == [0.5, 1.5, 2.5, 5.5, 6.5]
    assert [p.complete for p in found] == [True, True, False, True, False]


@pytest.mark.parametrize("peaks", [(0.1, 0.095, 0.1), (0.095, 0.1, 0.1)])
def test_spread_in_any_order(peaks):
    assert pulse.spread(peaks) == pytest.approx(0.005 / 0.09833, rel=1e-3)


def test_spread_needs_two_pulses():
    with pytest.raises(pulse.MeasureError, match="at least 2"):
        pulse.spread([0.1])


@pytest.mark.parametrize("slope", [0.0, 0.004, -0.004])
def test_drift_with_ripple_fitted_out(slope):
    times = (np.arange(10) + 0.5) * PERIOD
    peaks = 0.1 + 0.01 * np.sin(2 * np.pi * 100e6 * times + 1.1) + slope * np.arange(10) / 9
    assert pulse.drift(times, peaks, 100e6) == pytest.approx(abs(slope) / (0.1 + slope / 2), rel=1e-3)


def test_drift_of_ripple_alone_is_not_a_fit_of_the_wrong_frequency():
    times = (np.arange(10) + 0.5) * PERIOD
    peaks = 0.1 + 0.01 * np.sin(2 * np.pi * 100e6 * times)
    assert pulse.drift(times, peaks, 100e6) < 1e-6
    assert pulse.drift(times, peaks, 50e6) > 0.01


def test_peak_height_between_samples():
    t = np.arange(0, 1e-9, 0.5e-12)
    found = pulse.measure_pulse(t, gaussian(t, 0.6e-9 + 0.25e-12, 0.1, 4.5e-12), 0.5e-9, 1.0e-9)
    # the highest sample alone reads 0.8 % low here
    assert found.peak == pytest.approx(0.1, rel=5e-4)


def test_trigger_held_near_zero_gives_no_fall():
    t = time_axis(3)
    held = trigger(t) * (t < 1e-9) + 1e-4 * np.sin(2 * np.pi * 7e9 * t) * (t >= 1e-9)
    falls = pulse.trigger_falls(t, held)
    assert falls == pytest.approx([0.5e-9], abs=0.01e-12)
