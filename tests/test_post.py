import numpy as np
import pytest

from measure import post, pulse
from signals import PERIOD, time_axis, train, trigger, write_wrdata


def figures(capsys, *args):
    assert post.main(list(args)) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def write_train(path, periods, peaks, fwhms, **options):
    t = time_axis(periods)
    write_wrdata(path, t, {"v(out)": train(t, peaks, fwhms, **options), "v(trig_src)": trigger(t)})


def test_pulse_bench(tmp_path, capsys):
    dips = [-0.03, 0, -0.012, -0.018, 0]
    peaks = [0.05, 0.1, 0.1, 0.09, 0.1]
    write_train(tmp_path / "pulse.txt", 4.6, peaks, [9e-12, 5e-12, 6e-12, 5e-12, 5e-12], dips=dips)
    printed = figures(capsys, "pulse", "--dir", str(tmp_path))
    assert printed["fwhm_ps"] == pytest.approx(6.0, abs=0.03)
    assert printed["ringing_pct"] == pytest.approx(20.0, abs=0.3)
    assert printed["peak_mv"] == pytest.approx(90.0, abs=0.1)
    assert printed["delay_ps"] == pytest.approx(150.0, abs=0.3)


def test_ripple_bench_needs_ten_pulses(tmp_path, capsys):
    write_train(tmp_path / "ripple.txt", 9.6, [0.1] * 10, [5e-12] * 10)
    assert post.main(["ripple", "--dir", str(tmp_path)]) == 1
    assert "10 needed" in capsys.readouterr().err


def test_ripple_bench(tmp_path, capsys):
    peaks = [0.1] * 12
    peaks[7] = 0.082
    write_train(tmp_path / "ripple.txt", 12, peaks, [5e-12] * 12)
    printed = figures(capsys, "ripple", "--dir", str(tmp_path))
    assert printed["peak_min_mv"] == pytest.approx(82.0, abs=0.1)


@pytest.mark.parametrize("low, high", [(0.08, 0.11), (0.11, 0.08)])
def test_select_ratio_is_sel3_over_sel0(tmp_path, capsys, low, high):
    write_train(tmp_path / "select0.txt", 4, [low] * 4, [5e-12] * 4)
    write_train(tmp_path / "select3.txt", 4, [high] * 4, [5e-12] * 4)
    printed = figures(capsys, "select", "--dir", str(tmp_path))
    assert printed["peak_ratio"] == pytest.approx(high / low, rel=1e-3)


@pytest.mark.parametrize("shift", [2.5e-12, -4e-12])
def test_supply_step_shift(tmp_path, capsys, shift):
    t = time_axis(36)
    delays = [150e-12] * 36
    write_wrdata(tmp_path / "twin.txt", t, {"v(out)": train(t, [0.1] * 36, [5e-12] * 36), "v(trig_src)": trigger(t)})
    stepped = np.zeros_like(t)
    for k in range(36):
        moved = shift if k >= 10 and k < 20 else shift / 2 if k >= 20 else 0
        stepped += train(t, [0.1 if i == k else 0 for i in range(36)], [5e-12] * 36, delay=delays[k] + moved)
    write_wrdata(tmp_path / "step.txt", t, {"v(out)": stepped, "v(trig_src)": trigger(t)})
    printed = figures(capsys, "supply_step", "--dir", str(tmp_path), "--step-time", "4e-9")
    assert printed["peak_shift_ps"] == pytest.approx(abs(shift) * 1e12, abs=0.3)


def test_supply_step_needs_the_whole_span(tmp_path, capsys):
    for name in ("twin.txt", "step.txt"):
        write_train(tmp_path / name, 12, [0.1] * 12, [5e-12] * 12)
    assert post.main(["supply_step", "--dir", str(tmp_path)]) == 1
    assert "paired" in capsys.readouterr().err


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
    write_wrdata(tmp_path / "function.txt", t, {"v(out)": v, "v(trig_src)": trigger(t)})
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
    write_wrdata(tmp_path / "startup.txt", t, {"v(out)": v, "v(trig_src)": trigger(t)})
    printed = figures(capsys, "startup", "--dir", str(tmp_path), "--valid-time", "5e-9")
    assert printed["settle_ns"] == pytest.approx(10.5 + 0.15 - 5, abs=0.01)
    assert printed["settled_peak_mv"] == pytest.approx(100, abs=0.1)
