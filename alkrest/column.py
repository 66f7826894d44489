"""Column bench measurement."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .schedule import ROWS
from .waves import MeasurementError, analysis_seconds, bench_parser, bus, crossings, logic_at, read_run, signal, value_at

COUNTS = range(16)
RAILS = ("vdd", "vddc", "vddl")


@dataclass
class Conversion:
    """One conversion, from the rising edge that starts its cycle 0."""

    start_edge: int
    count: int = None
    code: int = None
    valid: bool = None
    expect_valid: bool = True
    reason: str = ""
    all_ones: bool = False
    activations: int = None
    changed_activations: int = None
    written: bool = False


@dataclass
class Decision:
    """One decision of a judged conversion, with the line's overdrive just before it.

    start is the rising edge that starts the decision's cycle, and taken the time at which the
    overdrive is read, both in seconds.
    """

    count: int
    step: int
    trial: int
    overdrive_mv: float
    start: float
    taken: float


@dataclass
class Report:
    conversions: list = field(default_factory=list)
    code_errors: int = 0
    valid_errors: int = 0
    missing_counts: list = field(default_factory=list)
    wrong_counts: list = field(default_factory=list)
    energies: dict = field(default_factory=dict)
    energy_max_pj: float = None
    sweep_totals: dict = field(default_factory=dict)
    sweep_changes: dict = field(default_factory=dict)
    sweep_problem: str = ""
    margin_mv: float = None
    decisions: list = field(default_factory=list)
    lsb_mv: float = None
    lsb_problem: str = ""
    written_conversions: int = 0
    written_code_errors: int = 0
    write_shift_mv: float = None

    @property
    def energy_pj(self):
        """Mean energy a conversion of the count sweep from VDD and VREF, or None where the sweep is incomplete."""
        return self.energies.get("total")


def accepted_writes(edges, write_enable, address, data, ready):
    """{edge index: (row, bit)} for every edge after ready that samples WE high with a row address."""
    return {edge: (int(address[edge]), bool(data[edge])) for edge in range(len(edges))
            if write_enable[edge] and edges[edge] > ready and address[edge] < ROWS}


def conversion_edges(edges, pre_falls):
    """Index of the clock edge that starts each conversion's cycle 0: the last rising edge before each falling PRE."""
    starts = []
    for fall in pre_falls:
        index = int(np.searchsorted(edges, fall)) - 1
        if index < 0:
            raise MeasurementError(f"PRE falls at {fall:g} s before any clock edge")
        starts.append(index)
    if len(starts) < 2:
        raise MeasurementError("fewer than two conversions were found")
    steps = np.diff(starts)
    if np.any(steps != 5):
        raise MeasurementError(f"conversions are not five cycles apart: {sorted(set(steps.tolist()))}")
    return starts


def sweep_energies(time, waves, supply, edges, period, sweep):
    """Mean rail energies over the sweep's conversions in pJ, the largest conversion's energy, and each total.

    Each window starts a quarter period before cycle 0, where the line and the logic are quiet. VREF's
    share counts the magnitude of each conversion's charge, because a reference buffer spends energy
    whether it sources or sinks.
    """
    starts = np.array([edges[c.start_edge] - period / 4 for c in sweep])
    stops = starts + 5 * period
    per_conversion = {}
    for name in RAILS:
        charge = signal(waves, f"{name}_charge")
        per_conversion[name] = -supply * (value_at(time, charge, stops) - value_at(time, charge, starts)) * 1e12
    vref_energy = signal(waves, "vref_energy")
    per_conversion["vref"] = np.abs(value_at(time, vref_energy, stops) - value_at(time, vref_energy, starts)) * 1e12
    per_conversion["total"] = per_conversion["vdd"] + per_conversion["vref"]
    means = {name: float(np.mean(values)) for name, values in per_conversion.items()}
    totals = [float(value) for value in per_conversion["total"]]
    return means, float(np.max(per_conversion["total"])), totals


def trial_code(code, step):
    """The code tried at a conversion's step 0 to 3, from the bits that the code kept above it."""
    bit = 3 - step
    return (code >> (bit + 1) << (bit + 1)) | (1 << bit)


def decision_times(edges, period, conversion, step):
    """The rising edge that starts a decision's cycle, and the time 0.2 ns before the decision, where its overdrive is read."""
    start = edges[conversion.start_edge + 1 + step]
    return start, start + period / 2 - 0.2e-9


