"""Extracted comparator capacitance per net"""

import argparse
import pathlib
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
PAIRS = [("x", "y", True), ("p", "q", True), ("INP", "INN", False)]


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    number, unit = match.groups()
    return float(number) * SUFFIX.get(unit[:1].lower(), 1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/comparator.spice")
    parser.add_argument("--limit", type=float, default=2.0, help="largest mismatch in percent for x/y and p/q")
    args = parser.parse_args()

    path = pathlib.Path(args.netlist)
    if not path.is_file():
        sys.exit(f"extracted_caps: FAIL, {path} is missing (run signoff extract first)")
    print(f"extracted_caps: reading {path}")

    # Sum every capacitor on each of its two nets
    total, count = {}, 0
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0][:1].upper() == "C":
            continue
        first, second, amount = fields[1], fields[2], value(fields[3])
        for net in {first, second}:
            total[net] = total.get(net, 0.0) + amount
        count += 1
    print(f"extracted_caps: {count} capacitors on {len(total)} nets")

    # Print each pair and its mismatch
    failed = False
    for left, right, limited in PAIRS:
        for net in (left, right):
            if net not in total:
                sys.exit(f"extracted_caps: FAIL, net {net} has no extracted capacitance in {path}")
        a, b = total[left] * 1e15, total[right] * 1e15
        mismatch = 200 * abs(a - b) / (a + b)
        print(f"{left}_ff = {a:.3f}")
        print(f"{right}_ff = {b:.3f}")
        print(f"{left}_{right}_mismatch_percent = {mismatch:.2f}")
        if limited and mismatch >= args.limit:
            print(f"extracted_caps: FAIL, {left} and {right} differ by {mismatch:.2f}%, limit {args.limit}%")
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
