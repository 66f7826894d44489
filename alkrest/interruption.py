"""Power-down pulse and clock stop measurement."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from .waves import MeasurementError, bench_parser, bus, check_header_step, crossings, logic_at, read_run, signal, value_at

WEIGHTS = (1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1, 1)
LEAD = 1e-9


def outputs(time, waves, when, supply):
    """CODE as an integer and VALID at the given times."""
    code = bus(time, waves, "code", 4, when, supply)
    valid = logic_at(time, signal(waves, "v(valid)"), when, supply)
    return code, valid


def edge_samples(time, waves, supply):
    """Rising clock edges at the pin, and CODE and VALID just before each, where CODE and VALID hold still."""
    edges = crossings(time, signal(waves, "v(clk)"), supply / 2, +1)
    edges = edges[edges - LEAD > time[0]]
    if len(edges) < 2:
        raise MeasurementError("fewer than two clock edges")
    code, valid = outputs(time, waves, edges - LEAD, supply)
    return edges, code, valid


def valid_rise_codes(time, waves, supply, after):
    """CODE once VALID has reached 90% of the supply, at each rise of VALID after the given time."""
    valid = signal(waves, "v(valid)")
    settled = crossings(time, valid, 0.9 * supply, +1)
    settled = settled[settled > after]
    if not len(settled):
        return settled, np.zeros(0, dtype=int)
    code, _ = outputs(time, waves, settled, supply)
    return settled, code


def wrong_valid_codes(time, waves, supply, count, after):
    """Clock samples and VALID rises after the given time at which VALID is high with a wrong CODE."""
    edges, code, valid = edge_samples(time, waves, supply)
    later = edges > after
    wrong = int(np.sum(valid[later] & (code[later] != count)))
    _, rise_codes = valid_rise_codes(time, waves, supply, after)
    return wrong + int(np.sum(rise_codes != count))


def converting_before(edges, code, valid, count, moment):
    """Whether the last clock sample before the moment reads VALID high with the right CODE."""
    before = np.nonzero(edges < moment)[0]
    if not len(before):
        raise MeasurementError("no clock sample before the event")
    return bool(valid[before[-1]] and code[before[-1]] == count)


def run_seconds(log_path):
    """The analysis time of every run in a log, summed, since each reset starts ngspice's count again."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    found = re.findall(r"^Total analysis time \(seconds\) = (.*)$", path.read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise MeasurementError(f"{path} reports no analysis time")
    total = 0.0
    for text in found:
        try:
            seconds = float(text.strip())
        except ValueError:
            raise MeasurementError(f"{path}: analysis time {text} is not a time") from None
        if not math.isfinite(seconds) or seconds < 0:
            raise MeasurementError(f"{path}: analysis time {text} is not a time")
        total += seconds
    return total


def release_phase(time, waves, supply, power_good):
    """Power-good's delay after the last clock edge before it, and whether the logic left reset one edge late.

    The first precharge release comes half a period after the edge that releases the logic. It comes
    after the second edge that follows power-good when power-good missed the synchroniser's sampling
    edge, the worst phase, and after the first one otherwise.
    """
    half = supply / 2
    edges = crossings(time, signal(waves, "v(clk)"), half, +1)
    before = edges[edges <= power_good]
    after = edges[edges > power_good]
    if not len(before) or len(after) < 2:
        raise MeasurementError("too few clock edges around the return of power-good")
    releases = crossings(time, signal(waves, "v(xdut.pre)"), half, -1)
    releases = releases[releases > power_good]
    if not len(releases):
        raise MeasurementError("the precharge was never released after power-good returned")
    return (power_good - before[-1]) * 1e9, bool(releases[0] > after[1])


def measure_pulse(time, waves, supply, count, weights=WEIGHTS):
    """Power-good low time, VALID drop and recovery, wrong valid codes and kept weights after one PD pulse."""
    half = supply / 2
    pd = signal(waves, "v(pd)")
    releases = crossings(time, pd, half, -1)
    pulses = crossings(time, pd, half, +1)
    if len(pulses) != 1 or len(releases) != 2 or not releases[0] < pulses[0] < releases[1]:
        raise MeasurementError(f"PD shows {len(pulses)} pulses and {len(releases)} falls, not a release and one pulse")
    start, end = pulses[0], releases[1]

    edges, code, valid = edge_samples(time, waves, supply)
    if not converting_before(edges, code, valid, count, start):
        raise MeasurementError("the column was not giving valid right codes before the pulse")

    power_good = signal(waves, "v(xdut.pg)")
    falls = crossings(time, power_good, half, -1)
    falls = falls[falls > start]
    rises = crossings(time, power_good, half, +1)
    pg_low_ns, pg_phase_ns, late_phase = 0.0, None, None
    if len(falls):
        rises = rises[rises > falls[0]]
        if not len(rises):
            raise MeasurementError("power-good never rose again after the pulse")
        pg_low_ns = (rises[0] - falls[0]) * 1e9
        pg_phase_ns, late_phase = release_phase(time, waves, supply, rises[0])

    # Check the step where the headers turn on, after the release and after the pulse
    first_up = crossings(time, power_good, half, +1)
    first_up = first_up[first_up > releases[0]]
    if not len(first_up):
        raise MeasurementError("power-good never rose after the release")
    windows = [(releases[0], first_up[0])]
    if len(falls):
        windows.append((start, rises[0]))
    header_step_ps = check_header_step(time, windows)

    valid_wave = signal(waves, "v(valid)")
    drops = crossings(time, valid_wave, half, -1)
    drops = drops[drops > start]
    recovery_ns = None
    if len(drops):
        back = crossings(time, valid_wave, half, +1)
        back = back[back > drops[0]]
        if len(back):
            recovery_ns = (back[0] - start) * 1e9

    final_code, final_valid = outputs(time, waves, [time[-1]], supply)
    recovered = bool(final_valid[0] and final_code[0] == count)
    cells = np.array([value_at(time, signal(waves, f"v(xdut.xline.xcell{row}_q)"), time[-1]) for row in range(len(weights))])
    kept = bool(np.all((cells > 0.8 * supply) == np.array(weights, dtype=bool))
                and np.all((cells > 0.8 * supply) | (cells < 0.2 * supply)))
    return {"pulse_ns": (end - start) * 1e9, "pg_low_ns": pg_low_ns, "pg_phase_ns": pg_phase_ns,
            "late_phase": late_phase, "header_step_ps": header_step_ps, "valid_dropped": bool(len(drops)),
            "recovery_ns": recovery_ns, "valid_errors": wrong_valid_codes(time, waves, supply, count, start),
            "recovered": recovered, "weights_kept": kept}


