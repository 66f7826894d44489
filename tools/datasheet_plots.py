"""Datasheet curves"""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alkrest.column import analyse  # noqa: E402
from alkrest.model_records import offset_samples  # noqa: E402
from alkrest.waves import MeasurementError, read_waves, signal  # noqa: E402

WIDTH = 640
HEIGHT = 400
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 40, 55
COLOURS = ["#1f4e9c", "#c0392b", "#2e8b57", "#8e44ad", "#d35400", "#555555"]
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


class Plot:
    """One x-y chart drawn in ImageMagick's vector language and rendered to PNG."""

    def __init__(self, title, x_label, y_label, x_range, y_range, x_log=False, legend_left=False):
        self.legend_left = legend_left
        self.title = title
        self.x_label = x_label
        self.y_label = y_label
        self.x_range = x_range
        self.y_range = y_range
        self.x_log = x_log
        self.items = []
        self.legend = []

    def x(self, value):
        low, high = self.x_range
        if self.x_log:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return LEFT + (value - low) / (high - low) * (WIDTH - LEFT - RIGHT)

    def y(self, value):
        low, high = self.y_range
        return HEIGHT - BOTTOM - (value - low) / (high - low) * (HEIGHT - TOP - BOTTOM)

    def line(self, xs, ys, colour, label=None, marker=True, width=2):
        points = " ".join(f"{self.x(a):.1f},{self.y(b):.1f}" for a, b in zip(xs, ys))
        self.items += ["fill none", f"stroke '{colour}'", f"stroke-width {width}", f"polyline {points}"]
        if marker:
            self.items += ["stroke none", f"fill '{colour}'"]
            self.items += [f"circle {self.x(a):.1f},{self.y(b):.1f} {self.x(a) + 3:.1f},{self.y(b):.1f}"
                           for a, b in zip(xs, ys)]
        if label:
            self.legend.append((label, colour))

    def bars(self, edges, counts, colour):
        self.items += ["stroke none", f"fill '{colour}'"]
        for low, high, count in zip(edges, edges[1:], counts):
            if count:
                self.items.append(f"rectangle {self.x(low) + 1:.1f},{self.y(count):.1f} "
                                  f"{self.x(high) - 1:.1f},{self.y(0):.1f}")

    def vertical(self, value, colour, label):
        x0 = self.x(value)
        self.items += ["fill none", f"stroke '{colour}'", "stroke-width 1",
                       f"line {x0:.1f},{TOP} {x0:.1f},{HEIGHT - BOTTOM}"]
        self.items += text(x0 + 4, TOP + 14, label, colour=colour)

    def mvg(self, x_ticks, y_ticks):
        parts = [f"viewbox 0 0 {WIDTH} {HEIGHT}", "fill white", f"rectangle 0,0 {WIDTH},{HEIGHT}"]

        # Draw the grid and ticks
        parts += ["fill none", "stroke '#dddddd'", "stroke-width 1"]
        parts += [f"line {self.x(v):.1f},{TOP} {self.x(v):.1f},{HEIGHT - BOTTOM}" for v in x_ticks]
        parts += [f"line {LEFT},{self.y(v):.1f} {WIDTH - RIGHT},{self.y(v):.1f}" for v in y_ticks]
        parts += ["stroke black", f"line {LEFT},{HEIGHT - BOTTOM} {WIDTH - RIGHT},{HEIGHT - BOTTOM}",
                  f"line {LEFT},{TOP} {LEFT},{HEIGHT - BOTTOM}"]
        for value in x_ticks:
            parts += text(self.x(value), HEIGHT - BOTTOM + 16, f"{value:g}", anchor="middle")
        for value in y_ticks:
            parts += text(LEFT - 6, self.y(value) + 4, f"{value:g}", anchor="end")

        # Add the data, labels and legend
        parts += self.items
        parts += text(WIDTH / 2, 24, self.title, size=15, anchor="middle")
        parts += text((LEFT + WIDTH - RIGHT) / 2, HEIGHT - 14, self.x_label, size=13, anchor="middle")
        middle = (TOP + HEIGHT - BOTTOM) / 2
        parts += ["push graphic-context", f"translate 20,{middle:.1f}", "rotate -90"]
        parts += text(0, 0, self.y_label, size=13, anchor="middle")
        parts += ["pop graphic-context"]
        key = LEFT + 20 if self.legend_left else WIDTH - RIGHT - 150
        for index, (label, colour) in enumerate(self.legend):
            y0 = TOP + 14 + 16 * index
            parts += ["fill none", f"stroke '{colour}'", "stroke-width 3", f"line {key},{y0 - 4} {key + 20},{y0 - 4}"]
            parts += text(key + 26, y0, label)
        return "\n".join(parts) + "\n"

    def write(self, path, x_ticks, y_ticks):
        drawing = Path(path).with_suffix(".mvg")
        drawing.write_text(self.mvg(x_ticks, y_ticks))
        subprocess.run(["magick", "-size", f"{WIDTH}x{HEIGHT}", f"mvg:{drawing}", str(path)], check=True)
        drawing.unlink()
        print(f"datasheet: wrote {path}")


