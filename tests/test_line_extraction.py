"""Line extraction figures against small netlists."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from line_extraction import ExtractionError, figures, main, mim_capacitance, read_line  # noqa: E402

UNIT = mim_capacitance(2.5, 2.5)


def netlist(tmp_path, extra=(), cells=15):
    """A line of 15 cell units, 15.5 DAC units and a replica of 30.5 units, with the given parasitics."""
    lines = ["* line, written by the test", ".subckt line CL RL VSS"]
    for row in range(cells):
        lines.append(f"X{row} CL xcell{row}_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5")
    for bit, count in ((3, 8), (2, 4), (1, 2), (0, 1)):
        for unit in range(count):
            lines.append(f"Xd{bit}{unit} CL xdac_plate{bit} sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5")
    lines.append("Xdh CL xdac_plateh sky130_fd_pr__cap_mim_m3_1 w=2.5 l=1.175")
    for unit in range(30):
        lines.append(f"Xr{unit} RL xprecharge_rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5")
    lines.append("Xrh RL xprecharge_rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=1.175")
    lines += [f"Cw{k} {a} {b} {value}" for k, (a, b, value) in enumerate(extra)]
    lines.append(".ends line")
    path = tmp_path / "line.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_matched_lines_have_no_difference(tmp_path):
    print("line_extraction: equal units and equal wiring on both lines")
    result, _ = figures(*read_line(netlist(tmp_path, [("CL", "VSS", "20f"), ("RL", "VSS", "20f")])))
    assert result["cl_mim_units"] == pytest.approx(30.5)
    assert result["rl_mim_units"] == pytest.approx(30.5)
    assert result["cl_wire_ff"] == pytest.approx(20.0)
    assert result["rl_cl_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)


def test_extra_wire_on_the_replica_is_its_difference(tmp_path):
    print("line_extraction: RL with 10 fF more wire than CL")
    result, _ = figures(*read_line(netlist(tmp_path, [("CL", "VSS", "10f"), ("RL", "VSS", "20f")])))
    total = 30.5 * UNIT + 10e-15
    assert result["rl_cl_difference_pct"] == pytest.approx(100 * 10e-15 / total, rel=1e-6)


def test_switching_nets_are_grouped(tmp_path):
    print("line_extraction: word line, bit line and a DAC plate coupled into CL and RL")
    extra = [("WL_3", "CL", "0.1f"), ("BL", "CL", "0.05f"), ("BLB", "RL", "0.07f"), ("xdac_plate3", "RL", "0.3f"),
             ("xcell4_plate", "RL", "0.2f"), ("xcell4_plate", "CL", "0.8f")]
    result, _ = figures(*read_line(netlist(tmp_path, extra)))
    assert result["cl_word_lines_ff"] == pytest.approx(0.1)
    assert result["cl_bit_lines_ff"] == pytest.approx(0.05)
    assert result["cl_write_nets_ff"] == pytest.approx(0.15)
    assert result["rl_bit_lines_ff"] == pytest.approx(0.07)
    assert result["rl_dac_plates_ff"] == pytest.approx(0.3)
    assert result["rl_cell_plates_ff"] == pytest.approx(0.2)
    # A cell plate under CL is its own unit's plate, so its fringe adds to that unit, not to the coupling.
    assert result["cl_cell_plates_ff"] == 0
    assert result["cell_unit_max_ff"] == pytest.approx(UNIT * 1e15 + 0.8)


def test_a_missing_cell_unit_fails(tmp_path):
    print("line_extraction: 14 cell units")
    with pytest.raises(ExtractionError):
        figures(*read_line(netlist(tmp_path, cells=14)))


def test_a_netlist_without_the_line_fails(tmp_path):
    print("line_extraction: no subcircuit line")
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\nC1 A B 1f\n.ends other\n")
    with pytest.raises(ExtractionError):
        read_line(path)


def test_the_script_prints_its_figures(tmp_path, capsys):
    print("line_extraction: the script on a netlist")
    main([str(netlist(tmp_path, [("CL", "VSS", "20f"), ("RL", "VSS", "21f")]))])
    printed = capsys.readouterr().out
    assert "rl_cl_mismatch_pct = " in printed
    assert "cl_mim_units = 30.5000" in printed


def test_the_script_fails_without_a_netlist(tmp_path, monkeypatch):
    print("line_extraction: no netlist named and none in the environment")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        main([])
    with pytest.raises(SystemExit):
        main([str(tmp_path / "absent.spice")])
