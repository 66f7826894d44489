"""Waveform reading and edge measurement."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


HEADER_STEP = 50e-12


class MeasurementError(Exception):
    """A waveform or log that cannot give the figure asked for."""


def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, {name.lower(): data[:, index] for index, name in enumerate(names) if index}


def signal(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasurementError(f"no waveform named {name}") from None


def crossings(time, values, level, direction):
    """Times where the waveform crosses level, rising (+1) or falling (-1), by linear interpolation."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[index], values[index + 1]
    share = (level - start) / (end - start)
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, values, when):
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasurementError("a sampling time lies outside the waveform")
    return np.interp(when, time, values)


def logic_at(time, values, when, supply):
    """Logic levels at the given times. A level between 20% and 80% of the supply is an error."""
    volts = value_at(time, values, when)
    unsure = (volts > 0.2 * supply) & (volts < 0.8 * supply)
    if np.any(unsure):
        raise MeasurementError(f"a logic level of {float(volts[unsure][0]):.3f} V at {supply} V supply is neither 0 nor 1")
    return volts > 0.5 * supply


def bus(time, waves, name, width, when, supply):
    """A bus of saved pins v(NAME_0) and up, read as integers at the given times."""
    bits = [logic_at(time, signal(waves, f"v({name}_{bit})"), when, supply) for bit in range(width)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def largest_step(time, start, end):
    """The longest simulator step that reaches into the window from start to end."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"window {start:g} to {end:g} lies outside the waveform")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, end, side="left"))
    return float(np.max(np.diff(time[first:last + 1])))


def check_header_step(time, windows):
    """The largest step in the windows where the headers turn on, in ps, or an error past 50 ps.

    A coarse step across the turn-on can flip cells in the solution, which no real cell does.
    """
    step_ps = max(largest_step(time, *window) for window in windows) * 1e12
    if step_ps > HEADER_STEP * 1e12 * (1 + 1e-6):
        raise MeasurementError(f"a step of {step_ps:.1f} ps where the headers turn on, more than {HEADER_STEP * 1e12:.0f} ps")
    return step_ps


def integral(time, values, start, stop):
    """Trapezoid integral of values from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points))


def analysis_seconds(log_path):
    """The analysis time that ngspice's 'rusage time' printed into the log."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", path.read_text(errors="replace"))
    if not found:
        raise MeasurementError(f"{path} reports no analysis time")
    seconds = float(found[-1])
    if not math.isfinite(seconds) or seconds < 0:
        raise MeasurementError(f"{path}: analysis time {found[-1]} is not a time")
    return seconds


def bench_parser(description, waves_file):
    """A command line that takes a run folder and the supply."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", help=f"the run folder holding {waves_file}")
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default: SIGNOFF_VDD)")
    return parser


def read_run(script, arguments, waves_file):
    """The supply, time and waveforms of a run folder. Anything missing stops the script with its name."""
    supply = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply) or supply <= 0:
        raise SystemExit(f"{script}: no supply voltage given")
    path = Path(arguments.folder) / waves_file
    print(f"{script}: reading {path}", file=sys.stderr)
    try:
        time, waves = read_waves(path)
    except MeasurementError as error:
        raise SystemExit(f"{script}: {error}")
    return supply, time, waves
