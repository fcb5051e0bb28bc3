import numpy as np
import pytest

from measure import post, pulse
from signals import PERIOD, load, time_axis, train, trigger, write_wrdata


def figures(capsys, *args):
    assert post.main(list(args)) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def write_train(path, periods, peaks, fwhms, **options):
    t = time_axis(periods)
    write_wrdata(path, t, {**load(train(t, peaks, fwhms, **options)), "v(trig_src)": trigger(t)})


def test_pulse_bench(tmp_path, capsys):
    # the first two periods are warm-up, the last one has no following lobe
    dips = [-0.03, 0, -0.012, -0.018, 0, 0, -0.04]
    peaks = [0.05, 0.1, 0.1, 0.09, 0.1, 0.1, 0.1]
    fwhms = [9e-12, 5e-12, 6e-12, 5e-12, 5e-12, 5e-12, 8e-12]
    write_train(tmp_path / "pulse.txt", 6.6, peaks, fwhms, dips=dips)
    printed = figures(capsys, "pulse", "--dir", str(tmp_path))
    assert printed["fwhm_ps"] == pytest.approx(6.0, abs=0.03)
    assert printed["ringing_pct"] == pytest.approx(20.0, abs=0.3)
    assert printed["peak_mv"] == pytest.approx(90.0, abs=0.1)
    assert printed["delay_ps"] == pytest.approx(150.0, abs=0.3)
    assert printed["settle_pct"] == pytest.approx(10 / 96.667 * 100, rel=1e-3)


@pytest.mark.parametrize("lift", [0.012, -0.012])
def test_pulse_bench_reads_across_the_load(tmp_path, capsys, lift):
    # the die's vss sits 30 mV off the testbench ground and moves with each pulse, and both
    # nodes carry it alike
    t = time_axis(6.6)
    v = train(t, [0.1] * 7, [5e-12] * 7)
    ground = 0.03 + train(t, [lift] * 7, [8e-12] * 7) + 0.005 * np.sin(2 * np.pi * 100e6 * t)
    write_wrdata(tmp_path / "pulse.txt", t, {**load(v, ground), "v(trig_src)": trigger(t)})
    printed = figures(capsys, "pulse", "--dir", str(tmp_path))
    assert printed["peak_mv"] == pytest.approx(100.0, abs=0.1)
    assert printed["fwhm_ps"] == pytest.approx(5.0, abs=0.03)
    assert printed["ringing_pct"] == pytest.approx(0.0, abs=0.1)


def test_pulse_bench_needs_the_load_return(tmp_path, capsys):
    t = time_axis(6.6)
    write_wrdata(tmp_path / "pulse.txt", t, {"v(out)": train(t, [0.1] * 7, [5e-12] * 7), "v(trig_src)": trigger(t)})
    assert post.main(["pulse", "--dir", str(tmp_path)]) == 1
    assert "no column 'v(vss)'" in capsys.readouterr().err


def test_pulse_bench_counts_the_dip_before_the_next_lobe(tmp_path, capsys):
    # a dip 100 ps after a trigger fall lies in the window of the next pulse, before its lobe
    t = time_axis(6.6)
    v = train(t, [0.1] * 7, [5e-12] * 7)
    v -= 0.025 * np.exp(-4 * np.log(2) * ((t - 4.6e-9) / 20e-12) ** 2)
    write_wrdata(tmp_path / "pulse.txt", t, {**load(v), "v(trig_src)": trigger(t)})
    printed = figures(capsys, "pulse", "--dir", str(tmp_path))
    assert printed["ringing_pct"] == pytest.approx(25.0, abs=0.2)


def test_pulse_bench_needs_three_settled_pulses(tmp_path, capsys):
    write_train(tmp_path / "pulse.txt", 4.6, [0.1] * 5, [5e-12] * 5)
    assert post.main(["pulse", "--dir", str(tmp_path)]) == 1
    assert "3 needed" in capsys.readouterr().err


