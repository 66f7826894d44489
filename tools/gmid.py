#!/usr/bin/env python3
"""Alkrest gm/ID and delay tables."""

import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys
import threading

import numpy as np

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# Locked corners: name, model section, supply, temperature
CORNERS = [
    ("tt", "tt", 1.8, 27),
    ("ss_cold", "ss", 1.6, -40),
    ("ff_hot", "ff", 1.95, 125),
    ("sf_cold", "sf", 1.6, -40),
    ("fs_hot", "fs", 1.6, 125),
]

# Swept devices: name, polarity, lengths in um
# The native device is binned only from 0.5 um to 0.908 um long.
DEVICES = [
    ("nfet_01v8", "n", [0.15, 0.5, 1.0]),
    ("pfet_01v8", "p", [0.15, 0.5, 1.0]),
    ("pfet_01v8_hvt", "p", [0.15, 0.5, 1.0]),
    ("nfet_03v3_nvt", "n", [0.5, 0.7, 0.9]),
]

SWEEP_WIDTH_UM = 5.0
SWEEP_STEP_V = 0.01
DIFFUSION_UM = 0.29

# Inverter sizes for the fan-out-of-four chain
INVERTER_NFET_W = 1.0
INVERTER_PFET_W = 2.0
INVERTER_L = 0.15
FANOUT = 4

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

PRINT_LOCK = threading.Lock()


def report(message, stream=sys.stdout):
    """Print one progress line whole, from any worker."""
    with PRINT_LOCK:
        print(message, file=stream, flush=True)


def junction(width):
    """Return the ad, as, pd, ps string of a device with plain diffusion."""
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def device_name(device, index):
    return f"x{device}_{index}"


def operating_vector(device, index, quantity):
    return f"@m.{device_name(device, index)}.msky130_fd_pr__{device}[{quantity}]"