def text(x, y, words, size=11, anchor="start", colour="black"):
    """Drawing commands for one label."""
    words = words.replace("'", "")
    return ["stroke none", f"fill '{colour}'", "font DejaVu-Sans", f"font-size {size}",
            f"text-anchor {anchor}", f"text {x:.1f},{y:.1f} '{words}'"]


def read_values(path, row):
    """{where: value} for one row of a signoff values.csv."""
    if not Path(path).is_file():
        raise SystemExit(f"datasheet: {path} does not exist")
    with open(path) as handle:
        values = {entry["where"]: float(entry["value"]) for entry in csv.DictReader(handle) if entry["row"] == row}
    if not values:
        raise SystemExit(f"datasheet: no {row} values in {path}")
    return values


def read_table(path, columns):
    """Columns of a CSV file as float arrays."""
    if not Path(path).is_file():
        raise SystemExit(f"datasheet: {path} does not exist")
    with open(path) as handle:
        entries = list(csv.DictReader(handle))
    if not entries:
        raise SystemExit(f"datasheet: {path} is empty")
    try:
        return [np.array([float(entry[column]) for entry in entries]) for column in columns]
    except (KeyError, ValueError) as error:
        raise SystemExit(f"datasheet: {path}: unreadable column ({error})") from None


def plot_transfer(folder, out):
    plot = Plot("Code against count (model, every corner)", "Count", "Code", (-0.5, 15.5), (-0.5, 15.5),
                legend_left=True)
    for index, corner in enumerate(CORNERS):
        count, code = read_table(folder / f"transfer_{corner}.csv", ["count", "code"])
        shift = 0.08 * (index - 2)
        plot.line(count + shift, code + shift, COLOURS[index], corner, width=1)
    plot.write(out, range(0, 16, 3), range(0, 16, 3))


def plot_delay(values_csv, out):
    values = read_values(values_csv, "comparator_delay")
    plot = Plot("Comparator delay against overdrive (extracted)", "Overdrive (mV)", "Clock to output delay (ns)",
                (1, 100), (0, 3), x_log=True)
    for index, corner in enumerate(["tt", "ss_cold", "ff_hot"]):
        points = sorted((float(where.split("=")[1].rstrip("m")), value)
                        for where, value in values.items() if where.split()[0] == corner)
        if not points:
            raise SystemExit(f"datasheet: no delay values at {corner}")
        plot.line([p[0] for p in points], [p[1] for p in points], COLOURS[index], corner)
    plot.vertical(10, "#555555", "10 mV, 2 ns limit")
    plot.write(out, [1, 2, 5, 10, 20, 50, 100], [0, 0.5, 1, 1.5, 2, 2.5, 3])


def plot_offset(run, out):
    try:
        samples = offset_samples(run, "tt")
    except MeasurementError as error:
        raise SystemExit(f"datasheet: {error}")
    edges = np.arange(-8, 8.5, 1.0)
    counts, _ = np.histogram(samples, edges)
    plot = Plot(f"Comparator offset, {len(samples)} samples at tt (extracted)", "Offset (mV)", "Samples",
                (-8, 8), (0, max(counts) + 1))
    plot.bars(edges, counts, COLOURS[0])
    plot.vertical(float(np.mean(samples)), COLOURS[1], f"mean {np.mean(samples):.2f} mV, sigma {np.std(samples, ddof=1):.2f} mV")
    plot.write(out, range(-8, 9, 2), range(0, max(counts) + 2, 2))


