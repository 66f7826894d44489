"""Wake bench measurement against synthetic runs."""

import numpy as np
import pytest

from alkrest.wake import measure, main
from alkrest.waves import MeasurementError
from synthetic import PERIOD, STEP, SUPPLY, ramp_wave, write_waves


def wake_run(release=53.5e-9, power_good=60.5e-9, valid=300e-9, code=9, code_late=0.0, guard_step=25e-12):
    """A wake run whose time steps are guard_step from the release to 5 ns after power-good."""
    coarse = np.arange(0, 500e-9, STEP)
    guarded = np.arange(release, power_good + 5e-9, guard_step)
    time = np.union1d(coarse[(coarse < release) | (coarse > power_good + 5e-9)], guarded)
    waves = {"v(clk)": ((time % PERIOD) < PERIOD / 2).astype(float) * SUPPLY,
             "v(pd)": ramp_wave(time, [(release, 0.0)], start=SUPPLY),
             "v(xdut.pg)": ramp_wave(time, [(power_good, SUPPLY)]),
             "v(valid)": ramp_wave(time, [(valid, SUPPLY)], edge=0.2e-9)}
    for bit in range(4):
        waves[f"v(code_{bit})"] = ramp_wave(time, [(valid + code_late, SUPPLY * ((code >> bit) & 1))])
    return time, waves


def test_known_wake_time_and_power_good_delay():
    print("wake: release at 53.5 ns, VALID at 300 ns")
    found = measure(*wake_run(), SUPPLY, 9)
    assert found["wake_ns"] == pytest.approx(300 - 53.5, abs=0.2)
    assert found["pg_delay_ns"] == pytest.approx(60.5 - 53.5, abs=0.2)
    assert found["pg_phase_ns"] == pytest.approx(0.5, abs=0.3)
    assert found["code_right"]


def test_a_wrong_code_withholds_the_wake_time(capsys, tmp_path):
    print("wake: CODE reads 8 where 9 is right")
    time, waves = wake_run(code=8)
    assert not measure(time, waves, SUPPLY, 9)["code_right"]
    write_waves(tmp_path / "wake_waves.txt", time, waves)
    main([str(tmp_path), "--count", "9", "--vdd", str(SUPPLY)])
    assert "wake_ns" not in capsys.readouterr().out


def test_a_code_that_settles_after_valid_is_wrong():
    print("wake: CODE settles 2 ns after VALID")
    assert not measure(*wake_run(code_late=2e-9), SUPPLY, 9)["code_right"]


def test_valid_that_never_rises_fails():
    print("wake: VALID stays low")
    time, waves = wake_run()
    waves["v(valid)"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        measure(time, waves, SUPPLY, 9)


def test_power_good_before_release_is_not_taken():
    print("wake: power-good already high before release")
    time, waves = wake_run()
    waves["v(xdut.pg)"] = np.full_like(time, SUPPLY)
    with pytest.raises(MeasurementError):
        measure(time, waves, SUPPLY, 9)


def test_a_coarse_step_at_the_turn_on_fails():
    print("wake: 250 ps steps between release and power-good")
    with pytest.raises(MeasurementError, match="where the headers turn on"):
        measure(*wake_run(guard_step=STEP), SUPPLY, 9)


def test_the_header_step_is_reported():
    print("wake: 25 ps steps between release and power-good")
    assert measure(*wake_run(), SUPPLY, 9)["header_step_ps"] == pytest.approx(25.0, abs=0.1)
