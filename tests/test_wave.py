import numpy as np
import pytest

from measure.wave import MeasureError, crossings, frequency, read_wrdata


def test_frequency_of_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    signal = np.sin(2 * np.pi * 1.7e9 * time)
    assert frequency(time, signal) == pytest.approx(1.7e9, rel=1e-4)


def test_rising_and_falling_edges_differ():
    time = np.linspace(0, 1e-9, 1001)
    signal = np.sin(2 * np.pi * 2e9 * time + 0.3)
    rise = crossings(time, signal, edge="rise")
    fall = crossings(time, signal, edge="fall")
    assert rise[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * 2e9), rel=1e-4)
    assert fall[0] == pytest.approx((np.pi - 0.3) / (2 * np.pi * 2e9), rel=1e-4)


def test_level_shifts_crossing():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 1.0, 2.0])
    assert crossings(time, signal, level=1.5)[0] == pytest.approx(1.5)


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        frequency(time, np.sin(2 * np.pi * 1e9 * time))


def test_bad_edge_name_fails():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], edge="up")


def test_time_must_increase():
    with pytest.raises(MeasureError):
        crossings([0, 1, 1], [-1, 1, -1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "none.dat", ["v"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1\n1 abc\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, ["a", "b"])


def test_reads_two_vectors(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text("0 1 0 5\n1 2 1 6\n")
    wave = read_wrdata(path, ["a", "b"])
    assert list(wave["b"]) == [5, 6]
    assert list(wave["time"]) == [0, 1]