def sweep_energies(folder):
    """Each count of the column's sweep and its conversion's energy in pJ, from a column run at tt."""
    try:
        time, waves = read_waves(Path(folder) / "column_waves.txt")
        report = analyse(time, waves, 1.8)
    except MeasurementError as error:
        raise SystemExit(f"datasheet: {error}")
    if report.sweep_problem:
        raise SystemExit(f"datasheet: {report.sweep_problem}")
    counts = sorted(report.sweep_totals)
    return np.array(counts), np.array([report.sweep_totals[count] for count in counts]), report.energy_pj


def plot_energy(folder, out):
    count, energy, mean = sweep_energies(folder)
    order = np.argsort(count)
    plot = Plot("Energy a conversion at tt, 1.8 V, 27 C", "Count", "Energy (pJ)", (-0.5, 15.5), (4, 8))
    plot.line(count[order], energy[order], COLOURS[0], "count sweep")
    plot.line([-0.5, 15.5], [6, 6], COLOURS[1], "6 pJ limit", marker=False, width=1)
    plot.line([-0.5, 15.5], [mean, mean], COLOURS[5], f"mean {mean:.4f} pJ", marker=False, width=1)
    plot.write(out, range(0, 16, 3), [4, 5, 6, 7, 8])


def plot_wake(waves_txt, supply, out):
    try:
        time, waves = read_waves(waves_txt)
        traces = [("PD", signal(waves, "v(pd)")), ("power-good", signal(waves, "v(xdut.pg)")),
                  ("CLK", signal(waves, "v(clk)")), ("VALID", signal(waves, "v(valid)"))]
        code = sum(signal(waves, f"v(code_{bit})") / supply * (1 << bit) for bit in range(4))
    except MeasurementError as error:
        raise SystemExit(f"datasheet: {error}")
    release = time[np.nonzero(traces[0][1] < supply / 2)[0][0]]
    shown = (time >= release - 20e-9) & (time <= release + 320e-9)
    nanoseconds = (time[shown] - release) * 1e9
    plot = Plot("Wake-up from PD release at tt", "Time after PD release (ns)", "Signal", (-20, 320), (-0.5, 5.5))
    for index, (name, values) in enumerate(traces):
        level = 4 - index
        step = max(1, shown.sum() // 2000)
        plot.line(nanoseconds[::step], level + 0.8 * values[shown][::step] / supply, COLOURS[index], name,
                  marker=False, width=1.5)
    codes = code[shown] / 15.0 * 0.8
    plot.line(nanoseconds[::step], codes[::step], COLOURS[4], "CODE / 15", marker=False, width=1.5)
    plot.vertical(300, COLOURS[1], "300 ns")
    plot.write(out, range(0, 321, 40), [])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff-run", default="build/signoff/alkrest",
                        help="folder of a whole signoff run of signoff/alkrest.toml, for offset, energy and wake-up")
    parser.add_argument("--delay-run", default="build/datasheet/delay", help="folder of the delay sweep")
    parser.add_argument("--model", default="build/model", help="folder of the model records")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    runs, out = Path(arguments.signoff_run) / "spec", Path(arguments.out)

    # Draw each curve
    print("datasheet: code against count")
    plot_transfer(Path(arguments.model), out / "plot_transfer.png")
    print("datasheet: delay against overdrive")
    plot_delay(Path(arguments.delay_run) / "spec/values.csv", out / "plot_delay.png")
    print("datasheet: offset histogram")
    plot_offset(arguments.signoff_run, out / "plot_offset.png")
    print("datasheet: energy against count")
    plot_energy(runs / "column/tt", out / "plot_energy.png")
    print("datasheet: wake-up waveform")
    plot_wake(runs / "wake/tt/wake_waves.txt", 1.8, out / "plot_wake.png")


if __name__ == "__main__":
    main()
