"""Shared fixtures of the misgm tests"""

import hashlib
import importlib.util
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Import this clone's misgm ahead of any installed one, so that a copied tree tests its own code
sys.path.insert(0, str(ROOT))

from misgm import cli, kit, lut, sizing  # noqa: E402

SIZES = ROOT / "design" / "lna.sizes.toml"
TABLES = ROOT / "build" / "lut"
SPEC = ROOT / "signoff" / "lna.limits.toml"
TABLE_PLAN = ROOT / "design" / "lut.toml"
BENCHES = ROOT / "benches"
CELL_TEMPLATE = ROOT / "templates" / "lna.spice.j2"
BIAS_TEMPLATE = ROOT / "templates" / "lna_bias.spice.j2"
DUT_TEMPLATE = ROOT / "templates" / "dut.spice.j2"
SIZING_PLAN = ROOT / "design" / "lna.plan.toml"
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


@pytest.fixture(scope="module")
def plan():
    """The design's sizing plan, read afresh for each test module."""
    return sizing.read_plan(SIZING_PLAN)


@pytest.fixture(scope="module")
def rows():
    """The binding rows of the specification."""
    return sizing.specification_rows(SPEC)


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


# A tree signed off as it stands
SIGNED_NETLISTS = {"cells/lna.spice": "templates/lna.spice.j2", "cells/lna_bias.spice": "templates/lna_bias.spice.j2",
                   "benches/dut.spice": "templates/dut.spice.j2"}
SIGNED_LAYOUT = "build/gds/lna.gds"
SIGNED_FOLDER = "build/signoff/lna"
SIGNED_SIZES = "design/lna.sizes.toml"


def render_copy(root):
    """Render the copy's netlists from its own sizes file and templates, as make netlists does."""
    renders = [str(word) for name, template in SIGNED_NETLISTS.items()
               for word in ("--render", root / template, root / name)]
    assert cli.main(["netlist", str(root / SIGNED_SIZES), *renders]) == 0


def resize_copy(root, fingers=None, render=True):
    """Set the CG finger count of the copy's sizes file after its sign-off, four more unless given, and render its
    netlists again unless told not to; return the count it held."""
    sizes = root / SIGNED_SIZES
    text = sizes.read_text()
    start = text.index("nf = ", text.index("[cg]\n"))
    end = text.index("\n", start)
    held = int(text[start + len("nf = "):end])
    sizes.write_text(f"{text[:start]}nf = {held + 4 if fingers is None else fingers}{text[end:]}")
    if render:
        render_copy(root)
    return held


@pytest.fixture
def signed_root(tmp_path):
    """A copy of the tree with its netlists rendered, a GDS and a sign-off folder whose report holds their digests.

    The sign-off's extracted netlist is the input-path ladder case and its values hold one mirror_spread row.
    """
    root = tmp_path / "root"
    shutil.copytree(ROOT, root, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "tests"))
    render_copy(root)

    # Draw a stand-in GDS
    layout = root / SIGNED_LAYOUT
    layout.parent.mkdir(parents=True)
    layout.write_bytes(b"stand-in GDS of the signed-off pair\n")

    # Fill the sign-off folder
    folder = root / SIGNED_FOLDER
    (folder / "netlists").mkdir(parents=True)
    (folder / "spec").mkdir()
    ladder = (ROOT / "tests" / "cases" / "input_path" / "ladder.spice").read_text()
    for key, value in (("FEED", "0.5"), ("LEFT", "1.0"), ("RIGHT", "1.0"), ("RIN", "3.0")):
        ladder = ladder.replace("{" + key + "}", value)
    (folder / "netlists" / "lna.spice").write_text(ladder)
    shutil.copy(ROOT / "tests" / "cases" / "provenance" / "values.csv", folder / "spec" / "values.csv")
    report = json.loads((ROOT / "tests" / "cases" / "provenance" / "report.json").read_text())
    report["inputs"] = {name: hashlib.sha256((root / name).read_bytes()).hexdigest()
                        for name in (*SIGNED_NETLISTS, SIGNED_LAYOUT)}
    (folder / "report.json").write_text(json.dumps(report, indent=2))
    print(f"signed off a copy of the tree in {root}")
    return root