def test_ripple_bench_needs_ten_pulses(tmp_path, capsys):
    write_train(tmp_path / "ripple.txt", 12.6, [0.1] * 13, [5e-12] * 13)
    assert post.main(["ripple", "--dir", str(tmp_path)]) == 1
    assert "10 needed" in capsys.readouterr().err


def ripple_peaks(count, drift=0.0, depth=0.01):
    falls = (np.arange(count) + 0.5) * PERIOD
    ramp = drift * (falls - falls[2]) / (9 * PERIOD)
    return list(0.1 + depth * np.sin(2 * np.pi * 100e6 * falls + 0.7) + ramp)


def test_ripple_bench(tmp_path, capsys):
    peaks = ripple_peaks(14)
    peaks[7] = 0.082
    write_train(tmp_path / "ripple.txt", 13.6, peaks, [5e-12] * 14)
    printed = figures(capsys, "ripple", "--dir", str(tmp_path))
    assert printed["peak_min_mv"] == pytest.approx(82.0, abs=0.1)


@pytest.mark.parametrize("drift", [0.0, 0.002, -0.003])
def test_ripple_settledness_fits_out_the_ripple(tmp_path, capsys, drift):
    # a 1 mV step of 0.1 V over the ten measured pulses is a drift of 1 %
    write_train(tmp_path / "ripple.txt", 13.6, ripple_peaks(14, drift), [5e-12] * 14)
    printed = figures(capsys, "ripple", "--dir", str(tmp_path))
    assert printed["settle_pct"] == pytest.approx(abs(drift) / (0.1 + drift / 2) * 100, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.08, 0.11), (0.11, 0.08)])
def test_select_ratio_is_sel3_over_sel0(tmp_path, capsys, low, high):
    write_train(tmp_path / "select0.txt", 5.6, [low] * 6, [5e-12] * 6)
    write_train(tmp_path / "select3.txt", 5.6, [high] * 6, [5e-12] * 6)
    printed = figures(capsys, "select", "--dir", str(tmp_path))
    assert printed["peak_ratio"] == pytest.approx(high / low, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.1, 0.102), (0.102, 0.1)])
def test_select_settledness_is_the_worse_select(tmp_path, capsys, first, second):
    write_train(tmp_path / "select0.txt", 5.6, [0.08] * 6, [5e-12] * 6)
    write_train(tmp_path / "select3.txt", 5.6, [0.1, 0.1, first, second, 0.101, 0.1], [5e-12] * 6)
    printed = figures(capsys, "select", "--dir", str(tmp_path))
    assert printed["settle_pct"] == pytest.approx(0.002 / 0.101 * 100, rel=1e-3)


def write_restart(path, first_peaks, first_delays):
    # two bursts of five periods with the trigger held at 0 V for ten periods between them
    t = time_axis(20.6)
    gate = ((t < 5e-9) | (t >= 15e-9)).astype(float)
    v = np.zeros_like(t)
    for burst, start in enumerate((0, 15)):
        for k in range(5):
            peak = first_peaks[burst] if k == 0 else 0.1
            delay = first_delays[burst] if k == 0 else 150e-12
            centre = (start + k + 0.5) * PERIOD + delay
            v += peak * np.exp(-4 * np.log(2) * ((t - centre) / 5e-12) ** 2)
    write_wrdata(path, t, {**load(v), "v(trig_src)": trigger(t) * gate})


@pytest.mark.parametrize("first_peaks, first_delays", [
    ((0.093, 0.098), (150e-12, 152.5e-12)),
    ((0.098, 0.093), (152.5e-12, 150e-12)),
])
def test_restart_takes_the_worse_burst(tmp_path, capsys, first_peaks, first_delays):
    write_restart(tmp_path / "restart.txt", first_peaks, first_delays)
    printed = figures(capsys, "restart", "--dir", str(tmp_path))
    assert printed["first_peak_dev_pct"] == pytest.approx(7.0, abs=0.01)
    assert printed["first_delay_dev_ps"] == pytest.approx(2.5, abs=0.05)
    assert printed["first_peak_mv"] == pytest.approx(93.0, abs=0.01)
    assert printed["settle_pct"] == pytest.approx(0.0, abs=0.01)


