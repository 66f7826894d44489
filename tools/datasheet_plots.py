"""Datasheet curves"""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alkrest.column import analyse  # noqa: E402
from alkrest.model_records import offset_samples  # noqa: E402
from alkrest.waves import MeasurementError, crossings, read_waves, signal  # noqa: E402

WIDTH = 640
KEY_WIDTH = 230
HEIGHT = 400
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 40, 55
COLOURS = ["#1f4e9c", "#c0392b", "#2e8b57", "#8e44ad", "#d35400", "#555555"]
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
CURVES = ["overdrive", "delay", "offset", "energy", "wake"]
LIMITS = ROOT / "signoff" / "alkrest.limits.toml"


class Plot:
    """One x-y chart drawn in ImageMagick's vector language and rendered to PNG."""

    def __init__(self, title, x_label, y_label, x_range, y_range, x_log=False, y_log=False, legend_outside=False):
        self.legend_outside = legend_outside
        self.width = WIDTH + KEY_WIDTH if legend_outside else WIDTH
        self.title = title
        self.x_label = x_label
        self.y_label = y_label
        self.x_range = x_range
        self.y_range = y_range
        self.x_log = x_log
        self.y_log = y_log
        self.items = []
        self.legend = []

    def x(self, value):
        low, high = self.x_range
        if self.x_log:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return LEFT + (value - low) / (high - low) * (WIDTH - LEFT - RIGHT)

    def y(self, value):
        low, high = self.y_range
        if self.y_log:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return HEIGHT - BOTTOM - (value - low) / (high - low) * (HEIGHT - TOP - BOTTOM)

    def line(self, xs, ys, colour, label=None, marker=True, width=2):
        points = " ".join(f"{self.x(a):.1f},{self.y(b):.1f}" for a, b in zip(xs, ys))
        self.items += ["fill none", f"stroke '{colour}'", f"stroke-width {width}", f"polyline {points}"]
        if marker:
            self.markers(xs, ys, colour)
        if label:
            self.legend.append((label, colour, "line"))

    def markers(self, xs, ys, colour, label=None, radius=3):
        self.items += ["stroke none", f"fill '{colour}'"]
        self.items += [f"circle {self.x(a):.1f},{self.y(b):.1f} {self.x(a) + radius:.1f},{self.y(b):.1f}"
                       for a, b in zip(xs, ys)]
        if label:
            self.legend.append((label, colour, "marker"))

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
        parts = [f"viewbox 0 0 {self.width} {HEIGHT}", "fill white", f"rectangle 0,0 {self.width},{HEIGHT}"]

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
        parts += text(self.width / 2, 24, self.title, size=15, anchor="middle")
        parts += text((LEFT + WIDTH - RIGHT) / 2, HEIGHT - 14, self.x_label, size=13, anchor="middle")
        middle = (TOP + HEIGHT - BOTTOM) / 2
        parts += ["push graphic-context", f"translate 20,{middle:.1f}", "rotate -90"]
        parts += text(0, 0, self.y_label, size=13, anchor="middle")
        parts += ["pop graphic-context"]
        key = WIDTH - RIGHT + 20 if self.legend_outside else WIDTH - RIGHT - 150
        for index, (label, colour, kind) in enumerate(self.legend):
            y0 = TOP + 14 + 16 * index
            if kind == "marker":
                parts += ["stroke none", f"fill '{colour}'", f"circle {key + 10},{y0 - 4} {key + 13},{y0 - 4}"]
            else:
                parts += ["fill none", f"stroke '{colour}'", "stroke-width 3",
                          f"line {key},{y0 - 4} {key + 20},{y0 - 4}"]
            parts += text(key + 26, y0, label)
        return "\n".join(parts) + "\n"

    def write(self, path, x_ticks, y_ticks):
        drawing = Path(path).with_suffix(".mvg")
        drawing.write_text(self.mvg(x_ticks, y_ticks))
        subprocess.run(["magick", "-size", f"{self.width}x{HEIGHT}", f"mvg:{drawing}", str(path)], check=True)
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


