"""Shared fixtures of the misgm tests"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Import this clone's misgm ahead of any installed one, so that a copied tree tests its own code
sys.path.insert(0, str(ROOT))

from misgm import cli, kit, lut  # noqa: E402

SIZES = ROOT / "design" / "lna.sizes.toml"
TABLES = ROOT / "build" / "lut"
SPEC = ROOT / "signoff" / "lna.limits.toml"
TABLE_PLAN = ROOT / "design" / "lut.toml"
BENCHES = ROOT / "benches"
CELL_TEMPLATE = ROOT / "templates" / "lna.spice.j2"
BIAS_TEMPLATE = ROOT / "templates" / "lna_bias.spice.j2"
DUT_TEMPLATE = ROOT / "templates" / "dut.spice.j2"
TEMPLATES = [CELL_TEMPLATE, BIAS_TEMPLATE, DUT_TEMPLATE]

# Let the tests load the study scripts, which import their shared module by name
sys.path.insert(0, str(ROOT / "study"))


def load_study(name):
    """A study script as a module; it imports its shared module by name from study/."""
    specification = importlib.util.spec_from_file_location(name, ROOT / "study" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def rendered(tmp_path_factory):
    """cells/lna.spice, cells/lna_bias.spice and benches/dut.spice rendered from the sizes file into a folder."""
    folder = tmp_path_factory.mktemp("rendered")
    print(f"rendering {SIZES.name} into {folder}")
    assert cli.main(["netlist", str(SIZES), "--render", str(CELL_TEMPLATE), str(folder / "lna.spice"),
                     "--render", str(BIAS_TEMPLATE), str(folder / "lna_bias.spice"),
                     "--render", str(DUT_TEMPLATE), str(folder / "dut.spice")]) == 0
    return folder


@pytest.fixture(scope="session")
def library():
    """The gm/ID tables that make test builds, at the specification's corners."""
    print(f"loading the tables in {TABLES}")
    return lut.Library(TABLES, SPEC, table_plan=TABLE_PLAN)


@pytest.fixture(scope="session")
def typical():
    """The typical corner of the specification."""
    corners, _ = kit.corners(SPEC)
    matches = [corner for corner in corners if corner["name"] == "tt"]
    assert matches, "the specification has no tt corner"
    return matches[0]


def edited_copy(tmp_path, source, old, new):
    """A copy of a design file with one edit, which must apply."""
    text = Path(source).read_text()
    assert old in text, f"{Path(source).name} no longer holds {old!r}"
    path = tmp_path / f"edited.{Path(source).name}"
    path.write_text(text.replace(old, new, 1))
    return path


def edited_sizes(tmp_path, old, new):
    """A copy of the design's sizes file with one edit, which must apply."""
    return edited_copy(tmp_path, SIZES, old, new)
