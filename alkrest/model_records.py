"""Model records: codes at each corner, random weights, and the right-code yield."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import model_sim
from .model import read_parameters
from .schedule import ROWS
from .waves import MeasurementError

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
UNIT_AREA = (2.5 + 0.15) * (2.5 + 0.15)
HALF_AREA = (2.5 + 0.15) * (1.175 + 0.15)
MIM_MISMATCH = 0.0047
OFFSET_SAMPLES = 30
OFFSET_LINE = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def corner_parameters(bench, corner):
    """Parameters that the model bench wrote at one corner."""
    return read_parameters(Path(bench) / "spec" / "model" / corner / "model_parameters.csv")


def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"model records: wrote {path}", file=sys.stderr)


def random_conversions(generator, counts):
    """Random weights and activations that give each count asked for.

    The rows where both are one are drawn first, and every other row takes one of the three other pairs.
    """
    conversions = []
    for count in counts:
        both = generator.choice(ROWS, size=count, replace=False)
        weights = 0
        activations = 0
        for row in range(ROWS):
            if row in both:
                pair = (1, 1)
            else:
                pair = [(0, 0), (0, 1), (1, 0)][generator.integers(3)]
            weights |= pair[0] << row
            activations |= pair[1] << row
        conversions.append((weights, activations))
    return conversions


def unit_mismatch(generator, unit):
    """Plate capacitances with each drawn unit's own mismatch draw."""
    unit_sigma = MIM_MISMATCH / math.sqrt(UNIT_AREA)
    half_sigma = MIM_MISMATCH / math.sqrt(HALF_AREA)
    cells = unit * (1 + unit_sigma * generator.standard_normal(ROWS))
    dac = [unit * float(np.sum(1 + unit_sigma * generator.standard_normal(1 << bit))) for bit in range(4)]
    half = unit / 2 * (1 + half_sigma * generator.standard_normal())
    return list(cells), dac, half


def decision_margins(conversion):
    """Each decision's overdrive toward the right answer, CL - RL + offset signed by whether the count reaches the trial."""
    margins = []
    for decision in conversion["decisions"]:
        overdrive = decision["cl"] - decision["rl"] + decision["offset"]
        margins.append(overdrive if conversion["count"] >= decision["trial"] else -overdrive)
    return margins


def offset_samples(folder, corner):
    """Trip points in mV of the offset bench's samples at one corner."""
    runs = sorted(Path(folder).glob(f"spec/comparator_offset/{corner}_*sample_*/run.log"))
    values = []
    for run in runs:
        found = OFFSET_LINE.findall(run.read_text(errors="replace"))
        if len(found) != 1:
            raise MeasurementError(f"{run} prints offset_mv {len(found)} times, not once")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise MeasurementError(f"{run}: offset_mv = {found[0]} is not a number") from None
    if len(values) != OFFSET_SAMPLES:
        raise MeasurementError(f"{folder} holds {len(values)} offset samples at {corner}, not {OFFSET_SAMPLES}")
    return np.array(values)


def codes(arguments):
    rows = []
    for corner in arguments.corners:
        parameters = corner_parameters(arguments.bench, corner)
        print(f"model records: codes 0 to 15 at {corner}", file=sys.stderr)
        conversions = model_sim.run(parameters, model_sim.plan_lines(model_sim.count_steps()),
                                    Path(arguments.out) / "work" / corner, "codes")
        corner_rows = [[conversion["count"], conversion["code"], int(conversion["valid"]),
                        f"{conversion['decisions'][0]['cl']:.6f}"] for conversion in conversions]
        write_csv(Path(arguments.out) / f"transfer_{corner}.csv", ["count", "code", "valid", "line_bit3_v"], corner_rows)
        rows += [[corner, parameters["VDD"], *row] for row in corner_rows]
        errors = model_sim.code_errors(conversions)
        print(f"codes {corner}: {16 - errors} of 16 right")
    write_csv(Path(arguments.out) / "codes_by_corner.csv", ["corner", "vdd_v", "count", "code", "valid", "line_bit3_v"], rows)


def random_weights(arguments):
    rows = []
    for corner in arguments.corners:
        parameters = corner_parameters(arguments.bench, corner)
        generator = np.random.default_rng(arguments.seed)
        counts = [count for count in range(16) for _ in range(arguments.repeats)]
        generator.shuffle(counts)
        conversions_asked = random_conversions(generator, counts)
        print(f"model records: {len(counts)} random conversions at {corner}", file=sys.stderr)
        conversions = model_sim.run(parameters, model_sim.plan_lines(conversions_asked), Path(arguments.out) / "work" / corner,
                                    "random")
        for (weights, activations), conversion in zip(conversions_asked, conversions):
            if conversion["count"] != bin(weights & activations).count("1"):
                raise MeasurementError(f"the bench counted {conversion['count']} for {weights:04x} and {activations:04x}")
            right = conversion["code"] == conversion["count"] and conversion["valid"]
            rows.append([corner, f"{weights:04x}", f"{activations:04x}", conversion["count"], conversion["code"],
                         int(conversion["valid"]), int(right)])
        errors = model_sim.code_errors(conversions)
        print(f"random {corner}: {len(conversions) - errors} of {len(conversions)} right, counts "
              f"{min(counts)} to {max(counts)}, seed {arguments.seed}")
    write_csv(Path(arguments.out) / "random_codes.csv",
              ["corner", "weights_hex", "activations_hex", "count", "code", "valid", "right"], rows)


