"""Comparator clock-path variants"""

import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8\S*)\s+(.*)$")
SCALES = {"narrow": 0.75, "wide": 1.25}
MINIMUM_WIDTH = 0.42
CLOCK_GATES = ("EN", "CLK", "enb", "eval0", "evalb", "eval")


def parse_devices(lines):
    """{line index: (drain, gate, source, model, {parameter: value})} for every MOS of a flat extraction."""
    devices = {}
    for index, line in enumerate(lines):
        match = DEVICE.match(line)
        if not match:
            continue
        _, drain, gate, source, _, model, rest = match.groups()
        parameters = {}
        for item in rest.split():
            key, _, value = item.partition("=")
            if not value:
                raise ValueError(f"line {index + 1}: '{item}' is not a parameter")
            parameters[key.lower()] = float(value)
        if "w" not in parameters:
            raise ValueError(f"line {index + 1}: device without a width")
        devices[index] = (drain, gate, source, model, parameters)
    return devices


def clock_devices(devices, gates):
    """Fingers grouped into devices: {name: [line index]}, named by model, gate and channel nets."""
    groups = {}
    for index, (drain, gate, source, model, _) in devices.items():
        if gate not in gates or drain == source:
            continue
        kind = "p" if "pfet" in model else "n"
        ends = sorted((drain, source))
        name = f"{kind}_{gate}_{ends[0]}_{ends[1]}"
        groups.setdefault(name, []).append(index)
    for gate in gates:
        if not any(devices[i][1] == gate for members in groups.values() for i in members):
            raise ValueError(f"no clock-path device has its gate on {gate}")
    return dict(sorted(groups.items()))


def scaled_line(line, device, scale):
    """The device line with its width and diffusion scaled, and its perimeters moved by the width's change.

    A finger that would fall below the kit's minimum width keeps its width and takes a channel longer
    by the inverse factor instead, which weakens it by the same ratio.
    """
    drain, gate, source, model, parameters = device
    width = parameters["w"]
    new = dict(parameters)
    if width * scale < MINIMUM_WIDTH - 1e-9:
        new["l"] = parameters["l"] / scale
        body = " ".join(f"{key}={value:.6g}" for key, value in new.items())
        return f"{line.split()[0]} {drain} {gate} {source} {line.split()[4]} {model} {body}"
    new["w"] = width * scale
    for key in ("ad", "as"):
        if key in new:
            new[key] = parameters[key] * scale
    for key in ("pd", "ps"):
        if key in new:
            new[key] = max(parameters[key] + 2 * width * (scale - 1), 0.0)
    name = line.split()[0]
    body = " ".join(f"{key}={value:.6g}" for key, value in new.items())
    return f"{name} {drain} {gate} {source} {line.split()[4]} {model} {body}"


def write_variants(extracted, out, gates=CLOCK_GATES):
    lines = Path(extracted).read_text().splitlines()
    devices = parse_devices(lines)
    if not devices:
        raise ValueError(f"{extracted} holds no MOS device")
    groups = clock_devices(devices, gates)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    names = ["reference"]
    (out / "reference.spice").write_text("\n".join(lines) + "\n")
    for group, members in groups.items():
        for label, scale in SCALES.items():
            variant = list(lines)
            for index in members:
                variant[index] = scaled_line(lines[index], devices[index], scale)
            name = f"{group}_{label}"
            (out / f"{name}.spice").write_text("\n".join(variant) + "\n")
            names.append(name)
            print(f"clock_variants: {name}, {len(members)} fingers at {scale:g} times their width")
    (out / "variants.txt").write_text("\n".join(names) + "\n")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="flat extraction of the comparator")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        names = write_variants(arguments.extracted, arguments.out)
    except (OSError, ValueError) as error:
        print(f"clock_variants: {error}", file=sys.stderr)
        return 1
    print(f"clock_variants: wrote {len(names)} netlists to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
