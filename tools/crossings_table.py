"""Crossings table from the run logs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# Crossings of the specification's ranges
CROSSINGS = [
    ("slow_cold", "Slow and cold", "ss", 1.6, -40, "high"),
    ("fast_hot_low_supply", "Fast and hot at low supply", "ff", 1.6, 125, "low"),
    ("fast_cold_high_supply", "Fast and cold at high supply", "ff", 1.95, -40, "low"),
    ("ss_passives_low", "Slow transistors, low passives", "ss", 1.6, -40, "low"),
    ("ff_passives_high", "Fast transistors, high passives", "ff", 1.95, 125, "high"),
]

# Limits by bench: figure, bound kind, bound, where the bound comes from
LIMITS = {
    "precharge_settle": [
        ("settle_up_ns", "max", 10, "precharge settling budget"),
        ("settle_dn_ns", "max", 10, "precharge settling budget"),
    ],
    "cell_write": [
        ("write_ns", "max", 10, "half a clock period"),
        ("written", "equal", 1, "both writes complete"),
    ],
    "cell_leakage": [
        ("leak_q1_na", "max", 40, "cell budget, 0.6 uA over 15 cells"),
        ("leak_q0_na", "max", 40, "cell budget, 0.6 uA over 15 cells"),
        ("kept", "equal", 1, "both cells keep their values"),
    ],
    "power_control": [
        ("pg_delay_ns", "max", 60, "power-good delay that makes 300 ns"),
        ("idd_pd_ua", "max", 2, "the specification's power-down current"),
        ("vdd_droop_mv", "max", 50, "VDD droop budget"),
        ("vddl_settle_mv", "max", 2, "VDDL settled before the second conversion"),
        ("pg_low_min_ns", "min", 2, "power-good low after a PD pulse, a clean reset of every flop"),
        ("pg_low_max_ns", "max", 55, "power-good low after a PD pulse, a restart within 300 ns"),
        ("vddc_trip_pct", "record", None, ""),
        ("vddl_dip_mv", "record", None, ""),
        ("vddl_step_mv", "record", None, ""),
        ("vddc_dip_mv", "record", None, ""),
    ],
    "comparator_offset": [
        ("offset_sigma_mv", "max", 5, "the specification's offset sigma (stretch 3 mV)"),
        ("offset_mean_mv", "record", None, ""),
        ("offset_samples", "equal", 30, "samples with a figure"),
    ],
    "comparator_delay": [
        ("delay_ns", "max", 2, "the specification's comparator delay"),
    ],
    "wake": [
        ("wake_ns", "max", 300, "the specification's wake-up time, printed only with a right code"),
        ("pg_delay_ns", "max", 60, "power-good delay that makes 300 ns"),
        ("pg_phase_ns", "record", None, ""),
    ],
    "pd_pulse": [
        ("recovery_ns", "max", 300, "the specification's wake-up time, for a 0.1 ns PD pulse in the worst phase"),
        ("valid_errors", "max", 0, "no wrong code with VALID high"),
        ("weights_kept", "equal", 1, "every cell keeps its weight"),
        ("late_phase", "equal", 1, "power-good returned just after the synchroniser's sampling edge"),
        ("pg_low_ns", "record", None, ""),
        ("pg_phase_ns", "record", None, ""),
        ("cpu_minutes", "record", None, ""),
    ],
}

FIGURE_LINE = re.compile(r"^(\w+) ([^:]*): (\w+=\S+(?:, \w+=\S+)*)$")
STATUS_LINE = re.compile(r"^exit status (\d+)$")


def read_log(path):
    """The command, exit status and printed figures of one run log, each figure with all its printed values."""
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("command: "):
        raise ValueError(f"{path} does not begin with its command")
    status = STATUS_LINE.match(lines[-1])
    if not status:
        raise ValueError(f"{path} does not end with an exit status")
    figures = {}
    for line in lines[1:-1]:
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        # Skip a search's range of values (a..b), which no limit reads
        for pair in match.group(3).split(", "):
            name, value = pair.split("=", 1)
            try:
                number = float(value)
            except ValueError:
                continue
            figures.setdefault(name, []).append(number)
    return lines[0][len("command: "):], int(status.group(1)), figures


def sample_offsets(folder):
    """Each sample's offset_mv from the run logs of a mismatch run, since the summary line gives no mean."""
    offsets = []
    for log in sorted(folder.glob("spec/comparator_offset/*_sample_*/run.log")):
        found = re.findall(r"^offset_mv = (\S+)$", log.read_text(errors="replace"), re.MULTILINE)
        if found:
            offsets.append(float(found[-1]))
    return offsets


