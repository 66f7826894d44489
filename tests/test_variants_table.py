"""Clock-path variant codes table."""

import shutil
from pathlib import Path

import pytest

from tools import variants_table

CASES = Path(__file__).parent / "cases" / "variants"


def lay_out(folder, logs):
    """A variants folder whose runs are the given case logs, in order."""
    (folder / "runs").mkdir(parents=True)
    names = []
    for index, case in enumerate(logs):
        name = f"variant_{index}"
        shutil.copy(CASES / case, folder / "runs" / f"{name}.log")
        names.append(name)
    (folder / "variants.txt").write_text("\n".join(names) + "\n")
    return ["--folder", str(folder)]


def test_summary_is_read():
    print("variants_table: 0 codes and 21.176 mV")
    figures = variants_table.read_summary(CASES / "good.log", "sf_cold")
    assert figures == {"code_errors": 0, "valid_errors": 0, "decision_margin_mv": 21.176, "cpu_minutes": 12.64}


def test_right_codes_pass(tmp_path, capsys):
    print("variants_table: two variants with every code")
    assert variants_table.main(lay_out(tmp_path, ["good.log", "good.log"])) == 0
    assert "| variant_1 | 0 | 0 | 21.18 | 12.6 |" in capsys.readouterr().out


def test_wrong_codes_fail_in_either_place(tmp_path):
    print("variants_table: eleven wrong codes first and last")
    assert variants_table.main(lay_out(tmp_path / "first", ["wrong.log", "good.log"])) == 1
    assert variants_table.main(lay_out(tmp_path / "last", ["good.log", "wrong.log"])) == 1


def test_garbled_figure_fails(tmp_path):
    print("variants_table: code_errors is not a number")
    with pytest.raises(ValueError):
        variants_table.read_summary(CASES / "garbled.log", "sf_cold")
    assert variants_table.main(lay_out(tmp_path, ["garbled.log"])) == 1


def test_other_corner_or_missing_run_fails(tmp_path):
    print("variants_table: a run at tt, and a run with no log")
    assert variants_table.main(lay_out(tmp_path / "corner", ["other_corner.log"])) == 1
    arguments = lay_out(tmp_path / "missing", ["good.log"])
    (tmp_path / "missing" / "runs" / "variant_0.log").unlink()
    assert variants_table.main(arguments) == 1
