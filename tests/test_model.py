"""Model bench measurement against known steps and capacitances."""

from pathlib import Path

import numpy as np
import pytest

from alkrest import model_records, model_sim
from alkrest.model import (charge_capacitance, error_pct, line_capacitance, line_levels, measure_charge, measure_line,
                           model_parameters, model_step, printed_figures, read_parameters, response, step_fit,
                           write_parameters)
from alkrest.waves import MeasurementError, read_waves
from synthetic import SUPPLY, ramp_wave, write_waves

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9
STEP = 0.05e-9
ROWS = 15

# Figures of the tt model bench run (signoff sim signoff/alkrest.toml model --corner tt)
TT_TRANSISTOR_LSB = 52.932e-3
TT_CU = 14.047e-15
TT_CT = 478.46e-15


def line_run(lsb=0.05, start=1.0, order=None):
    """A line that moves by lsb at each row's rise, one row a period, as the line deck steps it."""
    time = np.arange(0, 18 * PERIOD, STEP)
    first = 2 * PERIOD + 1e-9
    waves = {}
    changes = []
    for row in range(ROWS):
        rise = first + row * PERIOD
        waves[f"v(a{row})"] = ramp_wave(time, [(rise, SUPPLY)])
        step = lsb if order is None else order[row]
        changes.append((rise + 0.5e-9, start + (changes[-1][1] - start if changes else 0.0) + step))
    waves["v(cl)"] = ramp_wave(time, changes, start=start, edge=1e-9)
    return time, waves


def test_known_step_is_read():
    print("model: line stepping 50 mV a count")
    found = measure_line(*line_run(0.05), SUPPLY)
    assert found["lsb"] == pytest.approx(0.05, rel=1e-4)
    assert found["smallest"] == pytest.approx(0.05, rel=1e-4)
    assert found["largest"] == pytest.approx(0.05, rel=1e-4)
    assert found["levels"][0] == pytest.approx(1.0, abs=1e-6)
    assert found["levels"][15] == pytest.approx(1.75, rel=1e-4)


def test_half_and_double_steps_are_told_apart():
    print("model: 25 mV and 100 mV a count")
    assert measure_line(*line_run(0.025), SUPPLY)["lsb"] == pytest.approx(0.025, rel=1e-4)
    assert measure_line(*line_run(0.1), SUPPLY)["lsb"] == pytest.approx(0.1, rel=1e-4)


def test_falling_line_fails():
    print("model: line falling with the count")
    with pytest.raises(MeasurementError):
        measure_line(*line_run(-0.05), SUPPLY)


def test_row_that_does_not_step_fails():
    print("model: row 7 leaves the line where it was")
    steps = [0.05] * ROWS
    steps[7] = 0.0
    with pytest.raises(MeasurementError):
        measure_line(*line_run(order=steps), SUPPLY)


@pytest.mark.parametrize("steps", [[0.048] + [0.05] * 13 + [0.052], [0.052] + [0.05] * 13 + [0.048]])
def test_smallest_and_largest_step_in_both_orders(steps):
    print(f"model: first step {steps[0] * 1e3:.0f} mV, last {steps[-1] * 1e3:.0f} mV")
    found = measure_line(*line_run(order=steps), SUPPLY)
    assert found["smallest"] == pytest.approx(0.048, rel=1e-3)
    assert found["largest"] == pytest.approx(0.052, rel=1e-3)
    assert found["lsb"] == pytest.approx(0.05, rel=2e-3)


def test_step_fit_is_least_squares():
    print("model: levels with one high point")
    levels = 1.0 + 0.05 * np.arange(16)
    levels[8] += 0.01
    expected = np.polyfit(np.arange(16), levels, 1)[0]
    assert step_fit(levels)["lsb"] == pytest.approx(expected, rel=1e-12)


def test_missing_activation_fails():
    print("model: line run without activation 3")
    time, waves = line_run()
    del waves["v(a3)"]
    with pytest.raises(MeasurementError):
        measure_line(time, waves, SUPPLY)


def test_irregular_row_steps_fail():
    print("model: rows stepping at irregular times")
    time = np.arange(0, 10 * PERIOD, STEP)
    with pytest.raises(MeasurementError):
        line_levels(time, np.ones_like(time), [10e-9, 30e-9, 35e-9, 70e-9])


def test_missing_and_garbled_waves_fail(tmp_path):
    print("model: waveform file missing, then garbled")
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "line_waves.txt")
    (tmp_path / "line_waves.txt").write_text("time v(cl)\n0 1.0\n1e-9 x\n2e-9 1.0\n")
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "line_waves.txt")