def right_code_yield(arguments):
    summary = []
    samples = []
    for corner in arguments.corners:
        parameters = corner_parameters(arguments.bench, corner)
        trips = offset_samples(arguments.offset, corner)
        mean, sigma = float(np.mean(trips)), float(np.std(trips, ddof=1))
        lsb = parameters["VDD"] * parameters["CU"] / parameters["CT"]
        print(f"model records: yield at {corner}, offset mean {mean:.3f} mV, sigma {sigma:.3f} mV", file=sys.stderr)

        # Draw every sample's offset, units and row sets
        generator = np.random.default_rng(arguments.seed)
        lines = []
        drawn = []
        for sample in range(arguments.samples):
            trip = generator.normal(mean, sigma) * 1e-3
            caps = unit_mismatch(generator, parameters["CU"])
            row_sets = [sum(1 << int(row) for row in generator.choice(ROWS, size=count, replace=False)) for count in range(16)]
            lines += model_sim.plan_lines([((1 << ROWS) - 1, rows) for rows in row_sets], offset=-trip, caps=caps)
            drawn.append(trip)
        conversions = model_sim.run(parameters, lines, Path(arguments.out) / "work" / corner, "yield")
        if len(conversions) != 16 * arguments.samples:
            raise MeasurementError(f"{len(conversions)} conversions for {arguments.samples} samples")

        # Collect codes and margins a sample
        right_codes = 0
        right_samples = 0
        worst = math.inf
        for sample in range(arguments.samples):
            chunk = conversions[16 * sample:16 * (sample + 1)]
            wrong = model_sim.code_errors(chunk)
            margin = min(min(decision_margins(conversion)) for conversion in chunk)
            right_codes += 16 - wrong
            right_samples += wrong == 0
            worst = min(worst, margin)
            samples.append([corner, sample, f"{drawn[sample] * 1e3:.4f}", wrong, f"{margin * 1e3:.4f}"])
        share = right_codes / (16 * arguments.samples)
        summary.append([corner, arguments.samples, f"{mean:.4f}", f"{sigma:.4f}", f"{share:.6f}", right_samples,
                        f"{worst * 1e3:.4f}", f"{worst / lsb:.4f}", f"{lsb * 1e3:.4f}"])
        print(f"yield {corner}: right codes {share * 100:.3f}% ({right_codes} of {16 * arguments.samples}), "
              f"samples all right {right_samples} of {arguments.samples}, worst margin {worst * 1e3:.3f} mV "
              f"({worst / lsb:.3f} LSB), seed {arguments.seed}")
    write_csv(Path(arguments.out) / "yield_samples.csv",
              ["corner", "sample", "trip_mv", "wrong_codes", "worst_margin_mv"], samples)
    write_csv(Path(arguments.out) / "yield_summary.csv",
              ["corner", "samples", "offset_mean_mv", "offset_sigma_mv", "right_code_share", "samples_all_right",
               "worst_margin_mv", "worst_margin_lsb", "lsb_mv"], summary)


def parameters_table(arguments):
    rows = []
    for corner in arguments.corners:
        path = Path(arguments.bench) / "spec" / "model" / corner / "model_parameters.csv"
        read_parameters(path)
        values = dict(line.split(",", 1) for line in path.read_text().splitlines()[1:])
        rows.append([corner, values["vdd_v"], values["cu_f"], values["ct_f"], values["offset_v"], values["delay_ns"],
                     values["transistor_lsb_v"], values["model_lsb_v"], values["lsb_error_pct"]])
        print(f"parameters {corner}: Cu {float(values['cu_f']) * 1e15:.3f} fF, Ct {float(values['ct_f']) * 1e15:.2f} fF, "
              f"error {float(values['lsb_error_pct']):.3f}%")
    write_csv(Path(arguments.out) / "parameters.csv",
              ["corner", "vdd_v", "cu_f", "ct_f", "offset_v", "delay_ns", "transistor_lsb_v", "model_lsb_v",
               "lsb_error_pct"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["parameters", "codes", "random", "yield"])
    parser.add_argument("--bench", required=True, help="the model bench's run folder (signoff sim --out)")
    parser.add_argument("--offset", help="the offset bench's run folder, for the yield")
    parser.add_argument("--out", default="build/model", help="folder for the CSV files")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--repeats", type=int, default=8, help="random conversions of each count")
    arguments = parser.parse_args(argv)
    arguments.corners = arguments.corners.split(",")
    if arguments.record == "yield" and not arguments.offset:
        parser.error("the yield needs --offset")
    try:
        {"parameters": parameters_table, "codes": codes, "random": random_weights, "yield": right_code_yield}[arguments.record](
            arguments)
    except MeasurementError as error:
        raise SystemExit(f"model records: {error}")


if __name__ == "__main__":
    main()
