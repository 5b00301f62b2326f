"""Waveform reader against damaged files"""

import numpy as np
import pytest

import waveform
from synthetic import write_wrdata


def time_points():
    return np.arange(0.0, 1.0e-9, 1e-11).size


def clean_file(path):
    time = np.arange(0.0, 1.0e-9, 1e-11)
    return write_wrdata(path, {"time": time, "v(q)": np.linspace(0.0, 34e-6, time.size)})


def test_clean_file_reads(tmp_path):
    table = waveform.read(clean_file(tmp_path / "clean.dat"), ["time", "v(q)"])
    assert table["time"].size == time_points()
    assert table["v(q)"][-1] == pytest.approx(34e-6)


def test_cut_inside_the_last_number_fails(tmp_path):
    path = clean_file(tmp_path / "cut.dat")
    text = path.read_text()
    # drop the newline and the exponent, so that 3.4e-05 reads as 3.4
    path.write_text(text[: text.rstrip("\n").rindex("e")])
    with pytest.raises(waveform.WaveformError, match="cut"):
        waveform.read(path)


def test_cut_after_a_whole_number_fails(tmp_path):
    path = clean_file(tmp_path / "cut.dat")
    path.write_text(path.read_text().rstrip("\n"))
    with pytest.raises(waveform.WaveformError, match="cut"):
        waveform.read(path)


def test_repeated_time_stamp_fails(tmp_path):
    time = np.arange(0.0, 1.0e-9, 1e-11)
    time[50] = time[49]
    path = write_wrdata(tmp_path / "repeat.dat", {"time": time, "v(q)": np.zeros_like(time)})
    with pytest.raises(waveform.WaveformError, match="does not increase"):
        waveform.read(path)


def test_backward_time_fails(tmp_path):
    time = np.arange(0.0, 1.0e-9, 1e-11)[::-1]
    path = write_wrdata(tmp_path / "backward.dat", {"time": time, "v(q)": np.zeros_like(time)})
    with pytest.raises(waveform.WaveformError, match="does not increase"):
        waveform.read(path)