def tt_offsets(run):
    """The offset bench's samples at tt in mV, from a whole signoff run."""
    try:
        return offset_samples(run, "tt")
    except MeasurementError as error:
        raise SystemExit(f"datasheet: {error}")


def plot_offset(samples, out):
    edges = np.arange(-8, 8.5, 1.0)
    counts, _ = np.histogram(samples, edges)
    plot = Plot(f"Comparator offset, {len(samples)} samples at tt (extracted)", "Offset (mV)", "Samples",
                (-8, 8), (0, max(counts) + 1))
    plot.bars(edges, counts, COLOURS[0])
    plot.vertical(float(np.mean(samples)), COLOURS[1], f"mean {np.mean(samples):.2f} mV, sigma {np.std(samples, ddof=1):.2f} mV")
    plot.write(out, range(-8, 9, 2), range(0, max(counts) + 2, 2))


def corner_supplies():
    """{corner: VDD in volts} from the specification's corners."""
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    supplies = {corner["name"]: float(corner["vdd"]) for corner in corners}
    missing = [corner for corner in CORNERS if corner not in supplies]
    if missing:
        raise SystemExit(f"datasheet: {LIMITS} gives no supply for {', '.join(missing)}")
    return supplies


def column_report(folder, corner, supply):
    """The column bench's report and clock in MHz from one corner's run folder."""
    path = Path(folder) / "column_waves.txt"
    if not path.is_file():
        raise SystemExit(f"datasheet: {path} does not exist, so there is no column run at {corner}")
    print(f"datasheet: reading {path} at {supply} V")
    try:
        time, waves = read_waves(path)
        report = analyse(time, waves, supply)
        edges = crossings(time, signal(waves, "v(clk)"), supply / 2, +1)
    except MeasurementError as error:
        raise SystemExit(f"datasheet: {corner}: {error}")
    return report, 1e-6 / float(np.median(np.diff(edges)))


def plot_overdrive(reports, sigma, out):
    clocks = {corner: round(clock) for corner, (_, clock) in reports.items()}
    if len(set(clocks.values())) != 1:
        raise SystemExit("datasheet: the column runs do not share one clock: "
                         + ", ".join(f"{corner} {clock} MHz" for corner, clock in clocks.items()))

    # Check every corner before drawing
    for corner, (report, _) in reports.items():
        if not report.decisions:
            raise SystemExit(f"datasheet: the column run at {corner} judged no decision")
        if report.lsb_mv is None:
            raise SystemExit(f"datasheet: no LSB at {corner}, {report.lsb_problem}")
    overdrives = {corner: np.abs([decision.overdrive_mv for decision in report.decisions])
                  for corner, (report, _) in reports.items()}
    smallest = min(float(np.min(values)) for values in overdrives.values())
    largest = max(float(np.max(values)) for values in overdrives.values())
    if smallest <= 0:
        raise SystemExit("datasheet: a decision was taken with CL exactly at RL, which a log axis cannot show")

    # Widen the axis by whole decades where a point falls outside 10 mV to 1000 mV
    low = min(10.0, 10 ** math.floor(math.log10(min(smallest, 5 * sigma))))
    high = max(1000.0, 10 ** math.ceil(math.log10(largest)))
    decades = 10.0 ** np.arange(round(math.log10(low)), round(math.log10(high)))
    ticks = [value * decade for decade in decades for value in (1, 2, 5)] + [high]

    clock = next(iter(clocks.values()))
    plot = Plot(f"Line overdrive before each decision, {clock} MHz (schematic, comparator extracted)", "Count",
                "|CL - RL| before the decision (mV)", (-0.5, 15.5), (low, high), y_log=True, legend_outside=True)
    for corner, (report, _) in reports.items():
        colour = COLOURS[CORNERS.index(corner)]
        counts = np.array([decision.count for decision in report.decisions])
        plot.markers(counts + 0.15 * (CORNERS.index(corner) - 2), overdrives[corner], colour,
                     f"{corner}, half LSB {report.lsb_mv / 2:.1f} mV", radius=2.5)
        plot.line([-0.5, 15.5], [report.lsb_mv / 2] * 2, colour, marker=False, width=1)
        print(f"datasheet: {corner}: {len(report.decisions)} decisions, LSB {report.lsb_mv:.2f} mV, "
              f"smallest overdrive {np.min(overdrives[corner]):.2f} mV")
    plot.line([-0.5, 15.5], [5 * sigma] * 2, COLOURS[5], f"5 offset sigmas at tt, {5 * sigma:.1f} mV",
              marker=False, width=1)
    plot.write(out, range(0, 16, 3), ticks)


