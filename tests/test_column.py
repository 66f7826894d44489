"""Column bench measurement against synthetic runs."""

import numpy as np
import pytest

from alkrest.column import analyse, main
from alkrest.waves import MeasurementError
from synthetic import SUPPLY, column_run, write_waves


def test_a_correct_column_has_no_code_error():
    print("column: every count right")
    time, waves = column_run()
    report = analyse(time, waves, SUPPLY)
    assert report.code_errors == 0
    assert report.valid_errors == 0
    assert report.missing_counts == []


def test_each_release_phase_gives_the_same_result():
    print("column: release at edges 3 to 7")
    for release in range(3, 8):
        report = analyse(*column_run(release=release), SUPPLY)
        assert report.code_errors == 0, release


def test_one_wrong_count_is_one_error():
    print("column: count 6 returns 7")
    time, waves = column_run(code_fault=lambda count, code: 7 if count == 6 else code)
    report = analyse(time, waves, SUPPLY)
    assert report.wrong_counts == [6]
    assert report.code_errors == 1


def test_swapped_code_bits_are_caught():
    print("column: CODE bits 0 and 1 swapped")
    time, waves = column_run()
    waves["v(code_0)"], waves["v(code_1)"] = waves["v(code_1)"], waves["v(code_0)"]
    report = analyse(time, waves, SUPPLY)
    assert set(report.wrong_counts) == {1, 2, 5, 6, 9, 10, 13, 14}


def test_valid_stuck_low_fails():
    print("column: VALID never rises")
    time, waves = column_run()
    waves["v(valid)"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        analyse(time, waves, SUPPLY)


def test_valid_high_during_a_write_is_counted():
    print("column: VALID high for a conversion that saw a write")
    time, waves = column_run(valid_fault=lambda number, valid: valid or number == 5)
    report = analyse(time, waves, SUPPLY)
    assert report.valid_errors == 1


def test_a_first_conversion_marked_valid_is_counted():
    print("column: VALID high for the first conversion after release")
    time, waves = column_run(valid_fault=lambda number, valid: valid or number == 0)
    assert analyse(time, waves, SUPPLY).valid_errors == 1


def test_a_count_never_converted_is_an_error():
    print("column: count 4 is never presented")
    report = analyse(*column_run(skip_counts=(4,)), SUPPLY)
    assert 4 in report.missing_counts
    assert report.code_errors >= 1


def test_energy_from_a_known_current():
    print("column: 1 mA at 1.8 V over 100 ns is 180 pJ")
    report = analyse(*column_run(), SUPPLY)
    assert report.energy_pj == pytest.approx(180.0, rel=1e-3)


def test_rail_shares_from_known_currents():
    print("column: 0.6 mA on VDDC and 0.2 mA on VDDL at 1.8 V over 100 ns")
    report = analyse(*column_run(), SUPPLY)
    assert report.energies["vddc"] == pytest.approx(108.0, rel=1e-3)
    assert report.energies["vddl"] == pytest.approx(36.0, rel=1e-3)


def test_energy_picks_the_supply_sign():
    print("column: a current of the other sign gives negative energy")
    time, waves = column_run()
    waves["vdd_charge"] = -waves["vdd_charge"]
    assert analyse(time, waves, SUPPLY).energy_pj == pytest.approx(-180.0, rel=1e-3)


def test_a_missing_waveform_fails():
    print("column: no PRE waveform")
    time, waves = column_run()
    del waves["v(xdut.pre)"]
    with pytest.raises(MeasurementError):
        analyse(time, waves, SUPPLY)


def test_the_script_prints_its_figures(tmp_path, capsys):
    print("column: the command line on a written run")
    time, waves = column_run()
    write_waves(tmp_path / "column_waves.txt", time, waves)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 60\n")
    main([str(tmp_path), "--vdd", str(SUPPLY)])
    printed = capsys.readouterr().out
    assert "code_errors = 0" in printed
    assert "cpu_minutes = 1.000" in printed


def test_the_script_fails_without_its_log(tmp_path):
    print("column: the command line with no run.log")
    time, waves = column_run()
    write_waves(tmp_path / "column_waves.txt", time, waves)
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path), "--vdd", str(SUPPLY)])
    assert stop.value.code != 0


def test_decision_margin_of_a_known_line():
    print("column: the line 20 mV above and below the replica")
    assert analyse(*column_run(margin=0.02), SUPPLY).margin_mv == pytest.approx(20.0, rel=1e-6)
    assert analyse(*column_run(margin=-0.01), SUPPLY).margin_mv == pytest.approx(10.0, rel=1e-6)