def line_decisions(time, line, edges, period, judged, report):
    """Each judged decision's overdrive, and the line's LSB fitted over them.

    After step k the line stands at (N - D + 1/2) LSB, so a straight line through every decision's
    overdrive against N - D + 1/2 gives the LSB.
    """
    for conversion in judged:
        for step in range(4):
            start, taken = decision_times(edges, period, conversion, step)
            overdrive = float(value_at(time, line, [taken])[0])
            report.decisions.append(Decision(conversion.count, step, trial_code(conversion.code, step),
                                             overdrive * 1e3, start, taken))
    if not report.decisions:
        return
    report.margin_mv = min(abs(decision.overdrive_mv) for decision in report.decisions)

    # Fit the LSB over every decision
    levels = np.array([decision.count - decision.trial + 0.5 for decision in report.decisions])
    overdrives = np.array([decision.overdrive_mv for decision in report.decisions])
    if len(set(levels.tolist())) < 2:
        report.lsb_problem = "the decisions cover fewer than two line levels"
        return
    slope = float(np.polyfit(levels, overdrives, 1)[0])
    if slope <= 0:
        report.lsb_problem = f"the line moves {slope:.3f} mV a count"
        return
    report.lsb_mv = slope


def analyse(time, waves, supply):
    """Judge every conversion against a pin-level model of the column's writes and counts."""
    clock = signal(waves, "v(clk)")
    edges = crossings(time, clock, supply / 2, +1)
    if len(edges) < 12:
        raise MeasurementError("fewer than twelve clock edges")
    period = float(np.median(np.diff(edges)))
    pre_falls = crossings(time, signal(waves, "v(xdut.pre)"), supply / 2, -1)
    starts = conversion_edges(edges, pre_falls)

    # Sample the pins at every rising edge
    write_enable = logic_at(time, signal(waves, "v(we)"), edges, supply)
    address = bus(time, waves, "waddr", 4, edges, supply)
    data = logic_at(time, signal(waves, "v(wdata)"), edges, supply)
    activations = bus(time, waves, "act", ROWS, edges, supply)

    # Read CODE and VALID two cycles after each conversion ends
    report = Report()
    for start in starts:
        end = start + 5
        if end + 2 >= len(edges):
            break
        when = np.array([edges[end] + 2 * period])
        conversion = Conversion(start)
        conversion.code = int(bus(time, waves, "code", 4, when, supply)[0])
        conversion.valid = bool(logic_at(time, signal(waves, "v(valid)"), when, supply)[0])
        report.conversions.append(conversion)
    if not report.conversions:
        raise MeasurementError("no conversion ended inside the run")

    # Replay the writes and work out each conversion's count
    first_valid = next((c.start_edge + 5 for c in report.conversions if c.valid), None)
    if first_valid is None:
        raise MeasurementError("VALID never rose")
    weights = [None] * ROWS
    written = accepted_writes(edges, write_enable, address, data, edges[first_valid])
    for number, conversion in enumerate(report.conversions):
        capture = conversion.start_edge + 1
        for edge in sorted(written):
            if edge < capture:
                row, bit = written.pop(edge)
                weights[row] = bit
        writes_inside = [edge for edge in written if capture <= edge < capture + 4]
        active = [row for row in range(ROWS) if activations[capture] >> row & 1]
        conversion.activations = int(activations[capture])
        if number:
            before = report.conversions[number - 1].activations
            conversion.changed_activations = bin(conversion.activations ^ before).count("1")
        if number == 0:
            conversion.expect_valid, conversion.reason = False, "first conversion after release"
        elif writes_inside and any(written[edge][0] in active for edge in writes_inside):
            conversion.expect_valid, conversion.reason = False, "a write to an active row landed in cycles 1 to 4"
        elif writes_inside and any(weights[row] is None for row in active):
            conversion.expect_valid, conversion.reason = False, "a write landed in cycles 1 to 4"
        elif writes_inside:
            # A write to an idle row leaves the count alone, so the code is judged though VALID stays low
            conversion.expect_valid, conversion.reason = False, "idle rows written in cycles 1 to 4"
            conversion.count, conversion.written = sum(weights[row] for row in active), True
        elif any(weights[row] is None for row in active):
            conversion.expect_valid, conversion.reason = None, "an active row holds its power-up weight"
        else:
            conversion.count = sum(weights[row] for row in active)
            conversion.all_ones = all(weight is True for weight in weights)

    # Judge codes and flags
    for conversion in report.conversions:
        if conversion.expect_valid is False and conversion.valid:
            report.valid_errors += 1
    judged = [c for c in report.conversions if c.count is not None and not c.written and c.start_edge + 5 >= first_valid]
    for count in COUNTS:
        mine = [c for c in judged if c.count == count]
        if not mine:
            report.missing_counts.append(count)
        elif any(not c.valid or c.code != count for c in mine):
            report.wrong_counts.append(count)
    report.code_errors = len(report.missing_counts) + len(report.wrong_counts)

    # Energy over the count sweep
    sweep = [c for c in judged if c.all_ones]
    sweep_counts = sorted(c.count for c in sweep)
    if sweep_counts != list(COUNTS):
        report.sweep_problem = f"the conversions with every weight at one have counts {sweep_counts}, not 0 to 15 once each"
    else:
        report.energies, report.energy_max_pj, totals = sweep_energies(time, waves, supply, edges, period, sweep)
        report.sweep_totals = {c.count: total for c, total in zip(sweep, totals)}
        report.sweep_changes = {c.count: c.changed_activations for c in sweep}

    # Take the line's overdrive 0.2 ns before each judged decision
    line = signal(waves, "v(xdut.cl)") - signal(waves, "v(xdut.rl)")
    line_decisions(time, line, edges, period, judged, report)
    written_decisions(time, line, edges, period, report)
    return report