def test_written_line_run_is_read_back(tmp_path):
    print("model: line run through a waveform file")
    time, waves = line_run(0.0529)
    write_waves(tmp_path / "line_waves.txt", time, waves)
    found = measure_line(*read_waves(tmp_path / "line_waves.txt"), SUPPLY)
    assert found["lsb"] == pytest.approx(0.0529, rel=1e-4)


def charge_run(capacitance=14e-15, swing=-SUPPLY, probe=53e-15, sign=1.0):
    """Held-line currents of a unit plate and a probe plate, each moved once through its swing."""
    time = np.arange(0, 3 * PERIOD + 2e-9, STEP)
    unit_edge = PERIOD + 1e-9
    probe_edge = 2 * PERIOD + 1e-9
    unit_plate = ramp_wave(time, [(unit_edge, SUPPLY + swing)], start=SUPPLY, edge=0.4e-9)
    probe_plate = ramp_wave(time, [(probe_edge, SUPPLY)], edge=0.4e-9)
    waves = {"v(s0)": ramp_wave(time, [(unit_edge - 0.1e-9, SUPPLY)]), "v(xline.xdac_plate0)": unit_plate,
             "i(vheld_unit)": sign * capacitance * np.gradient(unit_plate, time),
             "v(probe_plate)": probe_plate, "i(vheld_probe)": sign * probe * np.gradient(probe_plate, time)}
    return time, waves


def test_known_capacitances_by_charge():
    print("model: 14 fF unit falling and 53 fF probe rising")
    found = measure_charge(*charge_run(), SUPPLY, PERIOD / 2)
    assert found["cu"] == pytest.approx(14e-15, rel=1e-3)
    assert found["probe"] == pytest.approx(53e-15, rel=1e-3)


def test_half_swing_gives_the_same_capacitance():
    print("model: unit plate moving by half the supply")
    found = measure_charge(*charge_run(swing=-SUPPLY / 2), SUPPLY, PERIOD / 2)
    assert found["cu"] == pytest.approx(14e-15, rel=1e-3)


def test_swapped_current_sign_fails():
    print("model: held-line current with its sign swapped")
    with pytest.raises(MeasurementError):
        measure_charge(*charge_run(sign=-1.0), SUPPLY, PERIOD / 2)


def test_plate_that_does_not_move_fails():
    print("model: unit plate left where it was")
    time, waves = charge_run()
    with pytest.raises(MeasurementError):
        charge_capacitance(time, waves["i(vheld_unit)"], np.full_like(time, SUPPLY), 10e-9, 30e-9)


def test_known_line_capacitance_from_a_probe():
    print("model: 53 fF probe on a 478 fF line")
    total, probe = 478e-15, 53e-15
    time = np.arange(0, 3 * PERIOD, STEP)
    edge = 2 * PERIOD + 1e-9
    plate = ramp_wave(time, [(edge, SUPPLY)])
    line = 1.0 + probe / (probe + total) * plate
    line_step, plate_step = response(time, line, plate, SUPPLY, PERIOD / 2)
    assert plate_step == pytest.approx(SUPPLY)
    assert line_capacitance(probe, line_step, plate_step) == pytest.approx(total, rel=1e-6)


def test_line_that_does_not_follow_the_probe_fails():
    print("model: line falling as the probe rises")
    with pytest.raises(MeasurementError):
        line_capacitance(53e-15, -0.18, SUPPLY)


def test_error_is_the_magnitude_in_both_orders():
    print("model: model step 2% above, then 2% below")
    assert error_pct(0.051, 0.05) == pytest.approx(2.0)
    assert error_pct(0.049, 0.05) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        error_pct(0.05, 0.0)


def test_printed_figures_must_all_be_there():
    print("model: offset deck output without a figure, then with a garbled one")
    assert printed_figures("offset_mv = 0.50275\n", ["offset_mv"]) == {"offset_mv": 0.50275}
    with pytest.raises(MeasurementError):
        printed_figures("first_fall = 1.1e-08\n", ["offset_mv"])
    with pytest.raises(MeasurementError):
        printed_figures("offset_mv = abc\n", ["offset_mv"])
    with pytest.raises(MeasurementError):
        printed_figures("offset_mv = nan\n", ["offset_mv"])