def sweep_deck(corner):
    """Return the deck of one corner: a VGS sweep of every device and the inverter chain."""
    name, section, vdd, temp = corner
    pdk_root = os.environ["PDK_ROOT"]
    lines = [f"* Alkrest gm/ID sweep {name}"]
    lines.append(f".lib {pdk_root}/{MODEL_LIBRARY} {section}")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    lines.append("")

    # Bias sources
    lines.append("vsupply vdd 0 {vdd}")
    lines.append("vgate gn 0 0")
    lines.append("bgate gp 0 v={vdd}-v(gn)")
    lines.append("vdrainn dn 0 {vdd/2}")
    lines.append("vdrainp dp 0 {vdd/2}")
    lines.append("")

    # Swept devices
    for device, polarity, lengths in DEVICES:
        for index, length in enumerate(lengths):
            if polarity == "n":
                pins = "dn gn 0 0"
            else:
                pins = "dp gp vdd vdd"
            lines.append(
                f"{device_name(device, index)} {pins} sky130_fd_pr__{device} "
                f"w={SWEEP_WIDTH_UM} l={length} {junction(SWEEP_WIDTH_UM)}"
            )
    lines.append("")

    # Fan-out-of-four inverter chain
    lines.append(".subckt fo4_inverter a y vdd")
    lines.append(
        f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={INVERTER_PFET_W} l={INVERTER_L} "
        f"{junction(INVERTER_PFET_W)}"
    )
    lines.append(
        f"xn y a 0 0 sky130_fd_pr__nfet_01v8 w={INVERTER_NFET_W} l={INVERTER_L} "
        f"{junction(INVERTER_NFET_W)}"
    )
    lines.append(".ends fo4_inverter")
    period = 4e-9
    lines.append(
        f"vstep in 0 pulse(0 {{vdd}} 0.5n 50p 50p {period / 2:.3g} {period:.3g})"
    )
    lines.append("xshape in s0 vdd fo4_inverter")
    for stage in range(3):
        source = f"s{stage}"
        target = f"s{stage + 1}"
        for load in range(FANOUT):
            output = target if load == 0 else f"s{stage + 1}_load{load}"
            lines.append(f"xstage{stage}_{load} {source} {output} vdd fo4_inverter")
    lines.append("")

    # Analyses
    saved = ["i(vdrainn)", "i(vdrainp)"]
    for device, _, lengths in DEVICES:
        for index in range(len(lengths)):
            for quantity in ("id", "gm", "cgg"):
                saved.append(operating_vector(device, index, quantity))
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("save " + " ".join(saved))
    lines.append(f"dc vgate 0 {vdd} {SWEEP_STEP_V}")
    lines.append("wrdata sweep.dat " + " ".join(saved[2:]))
    lines.append("save v(s1) v(s2)")
    lines.append(f"tran 1p {2 * period:.3g}")
    half = vdd / 2
    lines.append(f"meas tran tphl trig v(s1) val={half} rise=2 targ v(s2) val={half} fall=2")
    lines.append(f"meas tran tplh trig v(s1) val={half} fall=2 targ v(s2) val={half} rise=2")
    lines.append("echo delay_tphl $&tphl")
    lines.append("echo delay_tplh $&tplh")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_corner(corner, out_dir):
    """Run one corner's deck in its own folder and return its log."""
    name = corner[0]
    run_dir = out_dir / "runs" / name
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "sweep.sp").write_text(sweep_deck(corner))
    sweep_file = run_dir / "sweep.dat"
    if sweep_file.exists():
        sweep_file.unlink()
    report(f"corner {name}: running ngspice")
    result = subprocess.run(
        ["ngspice", "-b", "sweep.sp"],
        cwd=run_dir,
        capture_output=True,
        text=True,
        check=False,
    )
    log = result.stdout + result.stderr
    (run_dir / "sweep.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"corner {name}: ngspice exited with {result.returncode}")
    report(f"corner {name}: ngspice done")
    return log


def read_sweep(path):
    """Read the wrdata table and return its columns by vector name."""
    with open(path, encoding="ascii") as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.size == 0 or data.shape[1] != len(header):
        raise RuntimeError(f"{path}: empty or malformed sweep table")
    return {key: data[:, column] for column, key in enumerate(header)}


def read_delay(log, corner_name):
    """Return the inverter fall and rise delays in seconds from the log."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("delay_tphl", "delay_tplh"):
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                pass
    if len(values) != 2 or not all(0 < value < 1e-9 for value in values.values()):
        raise RuntimeError(f"corner {corner_name}: inverter delay not measured")
    return values["delay_tphl"], values["delay_tplh"]


def write_tables(corner, log, out_dir):
    """Write the gm/ID tables of every device and return the inverter delays."""
    name = corner[0]
    columns = read_sweep(out_dir / "runs" / name / "sweep.dat")
    vgs = next(iter(columns.values()))
    for device, _, lengths in DEVICES:
        header = ["vgs_v"]
        table = [vgs]
        for index, length in enumerate(lengths):
            drain_current = np.abs(columns[operating_vector(device, index, "id").lower()])
            gm = np.abs(columns[operating_vector(device, index, "gm").lower()])
            cgg = np.abs(columns[operating_vector(device, index, "cgg").lower()])
            if not np.all(np.isfinite(drain_current)) or drain_current.max() <= 0:
                raise RuntimeError(f"corner {name}: {device} l={length} has no drain current")
            floor = 1e-15
            gm_over_id = gm / np.maximum(drain_current, floor)
            id_over_w = drain_current / SWEEP_WIDTH_UM
            transit_frequency = gm / (2 * np.pi * np.maximum(cgg, floor))
            header += [f"gm_id_l{length}", f"id_w_a_um_l{length}", f"ft_hz_l{length}"]
            table += [gm_over_id, id_over_w, transit_frequency]
        path = out_dir / f"{device}_{name}.csv"
        np.savetxt(path, np.column_stack(table), delimiter=",", header=",".join(header),
                   comments="", fmt="%.6g")
        report(f"corner {name}: wrote {path}")
    return read_delay(log, name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", help="output folder")
    args = parser.parse_args()
    out_dir = pathlib.Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    if "PDK_ROOT" not in os.environ:
        report("error: PDK_ROOT is not set", sys.stderr)
        return 1

    # Run two corners at a time, one thread each
    failures = 0
    delays = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {pool.submit(run_corner, corner, out_dir): corner for corner in CORNERS}
        for job in concurrent.futures.as_completed(jobs):
            corner = jobs[job]
            try:
                log = job.result()
                delays[corner[0]] = write_tables(corner, log, out_dir)
            except (RuntimeError, OSError, KeyError, ValueError) as error:
                report(f"error: {error}", sys.stderr)
                failures += 1

    # Write the inverter delay table
    if delays:
        path = out_dir / "inverter_fo4.csv"
        with open(path, "w", encoding="ascii") as handle:
            handle.write("corner,tphl_ps,tplh_ps,tpd_ps\n")
            for name, *_ in CORNERS:
                if name in delays:
                    fall, rise = delays[name]
                    handle.write(f"{name},{fall * 1e12:.2f},{rise * 1e12:.2f},"
                                 f"{(fall + rise) * 0.5e12:.2f}\n")
                    report(f"corner {name}: fo4 delay {(fall + rise) * 0.5e12:.1f} ps")
        report(f"wrote {path}")

    if failures:
        report(f"gmid: {failures} corner(s) failed", sys.stderr)
        return 1
    report("gmid: all corners done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
