"""Clock-path variant codes table"""

import argparse
import re
import sys
from pathlib import Path

SUMMARY = re.compile(r"^column (\S+): (.*)$")
FIGURES = ("code_errors", "valid_errors", "decision_margin_mv", "cpu_minutes")


def read_summary(path, corner):
    """Figures of the one summary line that `signoff sim` prints for the column at the corner."""
    found = None
    for line in Path(path).read_text(errors="replace").splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == corner:
            if found is not None:
                raise ValueError(f"{path}: two summaries at {corner}")
            found = {}
            for item in match.group(2).split(", "):
                name, _, value = item.partition("=")
                found[name] = value
    if found is None:
        raise ValueError(f"{path}: no column summary at {corner}")
    figures = {}
    for name in FIGURES:
        try:
            figures[name] = float(found[name])
        except (KeyError, ValueError):
            raise ValueError(f"{path}: no number for {name}") from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", required=True, help="folder with variants.txt and runs/NAME.log")
    parser.add_argument("--corner", default="sf_cold")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    failed = False
    print("| Variant | Wrong codes | VALID errors | Smallest overdrive (mV) | Analysis minutes |")
    print("|---|---|---|---|---|")
    try:
        names = (folder / "variants.txt").read_text().split()
    except OSError as error:
        print(f"variants_table: {error}", file=sys.stderr)
        return 1
    for name in names:
        try:
            figures = read_summary(folder / "runs" / f"{name}.log", arguments.corner)
        except (OSError, ValueError) as error:
            print(f"variants_table: {error}", file=sys.stderr)
            print(f"| {name} | not measured | | | |")
            failed = True
            continue
        print(f"| {name} | {figures['code_errors']:.0f} | {figures['valid_errors']:.0f} | "
              f"{figures['decision_margin_mv']:.2f} | {figures['cpu_minutes']:.1f} |")
        failed |= figures["code_errors"] > 0 or figures["valid_errors"] > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