def test_restart_needs_two_bursts(tmp_path, capsys):
    write_train(tmp_path / "restart.txt", 8.6, [0.1] * 9, [5e-12] * 9)
    assert post.main(["restart", "--dir", str(tmp_path)]) == 1
    assert "2 needed" in capsys.readouterr().err


def write_step(path, t, shift, step):
    # pulses move by shift from period 10 to 19 and by half of it later, vdd steps at 4 ns
    stepped = np.zeros_like(t)
    for k in range(36):
        moved = shift if 10 <= k < 20 else shift / 2 if k >= 20 else 0
        stepped += train(t, [0.1 if i == k else 0 for i in range(36)], [5e-12] * 36, delay=150e-12 + moved)
    supply = 1.2 + step * (t > 4e-9)
    write_wrdata(path, t, {**load(stepped), "v(trig_src)": trigger(t), "v(vdd_ext)": supply})


def write_twin(path, t):
    write_wrdata(path, t, {**load(train(t, [0.1] * 36, [5e-12] * 36)), "v(trig_src)": trigger(t),
                           "v(vdd_ext)": np.full_like(t, 1.2)})


@pytest.mark.parametrize("shift", [2.5e-12, -4e-12])
def test_supply_step_shift(tmp_path, capsys, shift):
    t = time_axis(36)
    write_twin(tmp_path / "twin.txt", t)
    write_step(tmp_path / "step.txt", t, shift, 0.02)
    printed = figures(capsys, "supply_step", "--dir", str(tmp_path), "--step-time", "4e-9")
    assert printed["peak_shift_ps"] == pytest.approx(abs(shift) * 1e12, abs=0.3)
    # settled: half the shift over 20 mV, with its sign
    assert printed["path_slope_ps_per_mv"] == pytest.approx(shift / 2 * 1e12 / 20, abs=0.005)


def test_supply_step_without_a_step_prints_no_slope(tmp_path, capsys):
    t = time_axis(36)
    write_twin(tmp_path / "twin.txt", t)
    write_step(tmp_path / "step.txt", t, 0.0, 0.0)
    printed = figures(capsys, "supply_step", "--dir", str(tmp_path), "--step-time", "4e-9")
    assert printed["peak_shift_ps"] == pytest.approx(0.0, abs=0.05)
    assert "path_slope_ps_per_mv" not in printed


def test_supply_step_needs_the_whole_span(tmp_path, capsys):
    for name in ("twin.txt", "step.txt"):
        write_train(tmp_path / name, 12, [0.1] * 12, [5e-12] * 12)
    assert post.main(["supply_step", "--dir", str(tmp_path)]) == 1
    assert "paired" in capsys.readouterr().err


def test_supply_step_needs_the_supply_column(tmp_path, capsys):
    for name in ("twin.txt", "step.txt"):
        write_train(tmp_path / name, 36, [0.1] * 36, [5e-12] * 36)
    assert post.main(["supply_step", "--dir", str(tmp_path)]) == 1
    assert "no column 'v(vdd_ext)'" in capsys.readouterr().err


