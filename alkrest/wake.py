"""Wake bench measurement."""

import sys

from .waves import MeasurementError, bench_parser, bus, check_header_step, crossings, read_run, signal


def measure(time, waves, supply, count):
    """Release to VALID, the power-good delay and its phase, and whether CODE is right as VALID rises."""
    half = supply / 2
    releases = crossings(time, signal(waves, "v(pd)"), half, -1)
    if len(releases) != 1:
        raise MeasurementError(f"PD falls {len(releases)} times, not once")
    release = releases[0]
    goods = crossings(time, signal(waves, "v(xdut.pg)"), half, +1)
    goods = goods[goods > release]
    if not len(goods):
        raise MeasurementError("power-good never rose after release")
    header_step_ps = check_header_step(time, [(release, goods[0])])
    edges = crossings(time, signal(waves, "v(clk)"), half, +1)
    before = edges[edges <= goods[0]]
    if not len(before):
        raise MeasurementError("power-good rose before the first clock edge")
    valid = signal(waves, "v(valid)")
    rises = crossings(time, valid, half, +1)
    rises = rises[rises > release]
    if not len(rises):
        raise MeasurementError("VALID never rose after release")

    # Read CODE once VALID has reached 90% of the supply
    settled = crossings(time, valid, 0.9 * supply, +1)
    settled = settled[settled >= rises[0]]
    if not len(settled):
        raise MeasurementError("VALID never reached 90% of the supply")
    code = int(bus(time, waves, "code", 4, [settled[0]], supply)[0])
    return {"wake_ns": (rises[0] - release) * 1e9, "pg_delay_ns": (goods[0] - release) * 1e9,
            "pg_phase_ns": (goods[0] - before[-1]) * 1e9, "header_step_ps": header_step_ps, "code": code,
            "code_right": code == count}


def main(argv=None):
    parser = bench_parser(__doc__, "wake_waves.txt")
    parser.add_argument("--count", type=int, required=True, help="the count that the bench's weights and activations give")
    arguments = parser.parse_args(argv)
    supply, time, waves = read_run("wake", arguments, "wake_waves.txt")
    try:
        found = measure(time, waves, supply, arguments.count)
    except MeasurementError as error:
        raise SystemExit(f"wake: {error}")
    print(f"pg_delay_ns = {found['pg_delay_ns']:.3f}")
    print(f"pg_phase_ns = {found['pg_phase_ns']:.3f}")
    print(f"header_step_ps = {found['header_step_ps']:.1f}")
    if found["code_right"]:
        print(f"wake_ns = {found['wake_ns']:.3f}")
    else:
        print(f"wake: CODE reads {found['code']} as VALID rises, not {arguments.count}, so no wake time is given", file=sys.stderr)


if __name__ == "__main__":
    main()