def measure_stop(time, waves, supply, count):
    """Pause length, line drift over the pause, and wrong valid codes once the clock runs again."""
    half = supply / 2
    edges, code, valid = edge_samples(time, waves, supply)
    gaps = np.diff(edges)
    longest = int(np.argmax(gaps))
    period = float(np.median(gaps))
    if gaps[longest] < 10 * period:
        raise MeasurementError("the clock never stops for more than ten periods")
    last, resume = edges[longest], edges[longest + 1]
    if not converting_before(edges, code, valid, count, last + period / 2):
        raise MeasurementError("the column was not giving valid right codes before the clock stopped")

    falls = crossings(time, signal(waves, "v(clk)"), half, -1)
    falls = falls[(falls > last) & (falls < resume)]
    if len(falls) != 1:
        raise MeasurementError("no single falling edge before the pause")
    first, second = falls[0] + 2e-9, resume - 0.5e-9
    line = signal(waves, "v(xdut.cl)")
    difference = line - signal(waves, "v(xdut.rl)")
    cl_drift_mv = 1e3 * float(value_at(time, line, second) - value_at(time, line, first))
    difference_drift_mv = 1e3 * float(value_at(time, difference, second) - value_at(time, difference, first))

    after = edges > resume
    valid_after = int(np.sum(valid[after] & (code[after] == count)))
    final_code, final_valid = outputs(time, waves, [time[-1]], supply)
    return {"pause_us": (resume - last) * 1e6, "cl_drift_mv": cl_drift_mv, "difference_drift_mv": difference_drift_mv,
            "valid_errors": wrong_valid_codes(time, waves, supply, count, resume), "valid_after": valid_after,
            "recovered": bool(final_valid[0] and final_code[0] == count)}


def main(argv=None):
    parser = bench_parser(__doc__, "pd_pulse_waves.txt or clock_stop_waves.txt")
    parser.add_argument("--event", choices=("pulse", "stop"), required=True, help="a PD pulse or a clock stop")
    parser.add_argument("--count", type=int, required=True, help="the count that the bench's weights and activations give")
    arguments = parser.parse_args(argv)
    script = "pd_pulse" if arguments.event == "pulse" else "clock_stop"
    supply, time, waves = read_run(script, arguments, f"{script}_waves.txt")

    # Measure the event
    try:
        if arguments.event == "pulse":
            found = measure_pulse(time, waves, supply, arguments.count)
            found["cpu_minutes"] = run_seconds(Path(arguments.folder) / "run.log") / 60
        else:
            found = measure_stop(time, waves, supply, arguments.count)
    except MeasurementError as error:
        raise SystemExit(f"{script}: {error}")

    # Give a recovery time only for a pulse that released the logic in the worst phase
    if arguments.event == "pulse":
        if found["late_phase"] is None:
            print(f"{script}: power-good did not fall after the pulse", file=sys.stderr)
        elif not found["late_phase"]:
            print(f"{script}: power-good returned before the synchroniser's sampling edge, not in the worst phase, "
                  "so no recovery time is given", file=sys.stderr)
            found["recovery_ns"] = None
        if found["recovery_ns"] is None:
            print(f"{script}: no recovery time, VALID did not rise again after the pulse or the phase was wrong",
                  file=sys.stderr)

    # Print the figures, and a pass flag only when every code with VALID high was right
    for name, value in found.items():
        if value is None:
            continue
        if isinstance(value, bool):
            print(f"{name} = {int(value)}")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    right = found["valid_errors"] == 0 and found["recovered"] and found.get("weights_kept", True)
    if right:
        print("right = 1")
    else:
        print(f"{script}: a code with VALID high was wrong, the column did not recover, or a weight was lost", file=sys.stderr)

if __name__ == "__main__":
    main()
