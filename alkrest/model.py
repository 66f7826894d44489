"""Model bench against the transistor line."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model_sim
from .schedule import ROWS
from .waves import MeasurementError, analysis_seconds, crossings, integral, read_waves, signal, value_at

ROOT = Path(__file__).resolve().parent.parent
INCLUDES = {".include header.spice": "SIGNOFF_HEADER", ".include cells.spice": "SIGNOFF_NETLIST"}
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|not found|singular|timestep too small", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def step_fit(levels):
    """Least-squares step of the line over the counts, with the smallest and largest single step."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise MeasurementError("a step needs the line at three counts or more")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a line level is not finite")
    counts = np.arange(len(levels))
    slope = float(np.polyfit(counts, levels, 1)[0])
    steps = np.diff(levels)
    if slope <= 0:
        raise MeasurementError(f"the line falls with the count ({slope * 1e3:.3f} mV a count)")
    low = int(np.argmin(steps))
    if steps[low] < 0.5 * slope:
        raise MeasurementError(f"count {low + 1} moved the line by {steps[low] * 1e3:.3f} mV, under half the mean step")
    return {"lsb": slope, "smallest": float(steps.min()), "largest": float(steps.max())}


def line_levels(time, line, rises):
    """The line half a step period before the first row rises and half a period after each rise."""
    rises = np.sort(np.asarray(rises, dtype=float))
    if len(rises) < 2:
        raise MeasurementError("the line needs two row steps or more")
    spacing = np.diff(rises)
    period = float(np.median(spacing))
    if period <= 0 or np.any(np.abs(spacing - period) > 0.01 * period):
        raise MeasurementError("the rows do not step at a regular period")
    instants = np.concatenate(([rises[0] - period / 2], rises + period / 2))
    return value_at(time, line, instants)


def measure_line(time, waves, supply):
    """Transistor step of the line deck, whose rows rise one at a time."""
    rises = []
    for row in range(ROWS):
        found = crossings(time, signal(waves, f"v(a{row})"), supply / 2, +1)
        if len(found) != 1:
            raise MeasurementError(f"activation {row} rises {len(found)} times, not once")
        rises.append(found[0])
    if np.any(np.diff(rises) <= 0):
        raise MeasurementError("the rows do not rise in order")
    levels = line_levels(time, signal(waves, "v(cl)"), rises)
    return {**step_fit(levels), "levels": levels}


def response(time, line, plate, supply, half_period):
    """Line and plate steps from half a period before to half a period after the plate's one rise."""
    rises = crossings(time, plate, supply / 2, +1)
    if len(rises) != 1:
        raise MeasurementError(f"the probe plate rises {len(rises)} times, not once")
    before, after = value_at(time, line, [rises[0] - half_period, rises[0] + half_period])
    plate_before, plate_after = value_at(time, plate, [rises[0] - half_period, rises[0] + half_period])
    return float(after - before), float(plate_after - plate_before)


def line_capacitance(probe, line_step, plate_step):
    """Capacitance on the line, not counting the probe, from the probe's step onto it."""
    if not (probe > 0 and line_step > 0 and plate_step > line_step):
        raise MeasurementError(f"probe {probe:g} F, line step {line_step:g} V, plate step {plate_step:g} V give no capacitance")
    return probe * (plate_step / line_step - 1)


def charge_capacitance(time, current, plate, start, stop):
    """Capacitance from the charge that a held line's source takes while the plate moves.

    The kit's source current is positive into its positive node, so a rising plate reads positive.
    """
    charge = integral(time, current, start, stop)
    plate_start, plate_stop = value_at(time, plate, [start, stop])
    swing = float(plate_stop - plate_start)
    if abs(swing) < 0.1:
        raise MeasurementError(f"the plate moved by {swing:.3f} V, too little to measure a charge")
    capacitance = charge / swing
    if capacitance <= 0:
        raise MeasurementError(f"the charge {charge:g} C against a plate swing of {swing:.3f} V gives no capacitance")
    return capacitance


def measure_charge(time, waves, supply, half_period):
    """Unit and probe capacitances of the charge deck."""
    found = {}
    for name, edge, plate, current in [("cu", "v(s0)", "v(xline.xdac_plate0)", "i(vheld_unit)"),
                                       ("probe", "v(probe_plate)", "v(probe_plate)", "i(vheld_probe)")]:
        rises = crossings(time, signal(waves, edge), supply / 2, +1)
        if len(rises) != 1:
            raise MeasurementError(f"{edge} rises {len(rises)} times, not once")
        found[name] = charge_capacitance(time, signal(waves, current), signal(waves, plate),
                                         rises[0] - half_period, rises[0] + half_period)
    return found


