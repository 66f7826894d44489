"""Datasheet results table"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
BEGIN = "<!-- results table: written by tools/datasheet_table.py -->"
END = "<!-- end of results table -->"

# Source of each row's figure
SOURCES = {
    "codes_typical": "comparator, line and kit cells extracted",
    "codes_every_corner": "comparator, line and kit cells extracted",
    "codes_100mhz": "comparator, line and kit cells extracted",
    "offset_sigma": "extracted",
    "offset_sigma_stretch": "extracted",
    "comparator_delay": "extracted",
    "energy": "comparator, line and kit cells extracted",
    "powerdown_current": "comparator, line and kit cells extracted",
    "wake_up": "comparator, line and kit cells extracted",
    "model_lsb": "model against the extracted line and comparator",
    "logic_bench": "model with the RTL",
    "logic_reset": "model with the RTL",
    "flow_setup_slack": "routed and simulated netlists",
    "flow_hold_slack": "routed and simulated netlists",
    "flow_violations": "routed netlist",
    "logic_rtl_bench": "RTL",
    "model_codes": "model with measured parameters",
    "pd_pulse_restart": "comparator, line and kit cells extracted",
    "pd_pulse_weights": "comparator, line and kit cells extracted",
    "pd_pulse_valid_codes": "comparator, line and kit cells extracted",
    "line_ct_units": "line and comparator extracted",
    "line_replica_match": "line extracted",
}


def read_rows(limit_files):
    """Every [[spec]] row of the limits files and configurations, in order."""
    rows = []
    for path in limit_files:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def read_values(path):
    """{(row, corner): [values]} from a signoff values.csv."""
    values = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0].rstrip(",")
            if corner not in CORNERS:
                raise SystemExit(f"datasheet_table: {path}: unknown corner in '{entry['where']}'")
            values.setdefault((entry["row"], corner), []).append((float(entry["value"]), entry["unit"]))
    return values


def limit_text(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    text = " and ".join(words)
    return text + " (stretch)" if row.get("stretch") else text


def table(rows, values, config_name):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source | Configuration |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        cells = []
        unit = row.get("unit", "")
        for corner in CORNERS:
            found = values.get((row["name"], corner), [])
            if not found:
                cells.append("")
                continue
            worst = max(value for value, _ in found) if "max" in row else min(value for value, _ in found)
            unit = found[0][1]
            missed = ("max" in row and worst > row["max"]) or ("min" in row and worst < row["min"])
            cells.append(f"{worst:.5g}, missed" if missed else f"{worst:.5g}")
        if not any(cells):
            continue
        lines.append(f"| {row['name']} | {limit_text(row)} | {unit} | " + " | ".join(cells)
                     + f" | {SOURCES.get(row['name'], 'not listed')} | {config_name} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="project root of the run, holding build/signoff")
    parser.add_argument("--datasheet", default="doc/datasheet.md", help="datasheet whose table is rewritten")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)

    # Read each configuration's rows and figures
    lines = []
    for name, limit_files in (("alkrest", ["signoff/alkrest.limits.toml", "signoff/alkrest.toml"]),
                              ("comparator", ["signoff/comparator.limits.toml"]),
                              ("line", ["signoff/line.limits.toml", "signoff/line.toml"])):
        values_path = run / f"build/signoff/{name}/spec/values.csv"
        if not values_path.is_file():
            raise SystemExit(f"datasheet_table: {values_path} does not exist")
        print(f"datasheet_table: reading {values_path}")
        lines += table(read_rows(run / path for path in limit_files), read_values(values_path), name)[
            (0 if not lines else 2):]

    # Replace the table between its markers
    datasheet = Path(arguments.datasheet)
    text = datasheet.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"datasheet_table: {datasheet} has no results table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    datasheet.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)
    print(f"datasheet_table: wrote {len(lines) - 2} rows into {datasheet}")


if __name__ == "__main__":
    sys.exit(main())
