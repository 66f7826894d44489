"""Column bench measurement against synthetic runs."""

import numpy as np
import pytest

from alkrest.column import analyse, main
from alkrest.waves import MeasurementError
from alkrest.schedule import COUPLING_COUNTS, VECTOR_CYCLES, column_plan, coupling_plan
from synthetic import PERIOD, SUPPLY, column_run, write_waves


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
    print("column: 1 mA at 1.8 V and 10 uA at 1.0 V over 100 ns are 180 pJ and 1 pJ")
    report = analyse(*column_run(), SUPPLY)
    assert report.energies["vdd"] == pytest.approx(180.0, rel=1e-3)
    assert report.energies["vref"] == pytest.approx(1.0, rel=1e-3)
    assert report.energy_pj == pytest.approx(181.0, rel=1e-3)


def test_rail_shares_from_known_currents():
    print("column: 0.6 mA on VDDC and 0.2 mA on VDDL at 1.8 V over 100 ns")
    report = analyse(*column_run(), SUPPLY)
    assert report.energies["vddc"] == pytest.approx(108.0, rel=1e-3)
    assert report.energies["vddl"] == pytest.approx(36.0, rel=1e-3)


def test_energy_picks_the_supply_sign():
    print("column: a VDD current of the other sign gives negative energy")
    time, waves = column_run()
    waves["vdd_charge"] = -waves["vdd_charge"]
    report = analyse(time, waves, SUPPLY)
    assert report.energies["vdd"] == pytest.approx(-180.0, rel=1e-3)
    assert report.energy_pj == pytest.approx(-179.0, rel=1e-3)


def test_vref_counts_sunk_charge_too():
    print("column: VREF sinking 10 uA still costs 1 pJ a conversion")
    time, waves = column_run()
    waves["vref_energy"] = -waves["vref_energy"]
    assert analyse(time, waves, SUPPLY).energies["vref"] == pytest.approx(1.0, rel=1e-3)


def with_extra_energy(count, picojoules):
    """A run in which the sweep conversion of one count draws extra energy from VDD."""
    plan = column_plan()
    time, waves = column_run(plan=plan)
    report = analyse(time, waves, SUPPLY)
    conversion = next(c for c in report.conversions if c.all_ones and c.count == count)
    middle = (conversion.start_edge + 2.5) * PERIOD
    waves["vdd_charge"] = waves["vdd_charge"] - picojoules * 1e-12 / SUPPLY * (time > middle)
    return analyse(time, waves, SUPPLY)


def test_largest_conversion_early_or_late_in_the_sweep():
    plan = column_plan()
    for count in (plan.sweep_counts[0], plan.sweep_counts[-1]):
        print(f"column: 10 pJ more in the sweep conversion of count {count}")
        report = with_extra_energy(count, 10.0)
        assert report.energy_max_pj == pytest.approx(191.0, rel=1e-3)
        assert report.energy_pj == pytest.approx(181.0 + 10.0 / 16, rel=1e-3)


def test_energy_only_over_the_sweep():
    print("column: extra energy in a conversion outside the sweep changes nothing")
    time, waves = column_run()
    report = analyse(time, waves, SUPPLY)
    outside = next(c for c in report.conversions if c.count is not None and not c.all_ones and c.start_edge > 100)
    waves["vdd_charge"] = waves["vdd_charge"] - 10e-12 / SUPPLY * (time > (outside.start_edge + 2.5) * PERIOD)
    assert analyse(time, waves, SUPPLY).energy_max_pj == pytest.approx(181.0, rel=1e-3)


def test_an_incomplete_sweep_gives_no_energy():
    print("column: count 4 missing from the sweep")
    report = analyse(*column_run(skip_counts=(4,)), SUPPLY)
    assert report.energy_pj is None
    assert "not 0 to 15" in report.sweep_problem


def test_every_row_written_both_ways_and_read():
    print("column: the schedule writes each row to zero and to one, and reads both")
    plan = column_plan()
    report = analyse(*column_run(plan=plan), SUPPLY)
    judged = [c for c in report.conversions if c.count is not None and c.valid]
    assert any(c.count == 0 and not c.all_ones for c in judged)
    assert sorted(c.count for c in judged if c.all_ones) == list(range(16))
    assert len(plan.mixed_zero_rows) == 7
    assert plan.cycles + 19 + 8 <= 180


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
    assert "energy_pj = 181.0000" in printed
    assert "energy_vref_pj = 1.0000" in printed
    assert "energy_max_pj = 181.0000" in printed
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


def test_line_lsb_of_a_known_line():
    print("column: a 50 mV LSB line")
    report = analyse(*column_run(lsb=0.05, settle_tau=0.4e-9), SUPPLY)
    assert report.lsb_mv == pytest.approx(50.0, rel=1e-3)
    assert report.margin_mv == pytest.approx(25.0, rel=1e-3)
    assert len(report.decisions) == 4 * len([c for c in report.conversions if c.count is not None and c.valid])


def test_wrong_codes_give_their_own_trial_levels():
    print("column: count 6 returning 7 still fits the LSB")
    report = analyse(*column_run(lsb=0.05, code_fault=lambda count, code: 7 if count == 6 else code), SUPPLY)
    assert report.wrong_counts == [6]
    assert report.lsb_mv == pytest.approx(50.0, rel=1e-3)


def test_a_flat_line_gives_no_lsb():
    print("column: a line that never moves")
    report = analyse(*column_run(margin=0.02), SUPPLY)
    assert report.lsb_mv is None
    assert "mV a count" in report.lsb_problem


def test_sweep_activations_follow_the_plan():
    print("column: activations read at each sweep capture and their changes")
    plan = column_plan()
    report = analyse(*column_run(plan=plan), SUPPLY)
    vectors = {count: plan.activations[plan.sweep_start + VECTOR_CYCLES * index]
               for index, count in enumerate(plan.sweep_counts)}
    sweep = [c for c in report.conversions if c.all_ones]
    for conversion in sweep:
        assert conversion.activations == vectors[conversion.count]
    for before, after in zip(plan.sweep_counts, plan.sweep_counts[1:]):
        changed = bin(vectors[before] ^ vectors[after]).count("1")
        assert report.sweep_changes[after] == changed


def test_idle_rows_written_during_conversions_keep_their_codes():
    print("column: the coupling plan's written conversions are judged by code, with no shift on a clean line")
    time, waves = column_run(plan=coupling_plan(), lsb=0.05)
    report = analyse(time, waves, SUPPLY)
    assert report.written_conversions >= len(COUPLING_COUNTS)
    assert report.written_code_errors == 0
    assert report.write_shift_mv == pytest.approx(0, abs=1e-6)
    assert all(not c.valid for c in report.conversions if c.written)
