import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def configuration(name):
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


def drawn_cells():
    return {cell["name"]: cell for cell in configuration("sinquad").get("cell", []) if cell.get("layout")}


def dry_run(target):
    result = subprocess.run(["make", "-n", "-s", target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


# SIGN-OFF CONFIGURATION

def test_the_ring_and_the_quadrature_divider_are_simulated_as_drawn():
    drawn = drawn_cells()
    assert {"sq_qdiv", "sq_vco"} <= set(drawn)
    for cell in drawn.values():
        assert cell["netlist"] == ""


@pytest.mark.parametrize("name", ["sq_qdiv", "sq_vco"])
def test_drawn_cell_is_matched_as_in_its_own_configuration(name):
    # both configurations extract the same cell into build/extracted
    own = configuration(name)["library"]
    cell = drawn_cells()[name]
    for key in ("layout", "schematic", "parasitics"):
        assert cell[key] == own[key]


def test_every_bench_that_holds_the_ring_is_a_transistor_bench():
    benches = [bench for bench in configuration("sinquad")["bench"] if "sq_vco" in bench.get("cell", [])]
    assert {bench["name"] for bench in benches} == {"osc", "spur", "model", "loop", "supply", "power"}


# LONG RUNS OUTSIDE CI

def test_long_runs_include_the_extracted_ring():
    recipe = dry_run("build/sweeps/cells.spice")
    assert "signoff extract signoff/sinquad.toml sq_qdiv sq_vco" in recipe
    loops = dict(re.findall(r"for cell in ([\w ]+); do echo .*?/build/([\w/]*)\$cell\.spice", recipe))
    extracted = [cells.split() for cells, folder in loops.items() if folder == "extracted/"]
    schematic = [cells.split() for cells, folder in loops.items() if folder == ""]
    assert extracted == [["sq_qdiv", "sq_vco"]]
    assert len(schematic) == 1 and "sq_bias" in schematic[0]
    assert not {"sq_qdiv", "sq_vco"} & set(schematic[0])


def test_crossings_take_the_drawn_cells_from_the_configuration():
    recipe = dry_run("build/crossing/cells_osc.spice")
    assert "signoff extract signoff/sinquad.toml $(python3 -c" in recipe
    assert 'f"build/extracted/{cell}.spice" if cell in drawn' in recipe


def test_benches_simulate_the_ring_with_its_fingers_merged():
    own = configuration("sq_vco")
    assert own["library"]["extracted"] == "$extracted"
    assert drawn_cells()["sq_vco"]["extracted"] == own["vars"]["extracted"] == "build/merged/sq_vco.spice"
    recipe = dry_run("build/merged/sq_vco.spice")
    assert "signoff extract signoff/sq_vco.toml sq_vco -D extracted=" in recipe
    assert "merge_fingers.py build/extracted/sq_vco.spice build/merged/sq_vco.spice" in recipe
