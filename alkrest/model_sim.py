"""Real-number model runs in Icarus."""

import subprocess
import sys
from pathlib import Path

from .schedule import ROWS
from .waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BENCH = "alkrest_model_conversion_tb"
SOURCES = ["tb/alkrest_model_conversion_tb.sv", "model/alkrest_column.sv", "rtl/alkrest_ctrl.sv"]


def plan_lines(conversions, offset=None, caps=None):
    """Plan file lines for one set of conversions, each a (weights, activations) pair."""
    lines = []
    if caps is not None:
        cells, dac, half = caps
        if len(cells) != ROWS or len(dac) != 4:
            raise MeasurementError("caps need 15 cell and 4 DAC values")
        lines.append("caps " + " ".join(f"{value:.9e}" for value in [*cells, *dac, half]))
    if offset is not None:
        lines.append(f"offset {offset:.9e}")
    for weights, activations in conversions:
        lines.append(f"convert {weights:04x} {activations:04x}")
    return lines


def parse_output(text):
    """Conversions of a bench run, each with its count, code, valid and decisions."""
    conversions = {}
    decisions = {}
    done = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "error":
            raise MeasurementError(f"the model bench stopped: {line.strip()}")
        try:
            if words[0] == "decision" and len(words) == 6:
                entry = int(words[1])
                decisions.setdefault(entry, []).append(
                    {"trial": int(words[2], 2), "cl": float(words[3]), "rl": float(words[4]), "offset": float(words[5])})
                continue
            if words[0] == "code" and len(words) == 5:
                entry = int(words[1])
                if entry in conversions:
                    raise MeasurementError(f"line {number}: conversion {entry} reported twice")
                conversions[entry] = {"count": int(words[2]), "code": int(words[3]), "valid": words[4] == "1"}
                continue
            if words[0] == "done" and len(words) == 2:
                done = int(words[1])
                continue
        except ValueError:
            pass
        raise MeasurementError(f"line {number} of the model run is not understood: {line.strip()}")
    if done is None:
        raise MeasurementError("the model run did not finish its plan")
    if sorted(conversions) != list(range(done)):
        raise MeasurementError(f"the model run reported {len(conversions)} conversions of {done}")
    result = []
    for entry in range(done):
        found = decisions.get(entry, [])
        if len(found) != 4:
            raise MeasurementError(f"conversion {entry} made {len(found)} decisions, not 4")
        result.append({**conversions[entry], "decisions": found})
    return result


def run(parameters, lines, folder, name="model"):
    """Compile the bench with the given parameters, run the plan lines, and return the conversions."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plan = folder / f"{name}_plan.txt"
    plan.write_text("\n".join(lines) + "\n")
    executable = folder / f"{name}.vvp"
    overrides = []
    for key in ["CU", "CT", "OFFSET", "DELAY_NS", "VDD", "VREF", "PERIOD_NS"]:
        if key in parameters:
            overrides.append(f"-P{BENCH}.{key}={float(parameters[key]):.9e}")
    command = ["iverilog", "-g2012", *overrides, "-o", str(executable), *[str(ROOT / source) for source in SOURCES]]
    print(f"model: compiling {BENCH} with {' '.join(overrides)}", file=sys.stderr)
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"iverilog did not run: {error}") from None
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not executable.is_file():
        raise MeasurementError(f"iverilog failed, see {folder / (name + '_compile.log')}")
    print(f"model: running {len(lines)} plan lines", file=sys.stderr)
    try:
        simulated = subprocess.run(["vvp", "-n", str(executable), f"+plan={plan}"], capture_output=True, text=True,
                                   timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"vvp did not run: {error}") from None
    (folder / f"{name}_run.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise MeasurementError(f"vvp exited with {simulated.returncode}, see {folder / (name + '_run.log')}")
    return parse_output(simulated.stdout)


def first_decision_levels(conversions):
    """The line at the bit 3 decision of each count, for conversions that step the counts 0 to 15."""
    levels = {}
    for conversion in conversions:
        first = conversion["decisions"][0]
        if first["trial"] != 0b1000:
            raise MeasurementError(f"the first decision tried code {first['trial']}, not 8")
        if conversion["count"] in levels:
            raise MeasurementError(f"count {conversion['count']} converted twice")
        levels[conversion["count"]] = first["cl"]
    if sorted(levels) != list(range(16)):
        raise MeasurementError(f"the counts converted were {sorted(levels)}, not 0 to 15")
    return [levels[count] for count in range(16)]


def count_steps():
    """Conversions with every weight one and the rows 0 to N-1 active, for N from 0 to 15."""
    return [((1 << ROWS) - 1, (1 << count) - 1) for count in range(16)]


def code_errors(conversions):
    """Conversions whose code is not their count, or that are not valid."""
    return sum(1 for conversion in conversions if conversion["code"] != conversion["count"] or not conversion["valid"])