def plot_energy(report, out):
    if report.sweep_problem:
        raise SystemExit(f"datasheet: {report.sweep_problem}")
    counts = sorted(report.sweep_totals)
    unknown = [count for count in counts if report.sweep_changes.get(count) is None]
    if unknown:
        raise SystemExit(f"datasheet: no conversion before the sweep's counts {unknown}")
    changes = np.array([report.sweep_changes[count] for count in counts])
    energy = np.array([report.sweep_totals[count] for count in counts])
    mean = report.energy_pj
    low, high = min(4, math.floor(np.min(energy))), max(8, math.ceil(np.max(energy) + 0.5))
    step = max(1, math.ceil((high - low) / 8))
    plot = Plot("Energy a conversion at tt, 1.8 V, 27 C", "Activations changed from the conversion before",
                "Energy (pJ)", (-0.5, 15.5), (low, high))
    plot.markers(changes, energy, COLOURS[0], "count sweep")
    plot.line([-0.5, 15.5], [6, 6], COLOURS[1], "6 pJ limit", marker=False, width=1)
    plot.line([-0.5, 15.5], [mean, mean], COLOURS[5], f"mean {mean:.4f} pJ", marker=False, width=1)
    plot.write(out, range(0, 16, 3), range(low, high + 1, step))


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


def names(listed, known, what):
    """The names of a comma-separated option, each checked against the known ones."""
    chosen = [name for name in listed.split(",") if name]
    unknown = [name for name in chosen if name not in known]
    if unknown or not chosen:
        raise SystemExit(f"datasheet: unknown {what} {', '.join(unknown) or '(none given)'}, choose from {', '.join(known)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff-run", default="build/signoff/alkrest",
                        help="folder of a whole signoff run of signoff/alkrest.toml, for overdrive, offset, energy and wake-up")
    parser.add_argument("--delay-run", default="build/datasheet/delay", help="folder of the delay sweep")
    parser.add_argument("--curves", default=",".join(CURVES), help="comma-separated curves to draw (default: every curve)")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="comma-separated corners of the overdrive curve (default: every corner)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    runs, out = Path(arguments.signoff_run) / "spec", Path(arguments.out)
    curves = names(arguments.curves, CURVES, "curves")
    corners = names(arguments.corners, CORNERS, "corners")

    # Read the runs that several curves share
    supplies = corner_supplies()
    if "overdrive" in curves or "offset" in curves:
        offsets = tt_offsets(arguments.signoff_run)
    wanted = set(corners if "overdrive" in curves else []) | ({"tt"} if "energy" in curves else set())
    reports = {corner: column_report(runs / "column" / corner, corner, supplies[corner])
               for corner in CORNERS if corner in wanted}

    # Draw each curve
    if "overdrive" in curves:
        print("datasheet: overdrive against count")
        plot_overdrive({corner: reports[corner] for corner in CORNERS if corner in corners},
                       float(np.std(offsets, ddof=1)), out / "plot_overdrive.png")
    if "delay" in curves:
        print("datasheet: delay against overdrive")
        plot_delay(Path(arguments.delay_run) / "spec/values.csv", out / "plot_delay.png")
    if "offset" in curves:
        print("datasheet: offset histogram")
        plot_offset(offsets, out / "plot_offset.png")
    if "energy" in curves:
        print("datasheet: energy against changed activations")
        plot_energy(reports["tt"][0], out / "plot_energy.png")
    if "wake" in curves:
        print("datasheet: wake-up waveform")
        plot_wake(runs / "wake/tt/wake_waves.txt", supplies["tt"], out / "plot_wake.png")


if __name__ == "__main__":
    main()