def printed_figures(text, names):
    """Figures printed as 'name = value'. Each name must appear, with a finite value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"'{line.strip()}' holds no number") from None
    for name in names:
        if name not in found:
            raise MeasurementError(f"the run printed no {name}")
        if not math.isfinite(found[name]):
            raise MeasurementError(f"{name} is not finite")
    return found


def environment():
    """The corner that signoff gives, and the run's paths."""
    values = {}
    for key in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF",
                "SIGNOFF_FCLK_MHZ"]:
        value = os.environ.get(key, "")
        if not value:
            raise MeasurementError(f"{key} is not set")
        values[key] = value
    for key in ["SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_FCLK_MHZ"]:
        try:
            values[key] = float(values[key])
        except ValueError:
            raise MeasurementError(f"{key} = {values[key]} is not a number") from None
    for key in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(values[key]).is_file():
            raise MeasurementError(f"{key} names {values[key]}, which does not exist")
    return values


def simulate(name, folder, setting):
    """Run bench/model_NAME.sp through the corner's header and netlist, and return its log's text."""
    source = (ROOT / "bench" / f"model_{name}.sp").read_text()
    replaced = 0
    lines = []
    for line in source.splitlines():
        if line.strip() in INCLUDES:
            lines.append(f".include {setting[INCLUDES[line.strip()]]}")
            replaced += 1
        else:
            lines.append(line)
    if replaced != len(INCLUDES):
        raise MeasurementError(f"bench/model_{name}.sp does not include the header and the netlist once each")
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "run.sp").write_text("\n".join(lines) + "\n")
    (run_folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"model: simulating {name} in {run_folder}", file=sys.stderr)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"ngspice did not run the {name} deck: {error}") from None
    text = result.stdout + result.stderr
    (run_folder / "run.log").write_text(text)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on the {name} deck, see {run_folder / 'run.log'}")
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise MeasurementError(f"the {name} deck reports '{line.strip()}', see {run_folder / 'run.log'}")
    seconds = analysis_seconds(run_folder / "run.log")
    print(f"model: {name} took {seconds:.1f} s in its last analysis", file=sys.stderr)
    return text


def transistor_figures(setting, comparator=True):
    """Step, Cu and Ct from the corner's transistor runs, and the comparator's offset and delay unless told not to."""
    folder = Path(setting["SIGNOFF_DIR"])
    supply = setting["SIGNOFF_VDD"]
    half_period = 0.5e-6 / setting["SIGNOFF_FCLK_MHZ"]

    # Step the counts on the line
    simulate("line", folder, setting)
    time, waves = read_waves(folder / "line" / "line_waves.txt")
    line = measure_line(time, waves, supply)

    # Measure the unit and the probe by charge
    simulate("charge", folder, setting)
    time, waves = read_waves(folder / "charge" / "charge_waves.txt")
    charge = measure_charge(time, waves, supply, half_period)

    # Step the probe onto the line
    simulate("probe", folder, setting)
    time, waves = read_waves(folder / "probe" / "probe_waves.txt")
    line_step, plate_step = response(time, signal(waves, "v(cl)"), signal(waves, "v(probe_plate)"), supply, half_period)
    total = line_capacitance(charge["probe"], line_step, plate_step)

    figures = {"line": line, "cu": charge["cu"], "probe": charge["probe"], "ct": total, "line_probe_step": line_step,
               "plate_probe_step": plate_step}

    # Offset and delay of the comparator
    if comparator:
        figures["offset_mv"] = printed_figures(simulate("offset", folder, setting), ["offset_mv"])["offset_mv"]
        figures["delay_ns"] = printed_figures(simulate("delay", folder, setting), ["delay_ns"])["delay_ns"]
    return figures


def model_parameters(cu, ct, offset_mv, delay_ns, supply, reference, fclk_mhz):
    """Model parameters from the transistor figures. The model adds OFFSET to CL minus RL, so it is minus the trip point.

    Without an offset or a delay, the model keeps its own default for it.
    """
    parameters = {"CU": cu, "CT": ct, "VDD": supply, "VREF": reference, "PERIOD_NS": 1000.0 / fclk_mhz}
    if offset_mv is not None:
        parameters["OFFSET"] = -offset_mv * 1e-3
    if delay_ns is not None:
        parameters["DELAY_NS"] = delay_ns
    return parameters


