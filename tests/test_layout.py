"""Layout builds that fail leave no GDS"""

import os
import re
import subprocess

import pytest
from conftest import ROOT, SIZES, edited_sizes


def make_layout(tmp_path, sizes_path):
    """make layout into a build folder of its own, with a stale GDS planted first and its own TMPDIR."""
    build, scratch = tmp_path / "build", tmp_path / "scratch"
    (build / "gds").mkdir(parents=True)
    scratch.mkdir()
    stale = build / "gds" / "lna.gds"
    stale.write_text("stale layout of an earlier build\n")
    print(f"make layout with {sizes_path.name} into {build}")
    result = subprocess.run(["make", "--no-print-directory", "layout", f"BUILD={build}", f"SIZES={sizes_path}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env=os.environ | {"TMPDIR": str(scratch)})
    return result, stale, scratch


def refused(tmp_path, old, new, message):
    """make layout on an edited sizes file, which must fail with the message and leave no GDS."""
    result, stale, scratch = make_layout(tmp_path, edited_sizes(tmp_path, old, new))
    print(result.stderr[-2000:])
    assert result.returncode != 0
    assert message in result.stderr
    assert not stale.exists()
    return scratch


def test_script_error_fails_and_leaves_no_gds(tmp_path):
    """A 0.5 um CG finger is legal for the kit and the netlist, but the placement script refuses it."""
    scratch = refused(tmp_path, '[cg]\nmodel = "nfet_01v8_lvt"\nw = 3.0', '[cg]\nmodel = "nfet_01v8_lvt"\nw = 0.5',
                      "fingers under 0.86 um")
    assert not any(scratch.iterdir()), "the layout's scratch folder was left behind"


def test_refused_sizes_fail_before_drawing(tmp_path):
    refused(tmp_path, "[cg]\n", "[cg]\nm = 2\n", "[cg] has unknown key m")
    assert not (tmp_path / "build" / "layout" / "sizes.tcl").exists()


@pytest.mark.parametrize("section, key, value", [("cg_replica", "nf", "1"), ("cg_replica", "nf", "8"),
                                                 ("cg_degeneration", "l", "100.0"),
                                                 ("cg_degeneration", "l", "260.0")])
def test_replicas_draw_over_their_range(tmp_path, section, key, value):
    """The axis stack must follow the sizing tool's replicas to either end of their range."""
    text, count = re.subn(rf"(\[{section}\]\n(?:\w+ = .*\n)*?{key} = ).*", rf"\g<1>{value}", SIZES.read_text())
    assert count == 1, f"{SIZES.name} has no {key} in [{section}]"
    sizes = tmp_path / "edited.lna.sizes.toml"
    sizes.write_text(text)
    result, stale, _ = make_layout(tmp_path, sizes)
    print(result.stderr[-2000:])
    assert result.returncode == 0
    assert stale.read_bytes()[:4] == bytes([0, 6, 0, 2]), "make layout left no fresh GDS"


@pytest.mark.parametrize("variable", ["LAYOUT_SIZES", "LAYOUT_CELL"])
def test_magic_exits_non_zero_on_a_missing_input(tmp_path, variable):
    """layout/build.tcl itself, without make's own check on the GDS."""
    magic = ["magic", "-dnull", "-noconsole", "-rcfile",
             f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/magic/sky130A.magicrc", "layout/build.tcl"]
    gds = tmp_path / "lna.gds"
    gds.write_text("stale\n")
    environment = {"LAYOUT_CELL": "lna", "LAYOUT_SIZES": str(tmp_path / "absent.tcl"), "LAYOUT_GDS": str(gds),
                   "TMPDIR": str(tmp_path)}
    if variable == "LAYOUT_CELL":
        environment |= {"LAYOUT_CELL": "nocell", "LAYOUT_SIZES": os.devnull}
    result = subprocess.run(magic, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300,
                            env=os.environ | environment)
    print(result.stderr[-1000:])
    assert result.returncode == 1
    assert not gds.exists()
