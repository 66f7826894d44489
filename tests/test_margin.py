"""Half-LSB margin from measured terms."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from alkrest import margin
from alkrest.waves import MeasurementError

CASES = Path(__file__).parent / "cases" / "margin"
CORNER = "ss_cold"
MEMORY = {"trip_after_high_mv": 1.5, "trip_after_low_mv": 0.5, "injection_mv": -0.5, "memory_mv": 1.0}


def offsets(sigma, mean, count=30):
    """Samples with exactly the given mean and sample sigma."""
    base = np.linspace(-1, 1, count)
    base = (base - base.mean()) / base.std(ddof=1)
    return mean + sigma * base


def lay_out(folder, memory="memory_run.log", plate="plate_run.log", samples=None):
    """A signoff sim folder for each bench, with the offset samples as run logs."""
    runs = {"model": ("model", "model_run.log", "command.log"), "memory": ("comparator_memory", memory, "run.log"),
            "plate": ("plate_settle", plate, "run.log")}
    for name, (bench, case, log) in runs.items():
        run = folder / name / "spec" / bench / CORNER
        run.mkdir(parents=True)
        shutil.copy(CASES / case, run / log)
    values = offsets(2.5, -1.0) if samples is None else samples
    for index, value in enumerate(values):
        run = folder / "offset" / "spec" / "comparator_offset" / f"{CORNER}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"offset_mv = {value}\n")
    return [f"--{name}={folder / name}" for name in ("model", "offset", "memory", "plate")] + [f"--corners={CORNER}"]


def test_known_terms_add_up():
    print("margin: 44 mV LSB, 2.5 mV sigma, -1 mV mean")
    terms = margin.corner_margin(44.0, offsets(2.5, -1.0), MEMORY, 0.6)
    assert terms["half_lsb"] == pytest.approx(22.0)
    assert terms["five_sigma"] == pytest.approx(12.5)
    assert terms["mean"] == pytest.approx(1.0)
    assert terms["kickback"] == pytest.approx(2.0)
    assert terms["settling"] == pytest.approx(2.2)
    assert terms["spare"] == pytest.approx(22.0 - 12.5 - 1.0 - 2.0 - 0.5 - 2.2 - 1.0)


def test_mean_and_kickback_count_either_sign():
    print("margin: stiff mean of -1 mV and +3 mV against a 1 mV trip on the lines")
    low = margin.corner_margin(44.0, offsets(2.5, -1.0), MEMORY, 0.6)
    high = margin.corner_margin(44.0, offsets(2.5, 3.0), MEMORY, 0.6)
    assert (low["mean"], low["kickback"]) == pytest.approx((1.0, 2.0))
    assert (high["mean"], high["kickback"]) == pytest.approx((3.0, 2.0))


def test_doubled_sigma_eats_the_spare():
    print("margin: 5 mV sigma")
    terms = margin.corner_margin(44.0, offsets(5.0, 0.0), MEMORY, 0.6)
    assert terms["five_sigma"] == pytest.approx(25.0)
    assert terms["spare"] < 0


def test_settling_past_budget_fails():
    print("margin: plates settling in 7.5 ns")
    with pytest.raises(MeasurementError):
        margin.corner_margin(44.0, offsets(2.5, 0.0), MEMORY, 7.5)


def test_table_from_run_folders(tmp_path, capsys):
    print("margin: table from run folders")
    assert margin.main(lay_out(tmp_path)) == 0
    table = capsys.readouterr().out
    assert "| ss_cold | 22.00 | 12.50 | 1.00 | 2.00 | 0.50 | 2.20 | 1.00 | 2.80 |" in table


def test_short_spare_fails(tmp_path):
    print("margin: 2.8 mV sigma leaves less than 2 mV")
    assert margin.main(lay_out(tmp_path, samples=offsets(2.8, -1.0))) == 1


def test_garbled_memory_fails(tmp_path):
    print("margin: memory figure not a number")
    assert margin.main(lay_out(tmp_path, memory="memory_garbled_run.log")) == 1


def test_missing_samples_fail(tmp_path):
    print("margin: 29 offset samples")
    assert margin.main(lay_out(tmp_path, samples=offsets(2.5, 0.0, count=29))) == 1


def test_missing_run_fails(tmp_path):
    print("margin: no plate run")
    arguments = lay_out(tmp_path)
    shutil.rmtree(tmp_path / "plate")
    assert margin.main(arguments) == 1
