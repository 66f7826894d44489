"""Comparator clock-path variants."""

from pathlib import Path

import pytest

from tools import clock_variants

CASES = Path(__file__).parent / "cases" / "clock_variants"
GATES = ("EN", "CLK", "enb", "eval0", "evalb", "eval")


def device_line(folder, name, device):
    for line in (folder / f"{name}.spice").read_text().splitlines():
        if line.startswith(device + " "):
            return dict(item.split("=") for item in line.split()[6:])
    raise AssertionError(f"{device} is missing from {name}")


def test_fingers_group_into_devices():
    print("clock_variants: two buffer fingers make one device, the dummy is left out")
    lines = (CASES / "comparator.spice").read_text().splitlines()
    groups = clock_variants.clock_devices(clock_variants.parse_devices(lines), GATES)
    assert len(groups["p_evalb_VDDC_eval"]) == 2
    assert "n_p_p_p" not in groups
    assert not any(name.startswith("n_INP") for name in groups)
    assert len(groups) == 7


def test_widths_scale_both_ways(tmp_path):
    print("clock_variants: 1 um fingers at 0.75 and 1.25 um")
    names = clock_variants.write_variants(CASES / "comparator.spice", tmp_path, GATES)
    assert len(names) == 1 + 2 * 7
    narrow = device_line(tmp_path, "p_evalb_VDDC_eval_narrow", "X2")
    wide = device_line(tmp_path, "p_evalb_VDDC_eval_wide", "X1")
    assert float(narrow["w"]) == pytest.approx(0.75)
    assert float(narrow["as"]) == pytest.approx(0.29 * 0.75)
    assert float(narrow["pd"]) == pytest.approx(1.33 - 0.5)
    assert float(wide["w"]) == pytest.approx(1.25)
    assert float(wide["ad"]) == pytest.approx(0.29 * 1.25)
    assert float(device_line(tmp_path, "p_evalb_VDDC_eval_wide", "X0")["w"]) == pytest.approx(2)


def test_minimum_width_takes_a_longer_channel(tmp_path):
    print("clock_variants: a 0.42 um reset switch made weaker")
    clock_variants.write_variants(CASES / "comparator.spice", tmp_path, GATES)
    narrow = device_line(tmp_path, "p_eval_VDDC_p_narrow", "X3")
    wide = device_line(tmp_path, "p_eval_VDDC_p_wide", "X3")
    assert float(narrow["w"]) == pytest.approx(0.42)
    assert float(narrow["l"]) == pytest.approx(0.2)
    assert float(wide["w"]) == pytest.approx(0.525)
    assert float(wide["l"]) == pytest.approx(0.15)


def test_missing_clock_net_fails(tmp_path):
    print("clock_variants: extraction without the clock chain")
    with pytest.raises(ValueError):
        clock_variants.write_variants(CASES / "no_clock.spice", tmp_path, GATES)


def test_garbled_device_fails(tmp_path):
    print("clock_variants: parameter without a value")
    with pytest.raises(ValueError):
        clock_variants.write_variants(CASES / "garbled.spice", tmp_path, GATES)