def bench_figures(bench, figures, folder):
    """The figures that the table judges, from what a bench printed."""
    if bench == "comparator_offset":
        samples = np.array(sample_offsets(folder), dtype=float)
        found = {"offset_samples": float(len(samples))}
        if len(samples) > 1:
            found["offset_mean_mv"] = float(np.mean(samples))
            found["offset_sigma_mv"] = float(np.std(samples, ddof=1))
        return found
    return {name: values[-1] for name, values in figures.items()}


def judge(kind, bound, value):
    if value is None or not np.isfinite(value):
        return "missing"
    if kind == "max":
        return "pass" if value <= bound else "fail"
    if kind == "min":
        return "pass" if value >= bound else "fail"
    if kind == "equal":
        return "pass" if value == bound else "fail"
    return "recorded"


def limit_text(kind, bound):
    if kind == "record":
        return "none"
    return {"max": f"at most {bound:g}", "min": f"at least {bound:g}", "equal": f"{bound:g}"}[kind]


def collect(folder):
    """Every crossing's figures with their verdicts, and the command of each run."""
    results, commands, problems = [], {}, []
    for crossing, *_ in CROSSINGS:
        for bench, limits in LIMITS.items():
            path = folder / crossing / f"{bench}.log"
            print(f"crossings_table: reading {path}")
            found, status = {}, None
            if not path.is_file():
                problems.append(f"{bench} at {crossing} did not run")
            else:
                try:
                    command, status, figures = read_log(path)
                except ValueError as error:
                    problems.append(str(error))
                else:
                    commands[(crossing, bench)] = " ".join(command.split())
                    found = bench_figures(bench, figures, folder / crossing / bench)
                    if status != 0:
                        problems.append(f"{bench} at {crossing} exited with status {status}")
            ran = (crossing, bench) in commands
            for figure, kind, bound, basis in limits:
                value = found.get(figure)
                verdict = judge(kind, bound, value)
                if not ran:
                    verdict = "not run"
                elif verdict == "missing" and kind == "record":
                    verdict = "not printed"
                results.append({"crossing": crossing, "bench": bench, "figure": figure, "value": value,
                                "kind": kind, "bound": bound, "basis": basis, "verdict": verdict})
    return results, commands, problems


def value_text(result):
    value = result["value"]
    if result["verdict"] == "not run":
        return "not run"
    if value is None:
        return "**none (fails)**" if result["verdict"] == "missing" else "none"
    text = f"{value:.4g}"
    return f"**{text} (fails)**" if result["verdict"] in ("fail", "missing") else text


