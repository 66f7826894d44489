"""Kit cells simulated from their layouts."""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "bench/kit_cells.toml"
CONFIGURATIONS = ["signoff/alkrest.toml", "signoff/line.toml", "bench/column_gear.toml", "bench/comparator_variants.toml"]
CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def listed_cells():
    with open(ROOT / KIT_CELLS, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle).get("cell", [])}


def used_cells():
    """Every kit cell named in the logic netlist, the circuits and the bench decks."""
    logic = ROOT / "build" / "logic" / "alkrest_ctrl.spice"
    assert logic.is_file(), f"{logic} is missing, run make logic first"
    paths = [logic, *sorted((ROOT / "circuit").glob("*.spice")), *sorted((ROOT / "bench").glob("*.sp")),
             *sorted((ROOT / "bench").glob("*.inc"))]
    found = set()
    for path in paths:
        text = "\n".join(line for line in path.read_text().splitlines() if not line.lstrip().startswith("*"))
        found |= set(CELL.findall(text))
    return found


def test_every_used_kit_cell_is_listed():
    listed = listed_cells()
    used = used_cells()
    print(f"kit_cells: {len(used)} kit cells used, {len(listed)} listed in {KIT_CELLS}")
    assert sorted(used - set(listed)) == [], "kit cells simulated from the kit's plain netlists"
    assert sorted(set(listed) - used) == [], "listed kit cells that no bench holds"


def test_listed_cells_take_the_extraction():
    for name, entry in listed_cells().items():
        print(f"kit_cells: {name} schematic {entry.get('schematic')!r} parasitics {entry.get('parasitics')!r}")
        assert entry.get("schematic") == "", name
        assert entry.get("parasitics") == "c", name


def test_configurations_include_the_list():
    for path in CONFIGURATIONS:
        with open(ROOT / path, "rb") as handle:
            include = tomllib.load(handle).get("include", [])
        includes = [include] if isinstance(include, str) else include
        print(f"kit_cells: {path} includes {includes}")
        assert KIT_CELLS in includes, path
