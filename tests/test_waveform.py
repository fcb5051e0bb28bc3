from pathlib import Path

import numpy as np
import pytest

from measure.waveform import WaveformError, read

CASES = Path(__file__).parent / "cases"


def test_reads_columns_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out) v(trig_src)\n 0 1 2\n 1e-12 3 4\n 2e-12 5 6\n")
    wave = read(path)
    assert list(wave.time) == [0, 1e-12, 2e-12]
    assert list(wave["V(OUT)"]) == [1, 3, 5]
    assert list(wave["v(trig_src)"]) == [2, 4, 6]
    assert "v(out)" in wave


def test_unknown_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n 0 1\n 1e-12 3\n 2e-12 5\n")
    with pytest.raises(WaveformError, match="no column"):
        read(path)["v(trig_src)"]


def test_repeated_time_point_keeps_later_sample():
    wave = read(CASES / "repeated_point.txt")
    assert list(wave.time) == [0, 1e-12, 2e-12]
    assert wave["v(out)"][1] == pytest.approx(1.5e-3)


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "empty"),
    ("garbled.txt", "not a number"),
    ("no_header.txt", "header"),
    ("ragged.txt", "fields"),
    ("backwards.txt", "backwards"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(WaveformError, match=message):
        read(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read(tmp_path / "absent.txt")


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n 0 1\n 1e-12 nan\n 2e-12 5\n")
    with pytest.raises(WaveformError, match="finite"):
        read(path)