def write_table(results, commands, problems, path):
    names = [crossing for crossing, *_ in CROSSINGS]
    lines = ["# Crossings", "",
             "The specification's ranges (1.6 to 1.95 V, -40 to 125 C, every process corner) meet at corners that the "
             "five locked corners do not hold. Each block's shortest bench was run once at five such crossings, "
             "outside CI, from the configuration bench/crossings.toml. That file includes signoff/alkrest.toml and adds "
             "the two corners that set the passives against the transistors, so CI does not run them. The other three "
             "crossings are locked corners with the supply or the temperature moved by `--at`.", "",
             "The comparator and the compute line (cells, DAC, precharge and replica) are simulated from the "
             "capacitance extractions of their layouts, which `signoff sim` makes from build/gds/comparator.gds and "
             "build/gds/line.gds, and the other blocks from their schematics. The precharge_settle bench runs two "
             "extracted lines. The cell_write and cell_leakage benches hold one bitcell from its schematic, because "
             "they time one cell against its drivers. The wake and pd_pulse benches run the whole column with the "
             "synthesised logic.", "",
             "You repeat every run with `make crossings`, which runs three benches at a time on one core each and "
             "writes this file with tools/crossings_table.py from the logs in build/crossings/. Each log begins with "
             "its exact command and ends with its exit status.", "",
             "## Blocks and benches", "",
             "| Block | Bench | What it shows |", "|---|---|---|",
             "| Precharge switch | precharge_settle | Two drawn lines settle from 15 LSB above and below VREF to "
             "0.05 LSB |",
             "| Bitcell with word-line and write drivers | cell_write | A 1 and then a 0 written within the word-line "
             "pulse |",
             "| Bitcell | cell_leakage | Hold current of a cell storing each value, periphery collapsed |",
             "| Power control | power_control | Wake from collapsed rails, plate step, load peak and PD pulses of 0.1, "
             "0.3, 1 and 3 ns |",
             "| Comparator | comparator_offset, comparator_delay | Offset over 30 fixed-seed samples, and delay at "
             "10 mV |",
             "| Whole column | wake | PD release to VALID with a right code, in the worst release phase |",
             "| Whole column | pd_pulse | A 0.1 ns PD pulse after valid codes, and the restart to VALID with a right "
             "code, with power-good back just after the synchroniser's sampling edge |", "",
             "The limits of the block benches are the budgets of the architecture, and the comparator, power-down "
             "current and wake-up figures are held to the specification's rows. The Basis column names each.", "",
             "## Crossings", "",
             "| Crossing | Name | Process | Supply | Temperature | Resistors and capacitors | Command, for BENCH |",
             "|---|---|---|---|---|---|---|"]
    for crossing, title, process, vdd, temp, passives in CROSSINGS:
        command = next((text for (name, _), text in commands.items() if name == crossing), "not run")
        bench = next((bench for (name, bench) in commands if name == crossing), None)
        if bench:
            command = command.replace(f" {bench} ", " BENCH ", 1).replace(f"/{bench}", "/BENCH")
            command = command.replace(" --samples 30", "")
        lines.append(f"| {title} | {crossing} | {process} | {vdd:g} V | {temp:g} C | {passives} | `{command}` |")
    lines += ["", "The comparator_offset bench also takes `--samples 30`, and its sigma and mean are taken over the 30 "
              "fixed-seed samples (sigma with n - 1).", ""]

    # Results, one table a bench
    lines += ["## Results", ""]
    for bench, limits in LIMITS.items():
        lines += [f"### {bench}", "", "| Figure | " + " | ".join(names) + " | Limit | Basis |",
                  "|---|" + "---|" * len(names) + "---|---|"]
        for figure, kind, bound, basis in limits:
            row = [value_text(next(result for result in results if result["crossing"] == name
                                   and result["bench"] == bench and result["figure"] == figure)) for name in names]
            lines.append(f"| {figure} | " + " | ".join(row) + f" | {limit_text(kind, bound)} | {basis or 'recorded'} |")
        lines.append("")

    # Failures
    failed = [result for result in results if result["verdict"] in ("fail", "missing")]
    lines += ["## Failures", ""]
    if not failed and not problems:
        lines.append("Every figure with a limit met it at every crossing, so no block was mended and no own row "
                     "is proposed.")
    for result in failed:
        if result["verdict"] == "missing":
            lines.append(f"- {result['bench']} printed no {result['figure']} at {result['crossing']}, so it fails.")
        else:
            lines.append(f"- {result['bench']} gave {result['figure']} = {result['value']:.4g} at {result['crossing']}, "
                         f"against {limit_text(result['kind'], result['bound'])} ({result['basis']}).")
    for problem in problems:
        lines.append(f"- {problem}.")
    lines.append("")
    path.write_text("\n".join(lines))
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/crossings", help="folder holding CROSSING/BENCH.log")
    parser.add_argument("--out", default="doc/crossings.md", help="the Markdown file to write")
    arguments = parser.parse_args(argv)
    results, commands, problems = collect(Path(arguments.folder))
    failed = write_table(results, commands, problems, Path(arguments.out))
    print(f"crossings_table: wrote {arguments.out}, {len(failed)} figures failed, {len(problems)} runs with problems")
    for problem in problems:
        print(f"crossings_table: {problem}")
    return 1 if failed or problems else 0


if __name__ == "__main__":
    sys.exit(main())
