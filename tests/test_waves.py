"""Edge, level and integral measurements."""

import numpy as np
import pytest

from alkrest.waves import MeasurementError, analysis_seconds, crossings, integral, logic_at, read_waves


def test_crossing_of_a_known_ramp():
    print("crossing: ramp from 0 to 1 V between 10 and 20 ns")
    time = np.linspace(0, 30e-9, 301)
    values = np.clip((time - 10e-9) / 10e-9, 0, 1)
    assert crossings(time, values, 0.5, +1) == pytest.approx([15e-9], abs=1e-12)
    assert crossings(time, values, 0.25, +1) == pytest.approx([12.5e-9], abs=1e-12)
    assert len(crossings(time, values, 0.5, -1)) == 0


def test_falling_and_rising_edges_are_told_apart():
    print("crossing: a pulse rises at 5 ns and falls at 12 ns")
    time = np.linspace(0, 20e-9, 2001)
    values = ((time > 5e-9) & (time < 12e-9)).astype(float)
    rise = crossings(time, values, 0.5, +1)
    fall = crossings(time, values, 0.5, -1)
    assert rise[0] == pytest.approx(5e-9, abs=2e-11)
    assert fall[0] == pytest.approx(12e-9, abs=2e-11)


def test_logic_levels_and_a_mid_rail_error():
    print("logic: 0, 1 and a level at half the supply")
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 1.8, 0.9, 0.1])
    assert logic_at(time, values, [0, 1e-9, 3e-9], 1.8).tolist() == [False, True, False]
    with pytest.raises(MeasurementError):
        logic_at(time, values, [2e-9], 1.8)


def test_integral_of_a_constant_and_a_ramp():
    print("integral: 2 mA over 10 ns, and a ramp")
    time = np.linspace(0, 20e-9, 201)
    assert integral(time, np.full_like(time, 2e-3), 5e-9, 15e-9) == pytest.approx(2e-11, rel=1e-9)
    assert integral(time, time * 1e6, 0, 10e-9) == pytest.approx(5e-11, rel=1e-9)
    assert integral(time, -np.full_like(time, 2e-3), 5e-9, 15e-9) == pytest.approx(-2e-11, rel=1e-9)
    with pytest.raises(MeasurementError):
        integral(time, time, 10e-9, 30e-9)


def test_missing_and_garbled_files_fail(tmp_path):
    print("reading: a missing file, a short file and a garbled number")
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text("time v(a)\n")
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("time v(a)\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "garbled.txt")
    (tmp_path / "ragged.txt").write_text("time v(a)\n0 1\n1e-9\n2e-9 1\n")
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "ragged.txt")


def test_analysis_time_is_read_or_refused(tmp_path):
    print("log: the analysis time, and a log without it")
    (tmp_path / "run.log").write_text("Circuit: x\nTotal analysis time (seconds) = 123.5\n")
    assert analysis_seconds(tmp_path / "run.log") == pytest.approx(123.5)
    (tmp_path / "bad.log").write_text("Circuit: x\n")
    with pytest.raises(MeasurementError):
        analysis_seconds(tmp_path / "bad.log")