def test_offset_is_the_fine_search_of_the_deck():
    print("model: offset deck log of tt with both searches, then cut after the 1 mV search")
    found = printed_figures((CASES / "model_offset_fine.txt").read_text(), ["offset_mv"])
    assert found["offset_mv"] == pytest.approx(-0.346975)
    with pytest.raises(MeasurementError):
        printed_figures((CASES / "model_offset_coarse_only.txt").read_text(), ["offset_mv"])


def test_model_output_is_parsed():
    print("model: two conversions of a model run")
    conversions = model_sim.parse_output((CASES / "model_run_good.txt").read_text())
    assert [conversion["code"] for conversion in conversions] == [0, 1]
    assert conversions[1]["decisions"][3]["trial"] == 0b0001
    assert conversions[1]["decisions"][3]["cl"] == pytest.approx(1.026422446)


@pytest.mark.parametrize("name", ["model_run_cut.txt", "model_run_garbled.txt"])
def test_cut_or_garbled_model_output_fails(name):
    print(f"model: {name}")
    with pytest.raises(MeasurementError):
        model_sim.parse_output((CASES / name).read_text())


def test_parameter_file_is_read_and_a_garbled_one_fails(tmp_path):
    print("model: parameter file of the tt run, then a garbled copy")
    parameters = read_parameters(CASES / "model_parameters_tt.csv")
    assert parameters["CU"] == pytest.approx(TT_CU, rel=1e-3)
    assert parameters["OFFSET"] == pytest.approx(-0.50275e-3)
    garbled = tmp_path / "model_parameters.csv"
    garbled.write_text((CASES / "model_parameters_tt.csv").read_text().replace("ct_f,", "ct_f,x"))
    with pytest.raises(MeasurementError):
        read_parameters(garbled)
    with pytest.raises(MeasurementError):
        read_parameters(tmp_path / "absent.csv")


def test_model_with_the_measured_line_meets_the_row(tmp_path):
    print("model: Icarus run with the tt run's Cu and Ct")
    parameters = model_parameters(TT_CU, TT_CT, 0.5, 1.03, 1.8, 1.0, 50)
    found = model_step(parameters, tmp_path)
    assert found["code_errors"] == 0
    assert found["lsb"] == pytest.approx(TT_CU * 1.8 / TT_CT, rel=1e-6)
    assert error_pct(found["lsb"], TT_TRANSISTOR_LSB) < 3


def test_line_run_takes_the_same_step_with_the_model_defaults(tmp_path):
    print("model: Icarus runs with the tt run's offset and delay, then with the model's defaults")
    measured = model_step(model_parameters(TT_CU, TT_CT, 0.5, 1.03, 1.8, 1.0, 50), tmp_path / "measured")
    defaults = model_parameters(TT_CU, TT_CT, None, None, 1.8, 1.0, 50)
    assert "OFFSET" not in defaults and "DELAY_NS" not in defaults
    line_alone = model_step(defaults, tmp_path / "defaults")
    assert line_alone["levels"] == measured["levels"]
    assert line_alone["lsb"] == measured["lsb"]


def test_parameter_file_of_a_line_run_holds_no_comparator_figures(tmp_path):
    print("model: parameter file without the offset and the delay")
    parameters = model_parameters(TT_CU, TT_CT, None, None, 1.8, 1.0, 50)
    path = tmp_path / "model_parameters.csv"
    write_parameters(path, "tt", parameters, {"line": {"lsb": TT_TRANSISTOR_LSB}}, {"lsb": TT_TRANSISTOR_LSB}, 0.0)
    text = path.read_text()
    assert "offset_v" not in text and "delay_ns" not in text and "cu_f" in text
    with pytest.raises(MeasurementError):
        read_parameters(path)


def test_model_that_divides_by_the_drawn_units_fails_the_row(tmp_path):
    print("model: Icarus run with Ct set to 30.5 drawn units")
    parameters = model_parameters(TT_CU, 30.5 * TT_CU, 0.5, 1.03, 1.8, 1.0, 50)
    found = model_step(parameters, tmp_path)
    error = error_pct(found["lsb"], TT_TRANSISTOR_LSB)
    print(f"model: drawn-unit model reads {error:.2f}% off the tt transistor step")

    # The line holds 34.06 units at tt, not the 36 of the budget, so the drawn-unit model reads 11.5% high, not 18%
    assert found["lsb"] == pytest.approx(1.8 / 30.5, rel=1e-6)
    assert error == pytest.approx(100 * (1.8 / 30.5 / TT_TRANSISTOR_LSB - 1), rel=1e-3)
    assert error > 3


