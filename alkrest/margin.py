"""Half-LSB margin from measured terms."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .model import printed_figures
from .model_records import offset_samples
from .waves import MeasurementError

SIGMAS = 5
SETTLING_LSB = 0.05
SETTLING_BUDGET_NS = 7.0
SPARE_MV = 2.0
TERMS = ("five_sigma", "mean", "kickback", "injection", "settling", "memory")


def run_log(folder, bench, corner, name="run.log"):
    path = Path(folder) / "spec" / bench / corner / name
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


def corner_margin(lsb_mv, offsets_mv, memory, settle_ns):
    """Terms of the half-LSB margin in mV, and what is left of half an LSB after them."""
    if lsb_mv <= 0:
        raise MeasurementError(f"the LSB of {lsb_mv} mV is not positive")
    if len(offsets_mv) < 2:
        raise MeasurementError("the offset needs at least two samples")
    if not 0 < settle_ns <= SETTLING_BUDGET_NS:
        raise MeasurementError(f"plate settling of {settle_ns} ns is outside its {SETTLING_BUDGET_NS} ns budget")
    terms = {
        "half_lsb": lsb_mv / 2,
        "five_sigma": SIGMAS * float(np.std(offsets_mv, ddof=1)),
        "mean": abs(float(np.mean(offsets_mv))),
        # The lines' kickback moves the trip point away from the one that stiff inputs give
        "kickback": abs((memory["trip_after_high_mv"] + memory["trip_after_low_mv"]) / 2 - float(np.mean(offsets_mv))),
        "injection": abs(memory["injection_mv"]),
        # Plates inside their band at the decision are off by at most the band itself
        "settling": SETTLING_LSB * lsb_mv,
        "memory": abs(memory["memory_mv"]),
    }
    terms["spare"] = terms["half_lsb"] - sum(terms[name] for name in TERMS)
    return terms


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="signoff sim folder of the model bench")
    parser.add_argument("--offset", required=True, help="signoff sim folder of the offset bench's samples")
    parser.add_argument("--memory", required=True, help="signoff sim folder of the comparator_memory bench")
    parser.add_argument("--plate", required=True, help="signoff sim folder of the plate_settle bench")
    parser.add_argument("--corners", default="ss_cold,sf_cold")
    arguments = parser.parse_args(argv)

    header = ["Corner", "Half LSB", "5 sigma", "Mean", "Kickback", "Injection", "Settling", "Memory", "Spare"]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    short = []
    try:
        for corner in arguments.corners.split(","):
            print(f"margin: reading {corner}", file=sys.stderr)
            lsb = printed_figures(run_log(arguments.model, "model", corner, "command.log"), ["transistor_lsb_mv"])
            memory = printed_figures(run_log(arguments.memory, "comparator_memory", corner),
                                     ["trip_after_high_mv", "trip_after_low_mv", "injection_mv", "memory_mv"])
            settle = printed_figures(run_log(arguments.plate, "plate_settle", corner), ["plate_settle_ns"])
            terms = corner_margin(lsb["transistor_lsb_mv"], offset_samples(arguments.offset, corner),
                                  memory, settle["plate_settle_ns"])
            cells = [f"{terms[name]:.2f}" for name in ("half_lsb",) + TERMS + ("spare",)]
            print(f"| {corner} | " + " | ".join(cells) + " |")
            if terms["spare"] < SPARE_MV:
                short.append(corner)
    except MeasurementError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    if short:
        print(f"margin: less than {SPARE_MV} mV to spare at {', '.join(short)}", file=sys.stderr)
        return 1
    print(f"margin: at least {SPARE_MV} mV to spare at every corner", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
