"""Crossings table against made-up run logs."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "tools" / "crossings_table.py"
specification = importlib.util.spec_from_file_location("crossings_table", SCRIPT)
crossings_table = importlib.util.module_from_spec(specification)
specification.loader.exec_module(crossings_table)


def write_log(folder, crossing, bench, lines, status=0):
    path = folder / crossing / f"{bench}.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"command: signoff sim bench/crossings.toml {bench} --corner x", *lines,
                               f"exit status {status}"]) + "\n")


def full_set(folder, wake_ns=245.8, offsets=None, pg_low_min_ns=8.1, pg_low_max_ns=18.5, pd_pulse=None):
    """Logs of every crossing and bench, each meeting its limits unless asked otherwise."""
    offsets = offsets if offsets is not None else [(-1) ** index * 2.0 for index in range(30)]
    for crossing, *_ in crossings_table.CROSSINGS:
        write_log(folder, crossing, "precharge_settle", ["precharge_settle x: settle_up_ns=4.06, settle_dn_ns=1.97"])
        write_log(folder, crossing, "cell_write", ["cell_write x: write_ns=0.11, written=1"])
        write_log(folder, crossing, "cell_leakage", ["cell_leakage x: leak_q1_na=0.3, leak_q0_na=0.3, kept=1"])
        write_log(folder, crossing, "power_control", [
            "power_control x: pg_delay_ns=20, idd_pd_ua=0.02, vdd_droop_mv=12, vddl_settle_mv=0, "
            f"pg_low_min_ns={pg_low_min_ns}, pg_low_max_ns={pg_low_max_ns}, vddc_trip_pct=60, vddl_dip_mv=18, vddl_step_mv=0, vddc_dip_mv=41"])
        write_log(folder, crossing, "comparator_offset", ["comparator_offset x mismatch: offset_mv=-2..2(sigma 2)"])
        for index, offset in enumerate(offsets):
            run = folder / crossing / "comparator_offset" / "spec" / "comparator_offset" / f"x_sample_{index + 1}"
            run.mkdir(parents=True, exist_ok=True)
            (run / "run.log").write_text(f"offset_mv = {offset}\n")
        write_log(folder, crossing, "comparator_delay", ["comparator_delay x: delay_ns=0.73"])
        write_log(folder, crossing, "wake", [f"wake x: first_fall=1e-07..2e-07, pg_delay_ns=5.4, pg_phase_ns=0.79, "
                                             f"wake_ns={wake_ns}"])
        write_log(folder, crossing, "pd_pulse", [pd_pulse or
                  "pd_pulse x: first_fall=1e-07..2e-07, pulse_ns=0.101, pg_low_ns=18.2, pg_phase_ns=0.9, late_phase=1, "
                  "valid_dropped=1, recovery_ns=263.4, valid_errors=0, recovered=1, weights_kept=1, cpu_minutes=5.1, "
                  "right=1"])


def test_known_logs_pass_and_give_their_figures(tmp_path):
    print("crossings_table: every log meets its limits")
    full_set(tmp_path)
    out = tmp_path / "crossings.md"
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(out)]) == 0
    results, _, problems = crossings_table.collect(tmp_path)
    assert not problems
    sigma = next(result["value"] for result in results if result["figure"] == "offset_sigma_mv")
    mean = next(result["value"] for result in results if result["figure"] == "offset_mean_mv")
    assert sigma == pytest.approx(2.034, abs=0.001)
    assert mean == pytest.approx(0.0, abs=1e-9)
    assert "245.8" in out.read_text()


def test_a_figure_over_its_limit_fails(tmp_path):
    print("crossings_table: wake_ns of 315 ns against 300 ns")
    full_set(tmp_path, wake_ns=315)
    out = tmp_path / "crossings.md"
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(out)]) == 1
    assert "315 (fails)" in out.read_text()


def test_missing_offset_samples_fail(tmp_path):
    print("crossings_table: 29 offset samples where 30 are asked for")
    full_set(tmp_path, offsets=[1.0, -1.0] * 14 + [0.5])
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(tmp_path / "crossings.md")]) == 1


def test_missing_and_garbled_logs_fail(tmp_path):
    print("crossings_table: one log missing, one without its exit status")
    full_set(tmp_path)
    (tmp_path / "slow_cold" / "wake.log").unlink()
    garbled = tmp_path / "ff_passives_high" / "cell_write.log"
    garbled.write_text(garbled.read_text().replace("exit status 0\n", ""))
    out = tmp_path / "crossings.md"
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(out)]) == 1
    text = out.read_text()
    assert "wake at slow_cold did not run" in text
    assert "does not end with an exit status" in text


def test_a_run_that_failed_is_marked(tmp_path):
    print("crossings_table: a run that exited with status 1")
    full_set(tmp_path)
    write_log(tmp_path, "slow_cold", "cell_write", ["cell_write x: write_ns=0.11, written=1"], status=1)
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(tmp_path / "crossings.md")]) == 1


def test_restart_figures_are_read_and_judged(tmp_path):
    print("crossings_table: pd_pulse's restart of 263.4 ns passes, and 312.5 ns fails")
    full_set(tmp_path)
    out = tmp_path / "crossings.md"
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(out)]) == 0
    results, _, _ = crossings_table.collect(tmp_path)
    restarts = [result for result in results if result["bench"] == "pd_pulse" and result["figure"] == "recovery_ns"]
    assert len(restarts) == len(crossings_table.CROSSINGS)
    assert all(result["value"] == pytest.approx(263.4) and result["verdict"] == "pass" for result in restarts)
    assert "### pd_pulse" in out.read_text()
    full_set(tmp_path, pd_pulse="pd_pulse x: pg_low_ns=18.2, late_phase=1, recovery_ns=312.5, valid_errors=0, "
                                "weights_kept=1")
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(out)]) == 1
    assert "312.5 (fails)" in out.read_text()


def test_restart_without_its_figure_or_in_the_wrong_phase_fails(tmp_path):
    print("crossings_table: pd_pulse printed no recovery_ns, then an early phase")
    full_set(tmp_path, pd_pulse="pd_pulse x: pg_low_ns=18.2, late_phase=1, valid_errors=0, weights_kept=1")
    out = tmp_path / "crossings.md"
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(out)]) == 1
    assert "pd_pulse printed no recovery_ns" in out.read_text()
    full_set(tmp_path, pd_pulse="pd_pulse x: pg_low_ns=18.2, late_phase=0, recovery_ns=243.4, valid_errors=0, "
                                "weights_kept=1")
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(out)]) == 1


def test_power_good_low_window_is_judged_on_both_sides(tmp_path):
    print("crossings_table: power-good low 8.1 to 18.5 ns passes, a longest of 57 ns and a shortest of 1.5 ns fail")
    full_set(tmp_path)
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(tmp_path / "crossings.md")]) == 0
    full_set(tmp_path, pg_low_max_ns=57)
    out = tmp_path / "crossings.md"
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(out)]) == 1
    assert "57 (fails)" in out.read_text()
    full_set(tmp_path, pg_low_min_ns=1.5)
    assert crossings_table.main(["--folder", str(tmp_path), "--out", str(out)]) == 1
    assert "1.5 (fails)" in out.read_text()
