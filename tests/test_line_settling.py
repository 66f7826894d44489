"""Line settling against synthetic runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from alkrest.waves import MeasurementError  # noqa: E402
from line_settling import line_settling, main  # noqa: E402
from synthetic import SUPPLY, column_run, write_waves  # noqa: E402


def test_settling_of_a_known_line():
    print("line_settling: a 50 mV LSB line settling with 0.4 ns")
    report, rows = line_settling(*column_run(lsb=0.05, settle_tau=0.4e-9), SUPPLY)
    assert report.lsb_mv == pytest.approx(50.0, rel=1e-3)
    # The largest step is 7.5 LSB, which takes ln(7.5 / 0.05) time constants into the band. The
    # synthetic clock jumps between two samples, so its edge reads half a sample (0.125 ns) early.
    assert max(row[2] for row in rows) == pytest.approx(0.4 * np.log(7.5 / 0.05) + 0.125, abs=0.03)
    # The line leaves its old level within one sample of the edge.
    assert max(row[3] for row in rows) == pytest.approx(0.125, abs=0.13)


def test_slower_line_settles_later():
    print("line_settling: a line settling with 0.8 ns instead of 0.4 ns")
    fast = max(row[2] for row in line_settling(*column_run(lsb=0.05, settle_tau=0.4e-9), SUPPLY)[1])
    slow = max(row[2] for row in line_settling(*column_run(lsb=0.05, settle_tau=0.8e-9), SUPPLY)[1])
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_a_flat_line_fails():
    print("line_settling: a line that never moves")
    with pytest.raises(MeasurementError, match="no LSB"):
        line_settling(*column_run(margin=0.02), SUPPLY)


def test_the_script_prints_each_step(tmp_path, capsys):
    print("line_settling: the command line on a written run")
    write_waves(tmp_path / "column_waves.txt", *column_run(lsb=0.05, settle_tau=0.4e-9))
    main([str(tmp_path), "--vdd", str(SUPPLY)])
    printed = capsys.readouterr().out
    assert "code_errors = 0" in printed
    assert "line_lsb_mv = 50.0" in printed
    assert all(f"step_{step}_settle_ns" in printed for step in range(4))
    assert "line_settle_ns = " in printed
    assert "plate_settle_ns = " in printed