def test_code_errors_count_wrong_codes_and_valid_low():
    print("model: one right conversion, one a code high, one with valid low")
    conversions = [{"count": 3, "code": 3, "valid": True}, {"count": 4, "code": 5, "valid": True},
                   {"count": 5, "code": 5, "valid": False}]
    assert model_sim.code_errors(conversions) == 2
    assert model_sim.code_errors(conversions[:1]) == 0


def test_model_with_a_delay_past_half_a_period_fails_the_code_row(tmp_path):
    print("model: Icarus run with a 15 ns comparator delay")
    parameters = model_parameters(TT_CU, TT_CT, 0.5, 15.0, 1.8, 1.0, 50)
    found = model_step(parameters, tmp_path)
    print(f"model: {found['code_errors']} wrong codes, codes {found['codes']}")

    # Each decision lands after the rising edge that closed its latch, so only count 0 comes out right
    assert found["code_errors"] == 15
    assert error_pct(found["lsb"], TT_TRANSISTOR_LSB) < 3


def test_decision_margins_carry_the_right_sign():
    print("model: count 5 against trials 8, 4, 6 and 5")
    lsb = 0.05
    decisions = [{"trial": trial, "cl": 1.0 + (5 - trial + 0.5) * lsb, "rl": 1.0, "offset": 0.002} for trial in [8, 4, 6, 5]]
    margins = model_records.decision_margins({"count": 5, "decisions": decisions})
    assert margins == pytest.approx([2.5 * lsb - 0.002, 1.5 * lsb + 0.002, 0.5 * lsb - 0.002, 0.5 * lsb + 0.002])


def test_random_conversions_give_every_count_asked_for():
    print("model: random weights and activations for the counts 0 to 15, twice")
    generator = np.random.default_rng(1)
    conversions = model_records.random_conversions(generator, list(range(16)) * 2)
    assert [bin(weights & activations).count("1") for weights, activations in conversions] == list(range(16)) * 2
    assert len(set(conversions)) > 24
    again = model_records.random_conversions(np.random.default_rng(1), list(range(16)) * 2)
    assert again == conversions


def test_unit_mismatch_follows_the_kit_figure():
    print("model: 2000 draws of unit mismatch")
    generator = np.random.default_rng(3)
    cells = np.array([model_records.unit_mismatch(generator, 14e-15)[0] for _ in range(2000)]).ravel()
    expected = 0.0047 / np.sqrt(2.65 * 2.65)
    assert np.std(cells / 14e-15) == pytest.approx(expected, rel=0.05)
    assert np.mean(cells) == pytest.approx(14e-15, rel=1e-3)


def offset_folder(path, values, corner="tt"):
    for index, value in enumerate(values, 1):
        run = path / "spec" / "comparator_offset" / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"flip_time = 1.5e-06\noffset_mv = {value}\nNote: done\n")
    return path


def test_offset_samples_are_read(tmp_path):
    print("model: 30 offset samples of known mean and sigma")
    values = np.linspace(-3, 3, 30)
    found = model_records.offset_samples(offset_folder(tmp_path, values), "tt")
    assert np.mean(found) == pytest.approx(0.0, abs=1e-9)
    assert np.std(found, ddof=1) == pytest.approx(np.std(values, ddof=1))


def test_missing_or_garbled_offset_samples_fail(tmp_path):
    print("model: 29 offset samples, then one garbled")
    with pytest.raises(MeasurementError):
        model_records.offset_samples(offset_folder(tmp_path / "short", [0.5] * 29), "tt")
    with pytest.raises(MeasurementError):
        model_records.offset_samples(offset_folder(tmp_path / "garbled", [0.5] * 29 + ["x"]), "tt")


@pytest.mark.parametrize("trip_lsb, shift", [(0.6, -1), (-0.6, 1)])
def test_trip_point_moves_the_codes_its_own_way(tmp_path, trip_lsb, shift):
    print(f"model: trip point {trip_lsb:+.1f} LSB in Icarus")
    lsb = 1.8 * TT_CU / TT_CT
    parameters = model_parameters(TT_CU, TT_CT, trip_lsb * lsb * 1e3, 1.03, 1.8, 1.0, 50)
    assert parameters["OFFSET"] == pytest.approx(-trip_lsb * lsb)
    found = model_step(parameters, tmp_path)
    expected = [min(max(count + shift, 0), 15) for count in range(16)]
    assert found["codes"] == expected
