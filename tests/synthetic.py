"""Synthetic column waveforms with known answers."""

import numpy as np

from alkrest.schedule import VECTOR_CYCLES, column_plan

PERIOD = 20e-9
STEP = 0.25e-9
SUPPLY = 1.8
ROWS = 15


def ramp_wave(time, changes, start=0.0, edge=0.1e-9):
    """A waveform that starts at start and moves to each (time, level) over one edge."""
    values = np.full_like(time, start)
    for when, level in changes:
        before = values[np.searchsorted(time, when) - 1] if when > time[0] else start
        share = np.clip((time - when) / edge, 0, 1)
        after = time >= when
        values[after] = before + (level - before) * share[after]
    return values


def sar_line(time, conversions, lsb, settle_tau):
    """CL minus RL of a SAR line that settles exponentially after each rising edge.

    Each conversion is (start edge, count, code). Its line returns to zero at its cycle 0 and stands at
    (count - trial + 1/2) LSB after each of its four steps.
    """
    line = np.zeros_like(time)
    level = 0.0
    for start, count, code in conversions:
        targets = [(start, 0.0)]
        for step in range(4):
            bit = 3 - step
            trial = (code >> (bit + 1) << (bit + 1)) | (1 << bit)
            targets.append((start + 1 + step, (count - trial + 0.5) * lsb))
        for edge, target in targets:
            after = time >= edge * PERIOD
            line[after] = target + (level - target) * np.exp(-(time[after] - edge * PERIOD) / settle_tau)
            level = target
    return line


def column_run(release=4, cycles=170, first_write=20, code_fault=None, valid_fault=None, skip_counts=(), margin=0.02,
               plan=None, lsb=None, settle_tau=0.4e-9):
    """A run of the column bench schedule with a column that behaves as specified, unless a fault is asked for.

    code_fault(count, code) and valid_fault(index, valid) may change what the column returns. A count in
    skip_counts is never presented: its sweep vector repeats the one before it. The line stands margin
    above the replica, or with lsb given it follows the SAR's steps and settles with settle_tau.
    """
    plan = plan or column_plan()
    time = np.arange(0, cycles * PERIOD, STEP)
    clock = ((time % PERIOD) < PERIOD / 2).astype(float) * SUPPLY
    delay = 0.3e-9

    # Inputs per edge: value driven after edge k
    we = np.zeros(cycles, bool)
    address = np.zeros(cycles, int)
    data = np.zeros(cycles, bool)
    act = np.zeros(cycles, int)
    offset = first_write - 1
    last = offset + plan.cycles
    we[offset:last] = plan.write_enable
    address[offset:last] = plan.address
    data[offset:last] = plan.data
    act[offset:last] = plan.activations
    address[last:], data[last:], act[last:] = plan.address[-1], plan.data[-1], plan.activations[-1]
    for count in skip_counts:
        index = plan.sweep_start + VECTOR_CYCLES * plan.sweep_counts.index(count)
        act[offset + index:offset + index + VECTOR_CYCLES] = act[offset + index - 1]

    # Column behaviour: conversions from the release edge, writes after the first VALID
    weights = [False] * ROWS
    code_after = np.zeros(cycles, int)
    valid_after = np.zeros(cycles, bool)
    pre_falls = []
    conversions = []
    number = 0
    ready = None
    for start in range(release, cycles - 5, 5):
        pre_falls.append(start * PERIOD + PERIOD / 2)
        capture = start + 1
        for edge in range(start, start + 5):
            if ready is not None and edge > ready and we[edge - 1] and address[edge - 1] < ROWS and edge < capture:
                weights[address[edge - 1]] = data[edge - 1]
        writes = [edge for edge in range(capture, capture + 4) if ready is not None and edge > ready and we[edge - 1]]
        vector = act[capture - 1]
        count = sum(weights[row] for row in range(ROWS) if vector >> row & 1)
        code = count if code_fault is None else code_fault(count, count)
        conversions.append((start, count, code))
        valid = number > 0 and not writes
        if valid_fault is not None:
            valid = valid_fault(number, valid)
        for edge in range(capture, capture + 4):
            if ready is not None and edge > ready and we[edge - 1] and address[edge - 1] < ROWS:
                weights[address[edge - 1]] = data[edge - 1]
        end = start + 5
        code_after[end:] = code
        valid_after[end:] = valid
        if valid and ready is None:
            ready = end
        number += 1

    def levels(per_edge, bit=None):
        changes = []
        for edge in range(cycles):
            value = per_edge[edge] if bit is None else (per_edge[edge] >> bit) & 1
            changes.append((edge * PERIOD + delay, float(value) * SUPPLY))
        return ramp_wave(time, changes)

    def outputs(per_edge, bit=None):
        changes = [(edge * PERIOD + 1e-9, float(per_edge[edge] if bit is None else (per_edge[edge] >> bit) & 1) * SUPPLY)
                   for edge in range(cycles)]
        return ramp_wave(time, changes)

    pre_changes = []
    for fall in pre_falls:
        pre_changes += [(fall, 0.0), (fall + 4.5 * PERIOD, SUPPLY)]
    pre = ramp_wave(time, pre_changes, start=SUPPLY)
    waves = {"v(clk)": clock, "v(xdut.pre)": pre, "v(we)": levels(we), "v(wdata)": levels(data), "v(valid)": outputs(valid_after)}
    for bit in range(4):
        waves[f"v(waddr_{bit})"] = levels(address, bit)
        waves[f"v(code_{bit})"] = outputs(code_after, bit)
    for row in range(ROWS):
        waves[f"v(act_{row})"] = levels(act, row)
    waves["vdd_charge"] = -1e-3 * time
    waves["vddc_charge"] = -0.6e-3 * time
    waves["vddl_charge"] = -0.2e-3 * time
    waves["vref_energy"] = 1e-5 * time
    waves["v(xdut.rl)"] = np.full_like(time, 1.0)
    if lsb is None:
        waves["v(xdut.cl)"] = np.full_like(time, 1.0 + margin)
    else:
        waves["v(xdut.cl)"] = 1.0 + sar_line(time, conversions, lsb, settle_tau)
    return time, waves


def write_waves(path, time, waves):
    names = ["time", *waves]
    rows = np.column_stack([time, *waves.values()])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