def model_step(parameters, folder):
    """The model's step over the counts 0 to 15, read from its line at the first decision, and its code errors."""
    conversions = model_sim.run(parameters, model_sim.plan_lines(model_sim.count_steps()), folder, "step")
    levels = model_sim.first_decision_levels(conversions)
    return {**step_fit(levels), "levels": levels, "code_errors": model_sim.code_errors(conversions),
            "codes": [conversion["code"] for conversion in conversions]}


def error_pct(model, transistor):
    if not transistor > 0:
        raise MeasurementError(f"transistor step {transistor:g} V is not positive")
    return 100.0 * abs(model - transistor) / transistor


def write_parameters(path, corner, parameters, transistor, model, error):
    """Write the measured parameters. A run of the line alone writes no offset or delay."""
    rows = [("corner", corner), ("vdd_v", parameters["VDD"]), ("vref_v", parameters["VREF"]),
            ("period_ns", parameters["PERIOD_NS"]), ("cu_f", parameters["CU"]), ("ct_f", parameters["CT"])]
    rows += [(name, parameters[key]) for name, key in [("offset_v", "OFFSET"), ("delay_ns", "DELAY_NS")] if key in parameters]
    rows += [("transistor_lsb_v", transistor["line"]["lsb"]), ("model_lsb_v", model["lsb"]), ("lsb_error_pct", error)]
    Path(path).write_text("name,value\n" + "".join(f"{name},{value}\n" for name, value in rows))


def read_parameters(path):
    """Model parameters that a model bench run wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "name,value":
        raise MeasurementError(f"{path} is not a parameter file")
    values = {}
    for line in lines[1:]:
        name, _, value = line.partition(",")
        values[name] = value
    result = {"corner": values.get("corner", "")}
    keys = {"vdd_v": "VDD", "vref_v": "VREF", "period_ns": "PERIOD_NS", "cu_f": "CU", "ct_f": "CT",
            "offset_v": "OFFSET", "delay_ns": "DELAY_NS"}
    for name, key in keys.items():
        try:
            result[key] = float(values[name])
        except (KeyError, ValueError):
            raise MeasurementError(f"{path} holds no number for {name}") from None
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--line", action="store_true",
                        help="run the line's decks alone and print the line's figures, without the comparator's offset, "
                             "delay and the model's codes")
    arguments = parser.parse_args(argv)
    try:
        setting = environment()
        folder = Path(setting["SIGNOFF_DIR"])
        supply = setting["SIGNOFF_VDD"]
        print(f"model: corner {setting['SIGNOFF_CORNER']} at {supply} V", file=sys.stderr)
        transistor = transistor_figures(setting, comparator=not arguments.line)
        parameters = model_parameters(transistor["cu"], transistor["ct"], transistor.get("offset_mv"),
                                      transistor.get("delay_ns"), supply, setting["SIGNOFF_VREF"],
                                      setting["SIGNOFF_FCLK_MHZ"])
        model = model_step(parameters, folder / "icarus")
        error = error_pct(model["lsb"], transistor["line"]["lsb"])
        write_parameters(folder / "model_parameters.csv", setting["SIGNOFF_CORNER"], parameters, transistor, model, error)
    except MeasurementError as error:
        raise SystemExit(f"model: {error}")

    # Report the figures
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lsb_error_pct = {error:.4f}")
    print(f"transistor_lsb_mv = {transistor['line']['lsb'] * 1e3:.4f}")
    print(f"transistor_step_min_mv = {transistor['line']['smallest'] * 1e3:.4f}")
    print(f"transistor_step_max_mv = {transistor['line']['largest'] * 1e3:.4f}")
    print(f"model_lsb_mv = {model['lsb'] * 1e3:.4f}")
    print(f"cu_ff = {transistor['cu'] * 1e15:.4f}")
    print(f"ct_ff = {transistor['ct'] * 1e15:.3f}")
    print(f"ct_units = {transistor['ct'] / transistor['cu']:.4f}")
    print(f"probe_ff = {transistor['probe'] * 1e15:.3f}")
    if not arguments.line:
        print(f"offset_mv = {transistor['offset_mv']:.4f}")
        print(f"delay_ns = {transistor['delay_ns']:.4f}")
        print(f"model_code_errors = {model['code_errors']}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
