"""Line extraction figures"""

import argparse
import os
import re
import sys
from pathlib import Path

# Kit MIM model, 2 fF/um2 over the drawn area grown by 0.15 um in each direction
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15
UNIT_SIDE = 2.5

# Switching nets, by the group that the line's review names
GROUPS = [("word lines", re.compile(r"^WL_\d+$")), ("bit lines", re.compile(r"^BLB?$")),
          ("activation lines", re.compile(r"^ACTB_\d+$")), ("cell plates", re.compile(r"^xcell\d+_plate$")),
          ("DAC plates", re.compile(r"^xdac_plate[0-3h]$")), ("cell storage nodes", re.compile(r"^xcell\d+_(q|qb|mid)$")),
          ("DAC and precharge inputs", re.compile(r"^(S[0-3]|SH|PRE|xprecharge_.*)$"))]
WRITE_GROUPS = ("word lines", "bit lines", "cell storage nodes")
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class ExtractionError(Exception):
    pass


def number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ExtractionError(f"'{text}' is not a value")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_line(path):
    """MIM devices and parasitic capacitors of the subcircuit line in a netlist."""
    lines, inside, found = [], False, False
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if words[:2] == [".subckt", "line"]:
            inside, found = True, True
            continue
        if inside and words[:1] == [".ends"]:
            inside = False
        if inside:
            lines.append(raw)
    if not found:
        raise ExtractionError(f"{path} holds no subcircuit line")
    mims, capacitors = [], []
    for text in lines:
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" and "sky130_fd_pr__cap_mim_m3_1" in words:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                mims.append((words[1], words[2], number(values["w"]), number(values["l"])))
            except KeyError:
                raise ExtractionError(f"the MIM '{text.strip()}' has no w or l") from None
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise ExtractionError(f"the capacitor '{text.strip()}' is not understood")
            capacitors.append((words[1], words[2], number(words[3])))
    if not mims:
        raise ExtractionError(f"{path} holds no MIM in the line")
    return mims, capacitors


def mim_capacitance(width, length):
    return MIM_DENSITY * (width + MIM_GROWTH) * (length + MIM_GROWTH)


def coupling(capacitors, net):
    """{other net: capacitance} of every parasitic capacitor on the net."""
    found = {}
    for first, second, value in capacitors:
        if net in (first, second) and first != second:
            other = second if first == net else first
            found[other] = found.get(other, 0.0) + value
    return found


def group_of(net):
    return next((name for name, pattern in GROUPS if pattern.match(net)), None)


def group_key(line, group):
    return f"{line.lower()}_{group.replace(' ', '_').lower()}_ff"


def figures(mims, capacitors):
    unit = mim_capacitance(UNIT_SIDE, UNIT_SIDE)
    result = {"unit_model_ff": unit * 1e15}
    lines = {}
    for name in ("CL", "RL"):
        own = [mim for mim in mims if mim[0] == name]
        if not own:
            raise ExtractionError(f"no MIM has its top plate on {name}")
        plates = {mim[1] for mim in own}
        wire = coupling(capacitors, name)
        mim_total = sum(mim_capacitance(w, l) for _, _, w, l in own)
        lines[name] = {"mims": own, "plates": plates, "wire": wire, "total": mim_total + sum(wire.values())}
        result[f"{name.lower()}_mims"] = len(own)
        result[f"{name.lower()}_mim_units"] = mim_total / unit
        result[f"{name.lower()}_wire_ff"] = sum(wire.values()) * 1e15
        result[f"{name.lower()}_total_ff"] = lines[name]["total"] * 1e15
    result["rl_cl_difference_pct"] = 100 * (lines["RL"]["total"] - lines["CL"]["total"]) / lines["CL"]["total"]
    result["rl_cl_mismatch_pct"] = abs(result["rl_cl_difference_pct"])

    # Couple the switching nets into each line
    for name in ("CL", "RL"):
        for group, _ in GROUPS:
            total = sum(value for other, value in lines[name]["wire"].items()
                        if group_of(other) == group and other not in lines[name]["plates"])
            result[group_key(name, group)] = total * 1e15
        result[f"{name.lower()}_write_nets_ff"] = sum(result[group_key(name, group)] for group in WRITE_GROUPS)

    # Add each cell unit's own fringe to its kit capacitance
    values = [mim_capacitance(width, length) + lines["CL"]["wire"].get(bottom, 0.0)
              for _, bottom, width, length in lines["CL"]["mims"] if group_of(bottom) == "cell plates"]
    if len(values) != 15:
        raise ExtractionError(f"{len(values)} cell units found on CL, not 15")
    result["cell_unit_min_ff"] = min(values) * 1e15
    result["cell_unit_max_ff"] = max(values) * 1e15
    result["cell_unit_area_model_ff"] = 2 * UNIT_SIDE * UNIT_SIDE
    result["cell_unit_spread_pct"] = 100 * (max(values) - min(values)) / min(values)
    return result, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", help="extracted netlist holding the subcircuit line "
                        "(default: the netlist that signoff names in SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    path = arguments.netlist or os.environ.get("SIGNOFF_NETLIST", "")
    if not path:
        raise SystemExit("line_extraction: name a netlist or set SIGNOFF_NETLIST")
    if not Path(path).is_file():
        raise SystemExit(f"line_extraction: {path} does not exist")
    print(f"line_extraction: reading {path}", file=sys.stderr)
    try:
        result, lines = figures(*read_line(path))
    except ExtractionError as error:
        raise SystemExit(f"line_extraction: {error}")

    # List the largest couplings into CL
    for name in ("CL", "RL"):
        ranked = sorted(lines[name]["wire"].items(), key=lambda item: -item[1])
        shown = ", ".join(f"{other} {value * 1e15:.3f}" for other, value in ranked[:8])
        print(f"line_extraction: {name} parasitics in fF: {shown}", file=sys.stderr)
    for key, value in result.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