def written_decisions(time, line, edges, period, report):
    """Codes of the conversions whose idle rows were written, and their overdrives' shift from a quiet twin.

    The twin is the last earlier quiet conversion with the same activations and count, so each of its
    decisions tried the same code, and the difference is what the writes coupled into the lines.
    """
    shifts = []
    for number, conversion in enumerate(report.conversions):
        if not conversion.written:
            continue
        report.written_conversions += 1
        if conversion.code != conversion.count:
            report.written_code_errors += 1
            continue
        twins = [c for c in report.conversions[:number] if not c.written and c.count == conversion.count
                 and c.activations == conversion.activations and c.code == c.count]
        if not twins:
            continue
        for step in range(4):
            taken = [decision_times(edges, period, c, step)[1] for c in (conversion, twins[-1])]
            written, quiet = value_at(time, line, taken)
            shifts.append(abs(float(written - quiet)) * 1e3)
    if shifts:
        report.write_shift_mv = max(shifts)


def main(argv=None):
    parser = bench_parser(__doc__, "column_waves.txt and run.log")
    parser.add_argument("--list", action="store_true", help="print every conversion on standard output")
    parser.add_argument("--energy-csv", help="write each sweep conversion's count, changed activations and energy to this file")
    arguments = parser.parse_args(argv)
    supply, time, waves = read_run("column", arguments, "column_waves.txt")
    try:
        report = analyse(time, waves, supply)
        seconds = analysis_seconds(Path(arguments.folder) / "run.log")
    except MeasurementError as error:
        raise SystemExit(f"column: {error}")
    listing = sys.stdout if arguments.list else sys.stderr
    for conversion in report.conversions:
        count = "-" if conversion.count is None else conversion.count
        print(f"column: conversion from edge {conversion.start_edge:3d}  count {count:>2}  code {conversion.code:2d}  "
              f"valid {int(conversion.valid)}  {conversion.reason}", file=listing)
    if report.missing_counts:
        print(f"column: counts never converted: {report.missing_counts}", file=sys.stderr)
    if report.wrong_counts:
        print(f"column: counts with a wrong code or VALID low: {report.wrong_counts}", file=sys.stderr)
    print(f"code_errors = {report.code_errors}")
    print(f"valid_errors = {report.valid_errors}")
    if report.sweep_problem:
        print(f"column: no energy figure, {report.sweep_problem}", file=sys.stderr)
    else:
        print(f"energy_pj = {report.energy_pj:.4f}")
        print(f"energy_max_pj = {report.energy_max_pj:.4f}")
        for name in (*RAILS, "vref"):
            print(f"energy_{name}_pj = {report.energies[name]:.4f}")
        if arguments.energy_csv:
            rows = [f"{count},{report.sweep_changes[count]},{report.sweep_totals[count]:.4f}"
                    for count in sorted(report.sweep_totals)]
            Path(arguments.energy_csv).write_text("count,changed_activations,energy_pj\n" + "\n".join(rows) + "\n")
            print(f"column: wrote {arguments.energy_csv}", file=sys.stderr)
    if report.margin_mv is not None:
        print(f"decision_margin_mv = {report.margin_mv:.3f}")
    if report.lsb_problem:
        print(f"column: no LSB figure, {report.lsb_problem}", file=sys.stderr)
    elif report.lsb_mv is not None:
        print(f"line_lsb_mv = {report.lsb_mv:.3f}")
    if report.written_conversions:
        print(f"written_conversions = {report.written_conversions}")
        print(f"written_code_errors = {report.written_code_errors}")
        if report.write_shift_mv is None:
            print("column: no written conversion has a quiet twin with a right code", file=sys.stderr)
        else:
            print(f"write_shift_mv = {report.write_shift_mv:.4f}")
            if report.lsb_mv is not None:
                print(f"write_shift_lsb = {report.write_shift_mv / report.lsb_mv:.4f}")
    print(f"cpu_minutes = {seconds / 60:.3f}")


if __name__ == "__main__":
    main()
