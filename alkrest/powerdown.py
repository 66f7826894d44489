"""Power-down bench measurement."""

import sys
from pathlib import Path

import numpy as np

from .column import ROWS, accepted_writes
from .waves import MeasurementError, analysis_seconds, bench_parser, bus, crossings, integral, logic_at, read_run, signal

WINDOW = 200e-9


def measure(time, waves, supply):
    """Mean supply current over the last 200 ns, and the rows whose weight differs from what was written."""
    half = supply / 2
    edges = crossings(time, signal(waves, "v(clk)"), half, +1)
    ready = crossings(time, signal(waves, "v(valid)"), half, +1)
    if not len(ready):
        raise MeasurementError("VALID never rose, so no write was accepted")
    written = accepted_writes(edges, logic_at(time, signal(waves, "v(we)"), edges, supply),
                              bus(time, waves, "waddr", 4, edges, supply),
                              logic_at(time, signal(waves, "v(wdata)"), edges, supply), ready[0])
    weights = {}
    for edge in sorted(written):
        row, bit = written[edge]
        weights[row] = bit
    if len(weights) != ROWS:
        raise MeasurementError(f"only rows {sorted(weights)} were written")
    downs = crossings(time, signal(waves, "v(pd)"), half, +1)
    if not len(downs) or downs[-1] > time[-1] - WINDOW:
        raise MeasurementError("PD was not high through the last 200 ns")
    stop = time[-1]
    start = stop - WINDOW
    if not np.any((edges > start) & (edges < stop)):
        raise MeasurementError("the clock did not run in the last 200 ns")
    kept = [row for row in range(ROWS)
            if bool(logic_at(time, signal(waves, f"v(xdut.xline.xcell{row}_q)"), [stop], supply)[0]) == weights[row]]
    lost = sorted(set(range(ROWS)) - set(kept))
    current = -integral(time, signal(waves, "i(vvdd)"), start, stop) / WINDOW
    return {"idd_ua": current * 1e6, "lost_rows": lost}


def main(argv=None):
    arguments = bench_parser(__doc__, "powerdown_waves.txt and run.log").parse_args(argv)
    supply, time, waves = read_run("powerdown", arguments, "powerdown_waves.txt")
    try:
        found = measure(time, waves, supply)
        seconds = analysis_seconds(Path(arguments.folder) / "run.log")
    except MeasurementError as error:
        raise SystemExit(f"powerdown: {error}")
    print(f"cpu_minutes = {seconds / 60:.3f}")
    if found["lost_rows"]:
        print(f"powerdown: rows {found['lost_rows']} lost their weight, so no current is given", file=sys.stderr)
    else:
        print(f"idd_ua = {found['idd_ua']:.4f}")


if __name__ == "__main__":
    main()
