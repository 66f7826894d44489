"""Power-down pulse and clock stop measurement against synthetic runs."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from alkrest.interruption import WEIGHTS, main, measure_pulse, measure_stop, run_seconds
from alkrest.waves import MeasurementError
from synthetic import PERIOD, STEP, SUPPLY, ramp_wave, write_waves

CASES = Path(__file__).parent / "cases"


def code_waves(time, waves, changes):
    """CODE pins from (time, code) changes."""
    for bit in range(4):
        waves[f"v(code_{bit})"] = ramp_wave(time, [(when, SUPPLY * ((code >> bit) & 1)) for when, code in changes])


def pulse_run(pg_fall=426e-9, pg_rise=500e-9, drop=427e-9, back=760e-9, code_back=9, code_drop=0, code_drop_time=None,
              weights=WEIGHTS, extra_pulse=False, pre_fall=550.5e-9, fine_step=25e-12):
    # Step finely where the headers turn on, as the bench does
    time = np.unique(np.round(np.concatenate([np.arange(0, 900e-9, STEP), np.arange(19e-9, 45e-9, fine_step),
                                              np.arange(424e-9, min(pg_rise, 880e-9) + 2e-9, fine_step)]), 15))
    pd_changes = [(20e-9, 0.0), (425e-9, SUPPLY), (426e-9, 0.0)]
    if extra_pulse:
        pd_changes += [(600e-9, SUPPLY), (601e-9, 0.0)]
    waves = {"v(clk)": ((time % PERIOD) < PERIOD / 2).astype(float) * SUPPLY,
             "v(pd)": ramp_wave(time, pd_changes, start=SUPPLY),
             "v(xdut.pg)": ramp_wave(time, [(40e-9, SUPPLY), (pg_fall, 0.0), (pg_rise, SUPPLY)]),
             "v(valid)": ramp_wave(time, [(270e-9, SUPPLY), (drop, 0.0), (back, SUPPLY)]),
             "v(xdut.pre)": ramp_wave(time, [(pre_fall, 0.0), (pre_fall + 90e-9, SUPPLY)], start=SUPPLY)}
    code_waves(time, waves, [(270e-9, 9), (code_drop_time or drop, code_drop), (back, code_back)])
    for row, weight in enumerate(weights):
        waves[f"v(xdut.xline.xcell{row}_q)"] = np.full_like(time, SUPPLY * weight)
    return time, waves


def stop_run(stop=415e-9, pause=10e-6, code_after=9, cl_end=0.99, rl_end=0.995):
    time = np.arange(0, stop + pause + 500e-9, STEP)
    clock = ((time % PERIOD) < PERIOD / 2).astype(float) * SUPPLY
    clock[(time >= stop) & (time < stop + pause)] = 0.0
    waves = {"v(clk)": clock, "v(pd)": ramp_wave(time, [(20e-9, 0.0)], start=SUPPLY),
             "v(xdut.pg)": ramp_wave(time, [(40e-9, SUPPLY)]),
             "v(xdut.pre)": np.zeros_like(time),
             "v(valid)": ramp_wave(time, [(270e-9, SUPPLY)])}
    code_waves(time, waves, [(270e-9, 9), (stop + pause + 90e-9, code_after)])
    share = np.clip((time - stop) / max(pause, STEP), 0, 1)
    waves["v(xdut.cl)"] = 1.0 + (cl_end - 1.0) * share
    waves["v(xdut.rl)"] = 1.0 + (rl_end - 1.0) * share
    return time, waves


def test_known_pulse_recovery():
    print("pd_pulse: 1 ns pulse, power-good low 74 ns, VALID back 335 ns after the pulse")
    found = measure_pulse(*pulse_run(), SUPPLY, 9)
    assert found["pulse_ns"] == pytest.approx(1.0, abs=0.1)
    assert found["pg_low_ns"] == pytest.approx(74.0, abs=0.3)
    assert found["recovery_ns"] == pytest.approx(335.0, abs=0.3)
    assert found["valid_dropped"]
    assert found["valid_errors"] == 0
    assert found["recovered"] and found["weights_kept"]


def test_coarse_step_where_the_headers_turn_on_fails():
    print("pd_pulse: 60 ps steps from the pulse to the return of power-good, against 50 ps")
    with pytest.raises(MeasurementError, match="where the headers turn on"):
        measure_pulse(*pulse_run(fine_step=60e-12), SUPPLY, 9)
    found = measure_pulse(*pulse_run(fine_step=40e-12), SUPPLY, 9)
    assert 39 < found["header_step_ps"] <= 50


def test_worst_phase_is_recognised():
    print("pd_pulse: power-good back 5.2 ns after an edge, precharge released after the second edge that follows")
    found = measure_pulse(*pulse_run(pg_rise=505e-9, pre_fall=550.5e-9), SUPPLY, 9)
    assert found["pg_phase_ns"] == pytest.approx(5.2, abs=0.3)
    assert found["late_phase"] is True


def test_early_phase_is_recognised_and_gives_no_recovery(capsys, tmp_path):
    print("pd_pulse: precharge released after the first edge that follows power-good")
    time, waves = pulse_run(pg_rise=505e-9, pre_fall=530.5e-9)
    found = measure_pulse(time, waves, SUPPLY, 9)
    assert found["pg_phase_ns"] == pytest.approx(5.2, abs=0.3)
    assert found["late_phase"] is False
    write_waves(tmp_path / "pd_pulse_waves.txt", time, waves)
    shutil.copy(CASES / "pd_pulse_run.log", tmp_path / "run.log")
    main([str(tmp_path), "--event", "pulse", "--count", "9", "--vdd", str(SUPPLY)])
    printed = capsys.readouterr().out
    assert "recovery_ns" not in printed
    assert "late_phase = 0" in printed


def test_pulse_figures_and_cpu_time_are_printed(capsys, tmp_path):
    print("pd_pulse: every figure printed, analysis time summed over the eight runs of the log")
    time, waves = pulse_run()
    write_waves(tmp_path / "pd_pulse_waves.txt", time, waves)
    shutil.copy(CASES / "pd_pulse_run.log", tmp_path / "run.log")
    main([str(tmp_path), "--event", "pulse", "--count", "9", "--vdd", str(SUPPLY)])
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["recovery_ns"]) == pytest.approx(335.0, abs=0.3)
    assert "late_phase = 1" in printed
    assert "cpu_minutes = 4.000" in printed
    assert "right = 1" in printed


def test_run_seconds_sum_every_run():
    print("interruption: eight runs of 30 s each in one log")
    assert run_seconds(CASES / "pd_pulse_run.log") == pytest.approx(240.0)


def test_missing_or_garbled_run_times_fail(tmp_path):
    print("interruption: no log, a log without a time, and a time that is not a number")
    with pytest.raises(MeasurementError):
        run_seconds(tmp_path / "run.log")
    with pytest.raises(MeasurementError):
        run_seconds(CASES / "pd_pulse_run_no_time.log")
    with pytest.raises(MeasurementError):
        run_seconds(CASES / "pd_pulse_run_garbled_time.log")


def test_missing_run_log_fails(tmp_path):
    print("pd_pulse: waveforms without the run's log")
    time, waves = pulse_run()
    write_waves(tmp_path / "pd_pulse_waves.txt", time, waves)
    with pytest.raises(SystemExit):
        main([str(tmp_path), "--event", "pulse", "--count", "9", "--vdd", str(SUPPLY)])


def test_wrong_code_after_recovery_fails(capsys, tmp_path):
    print("pd_pulse: VALID rises again with CODE 8 where 9 is right")
    time, waves = pulse_run(code_back=8)
    found = measure_pulse(time, waves, SUPPLY, 9)
    assert found["valid_errors"] > 0 and not found["recovered"]
    write_waves(tmp_path / "pd_pulse_waves.txt", time, waves)
    shutil.copy(CASES / "pd_pulse_run.log", tmp_path / "run.log")
    main([str(tmp_path), "--event", "pulse", "--count", "9", "--vdd", str(SUPPLY)])
    assert "right = 1" not in capsys.readouterr().out


def test_partial_reset_with_valid_high_is_counted():
    print("pd_pulse: CODE changes to 3 while VALID stays high")
    found = measure_pulse(*pulse_run(drop=890e-9, back=895e-9, code_drop=3, code_drop_time=440e-9), SUPPLY, 9)
    assert found["valid_errors"] > 0


def test_lost_weight_is_found():
    print("pd_pulse: row 2 reads 1 after the pulse")
    weights = list(WEIGHTS)
    weights[2] = 1
    assert not measure_pulse(*pulse_run(weights=weights), SUPPLY, 9)["weights_kept"]


def test_pulse_that_does_not_reset_reads_zero_low_time():
    print("pd_pulse: power-good and VALID stay high through the pulse")
    found = measure_pulse(*pulse_run(pg_fall=2e-6, pg_rise=3e-6, drop=2e-6, back=3e-6), SUPPLY, 9)
    assert found["pg_low_ns"] == 0.0
    assert not found["valid_dropped"] and found["recovery_ns"] is None
    assert found["valid_errors"] == 0 and found["recovered"]


def test_two_pulses_fail():
    print("pd_pulse: two pulses where one is expected")
    with pytest.raises(MeasurementError):
        measure_pulse(*pulse_run(extra_pulse=True), SUPPLY, 9)


def test_known_clock_stop_and_drift():
    print("clock_stop: 10 us pause, CL falls 10 mV and RL 5 mV")
    found = measure_stop(*stop_run(), SUPPLY, 9)
    assert found["pause_us"] == pytest.approx(10.02, abs=0.01)
    assert found["cl_drift_mv"] == pytest.approx(-10.0, abs=0.1)
    assert found["difference_drift_mv"] == pytest.approx(-5.0, abs=0.1)
    assert found["valid_errors"] == 0 and found["recovered"] and found["valid_after"] > 10


def test_drift_sign_follows_the_lines():
    print("clock_stop: RL falls more than CL")
    found = measure_stop(*stop_run(cl_end=0.995, rl_end=0.99), SUPPLY, 9)
    assert found["difference_drift_mv"] == pytest.approx(5.0, abs=0.1)


def test_wrong_code_after_the_stop_fails():
    print("clock_stop: CODE 10 with VALID high after the clock runs again")
    found = measure_stop(*stop_run(code_after=10), SUPPLY, 9)
    assert found["valid_errors"] > 0 and not found["recovered"]


def test_clock_that_never_stops_fails():
    print("clock_stop: no pause in the clock")
    with pytest.raises(MeasurementError):
        measure_stop(*stop_run(pause=0.0), SUPPLY, 9)


def test_missing_and_garbled_files_fail(tmp_path):
    print("interruption: no waveform file, then a garbled one")
    with pytest.raises(SystemExit):
        main([str(tmp_path), "--event", "stop", "--count", "9", "--vdd", str(SUPPLY)])
    (tmp_path / "clock_stop_waves.txt").write_text("time v(clk)\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(SystemExit):
        main([str(tmp_path), "--event", "stop", "--count", "9", "--vdd", str(SUPPLY)])
