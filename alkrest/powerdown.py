"""Power-down bench measurement."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .column import ROWS, accepted_writes, bus
from .waves import MeasurementError, analysis_seconds, crossings, integral, logic_at, read_waves, signal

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
            if bool(logic_at(time, signal(waves, f"v(xdut.xcell{row}.q)"), [stop], supply)[0]) == weights[row]]
    lost = sorted(set(range(ROWS)) - set(kept))
    current = -integral(time, signal(waves, "i(vvdd)"), start, stop) / WINDOW
    return {"idd_ua": current * 1e6, "lost_rows": lost}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder holding powerdown_waves.txt and run.log")
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default: SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    supply = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply) or supply <= 0:
        raise SystemExit("powerdown: no supply voltage given")
    try:
        print(f"powerdown: reading {folder / 'powerdown_waves.txt'}", file=sys.stderr)
        time, waves = read_waves(folder / "powerdown_waves.txt")
        found = measure(time, waves, supply)
        seconds = analysis_seconds(folder / "run.log")
    except MeasurementError as error:
        raise SystemExit(f"powerdown: {error}")
    print(f"cpu_minutes = {seconds / 60:.3f}")
    if found["lost_rows"]:
        print(f"powerdown: rows {found['lost_rows']} lost their weight, so no current is given", file=sys.stderr)
    else:
        print(f"idd_ua = {found['idd_ua']:.4f}")


if __name__ == "__main__":
    main()
