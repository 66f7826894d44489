"""Line settling in a column run"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alkrest.column import analyse  # noqa: E402
from alkrest.waves import MeasurementError, bench_parser, read_run, signal  # noqa: E402

BAND_LSB = 0.05


def window(time, values, start, end):
    """The time points from start to end, both ends included, and the values there."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    return points, np.interp(points, time, values)


def settle_time(time, values, start, end, band):
    """Time from start to the last exit of values from the band about their value at end."""
    points, samples = window(time, values, start, end)
    distance = np.abs(samples - samples[-1])
    outside = np.nonzero(distance > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    share = (distance[last] - band) / (distance[last] - distance[last + 1])
    return float(points[last] + share * (points[last + 1] - points[last]) - start)


def move_time(time, values, start, end, band):
    """Time from start to the first exit of values from the band about their value at start."""
    points, samples = window(time, values, start, end)
    distance = np.abs(samples - samples[0])
    outside = np.nonzero(distance > band)[0]
    if not len(outside):
        return None
    first = outside[0]
    share = (band - distance[first - 1]) / (distance[first] - distance[first - 1])
    return float(points[first - 1] + share * (points[first] - points[first - 1]) - start)


def line_settling(time, waves, supply):
    """The column's report and each decision's timing in ns, as (step, count, settle, moved) rows.

    A step's settling runs from the rising edge that starts it to the line's last exit from a band of
    0.05 LSB about its value where the column bench reads the overdrive, so it holds the logic's and the
    drivers' delay as well as the plates' own settling. moved is the time from the same edge to the
    line's first exit from a band of 0.05 LSB about its level at the edge, where the first plate moves.
    """
    report = analyse(time, waves, supply)
    if report.lsb_mv is None:
        raise MeasurementError(f"no LSB, {report.lsb_problem or 'no decision was judged'}")
    line = signal(waves, "v(xdut.cl)") - signal(waves, "v(xdut.rl)")
    band = BAND_LSB * report.lsb_mv * 1e-3
    rows = []
    for decision in report.decisions:
        moved = move_time(time, line, decision.start, decision.taken, band)
        if moved is None:
            raise MeasurementError(f"the line did not move in step {decision.step} of count {decision.count}")
        settle = settle_time(time, line, decision.start, decision.taken, band)
        rows.append((decision.step, decision.count, settle * 1e9, moved * 1e9))
    return report, rows


def main(argv=None):
    arguments = bench_parser(__doc__, "column_waves.txt").parse_args(argv)
    supply, time, waves = read_run("line_settling", arguments, "column_waves.txt")
    try:
        report, rows = line_settling(time, waves, supply)
    except MeasurementError as error:
        raise SystemExit(f"line_settling: {error}")

    # Print the codes and the slowest decision of each step
    print(f"code_errors = {report.code_errors}")
    print(f"valid_errors = {report.valid_errors}")
    print(f"decision_margin_mv = {report.margin_mv:.3f}")
    print(f"line_lsb_mv = {report.lsb_mv:.3f}")
    for step in range(4):
        slowest = max((row for row in rows if row[0] == step), key=lambda row: row[2])
        print(f"step_{step}_settle_ns = {slowest[2]:.3f}")
        print(f"step_{step}_slowest_count = {slowest[1]}")
    print(f"line_settle_ns = {max(row[2] for row in rows):.3f}")
    print(f"plate_settle_ns = {max(row[2] - row[3] for row in rows):.3f}")
    print(f"plate_start_ns = {max(row[3] for row in rows):.3f}")


if __name__ == "__main__":
    main()
