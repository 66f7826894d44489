"""Power-down bench measurement against synthetic runs."""

import numpy as np
import pytest

from alkrest.powerdown import measure
from alkrest.waves import MeasurementError
from synthetic import PERIOD, STEP, SUPPLY, ramp_wave

PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]


def powerdown_run(current=1.5e-6, lost=(), clock_at_end=True, late_write=False):
    time = np.arange(0, 1200e-9, STEP)
    running = (time < 700e-9) | ((time > 1000e-9) if clock_at_end else False)
    clock = (((time % PERIOD) < PERIOD / 2) & running).astype(float) * SUPPLY
    waves = {"v(clk)": clock, "v(valid)": ramp_wave(time, [(280e-9, SUPPLY), (700e-9, 0.0)]),
             "v(pd)": ramp_wave(time, [(60e-9, 0.0), (680e-9, SUPPLY)], start=SUPPLY)}
    first = 20 if not late_write else 40
    we, address, data = [], {bit: [] for bit in range(4)}, []
    for row in range(15):
        when = (first - 1 + row) * PERIOD + 0.3e-9
        we.append((when, SUPPLY))
        data.append((when, SUPPLY * PATTERN[row]))
        for bit in range(4):
            address[bit].append((when, SUPPLY * ((row >> bit) & 1)))
    we.append(((first + 14) * PERIOD + 0.3e-9, 0.0))
    waves["v(we)"] = ramp_wave(time, we)
    waves["v(wdata)"] = ramp_wave(time, data)
    for bit in range(4):
        waves[f"v(waddr_{bit})"] = ramp_wave(time, address[bit])
    for row in range(15):
        kept = PATTERN[row] ^ (row in lost)
        waves[f"v(xdut.xline.xcell{row}_q)"] = np.full_like(time, SUPPLY * kept)
    waves["i(vvdd)"] = np.where(time > 900e-9, -current, -1e-3)
    return time, waves


def test_known_current_and_kept_weights():
    print("power-down: 1.5 uA with every weight kept")
    found = measure(*powerdown_run(), SUPPLY)
    assert found["idd_ua"] == pytest.approx(1.5, rel=1e-6)
    assert found["lost_rows"] == []


def test_a_lost_weight_is_named():
    print("power-down: rows 4 and 11 flipped")
    assert measure(*powerdown_run(lost=(4, 11)), SUPPLY)["lost_rows"] == [4, 11]


def test_twice_the_current_reads_twice():
    print("power-down: 3 uA")
    assert measure(*powerdown_run(current=3e-6), SUPPLY)["idd_ua"] == pytest.approx(3.0, rel=1e-6)


def test_no_clock_in_the_window_fails():
    print("power-down: the clock stopped in the last 200 ns")
    with pytest.raises(MeasurementError):
        measure(*powerdown_run(clock_at_end=False), SUPPLY)


def test_writes_after_power_down_are_not_taken():
    print("power-down: writes that come after VALID fell")
    time, waves = powerdown_run()
    waves["v(valid)"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        measure(time, waves, SUPPLY)