def test_supply_step_missing_twin_fails(tmp_path, capsys):
    write_train(tmp_path / "step.txt", 36, [0.1] * 36, [5e-12] * 36)
    assert post.main(["supply_step", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def enable_train(errors=()):
    peaks = [0.0] * 3 + [0.1] * 10
    for period, value in errors:
        peaks[period] = value
    return peaks


@pytest.mark.parametrize("errors, expected", [
    ((), 10),
    (((2, 0.1),), 9),
    (((6, 0.0),), 9),
    (((1, 0.1), (9, 0.02)), 8),
])
def test_function_counts_periods(tmp_path, capsys, errors, expected):
    write_train(tmp_path / "function.txt", 13, enable_train(errors), [5e-12] * 13)
    printed = figures(capsys, "function", "--dir", str(tmp_path), "--enable-time", "3e-9")
    assert printed["periods_ok"] == expected


def test_function_double_lobe_is_wrong(tmp_path, capsys):
    t = time_axis(13)
    v = train(t, enable_train(), [5e-12] * 13, dips=[0] * 7 + [0.06] + [0] * 5)
    write_wrdata(tmp_path / "function.txt", t, {**load(v), "v(trig_src)": trigger(t)})
    printed = figures(capsys, "function", "--dir", str(tmp_path))
    assert printed["periods_ok"] == 9


def test_function_short_run_fails(tmp_path, capsys):
    write_train(tmp_path / "function.txt", 8, enable_train()[:8], [5e-12] * 8)
    assert post.main(["function", "--dir", str(tmp_path)]) == 1
    assert "too short" in capsys.readouterr().err


def test_startup_settle_time(tmp_path, capsys):
    periods = 40
    peaks = [0.0] * 10 + list(np.linspace(0.03, 0.095, 15)) + [0.1] * 15
    write_train(tmp_path / "startup.txt", periods, peaks, [5e-12] * periods)
    printed = figures(capsys, "startup", "--dir", str(tmp_path), "--valid-time", "10e-9")
    # the first pulse within 10 % of 100 mV is the one of 95.4 mV, in period 23
    assert printed["settle_ns"] == pytest.approx(23.5 + 0.15 - 10, abs=0.01)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["pulse"])


def test_garbled_waveform_fails(tmp_path, capsys):
    (tmp_path / "pulse.txt").write_text(" time v(out) v(trig_src)\n 0 0 0\n 1e-12 x 0\n 2e-12 0 0\n")
    assert post.main(["pulse", "--dir", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("moves", [(1e-12, 3e-12), (3e-12, 1e-12), (-3e-12, 1e-12)])
def test_peak_shift_takes_largest_in_any_order(moves):
    def made(trigger, delay):
        return pulse.Pulse(trigger=trigger, peak=0.1, time=trigger + delay, fwhm=5e-12, ringing=0, end=0)

    falls = [(k + 0.5) * PERIOD for k in range(40)]
    twin = [made(f, 150e-12) for f in falls]
    stepped = [made(f, 150e-12 + (moves[0] if k < 20 else moves[1])) for k, f in enumerate(falls)]
    assert post.peak_shift(stepped, twin, 0, 30e-9) == pytest.approx(3e-12)


def test_startup_counts_empty_periods_as_zero(tmp_path, capsys):
    periods = 30
    peaks = [0.0] * 8 + [-0.02] * 2 + [0.1] * 20
    t = time_axis(periods)
    v = train(t, [max(p, 0) for p in peaks], [5e-12] * periods)
    v -= train(t, [max(-p, 0) for p in peaks], [5e-12] * periods)
    write_wrdata(tmp_path / "startup.txt", t, {**load(v), "v(trig_src)": trigger(t)})
    printed = figures(capsys, "startup", "--dir", str(tmp_path), "--valid-time", "5e-9")
    assert printed["settle_ns"] == pytest.approx(10.5 + 0.15 - 5, abs=0.01)
    assert printed["settled_peak_mv"] == pytest.approx(100, abs=0.1)


def test_restart_reads_the_first_pulse_ringing(tmp_path, capsys):
    path = tmp_path / "restart.txt"
    write_restart(path, (0.1, 0.1), (150e-12, 150e-12))
    wave = np.loadtxt(path, skiprows=1)
    t, v = wave[:, 0], wave[:, 1] - wave[:, 2]
    # an undershoot of 15 mV 100 ps after the first peak of the second burst
    centre = (15 + 0.5) * PERIOD + 150e-12 + 100e-12
    v = v - 0.015 * np.exp(-4 * np.log(2) * ((t - centre) / 5e-12) ** 2)
    write_wrdata(path, t, {**load(v), "v(trig_src)": wave[:, 3]})
    printed = figures(capsys, "restart", "--dir", str(tmp_path))
    assert printed["first_ringing_pct"] == pytest.approx(15.0, abs=0.2)
