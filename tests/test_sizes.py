"""Sizes file: checks against the kit and the templates, and the Tcl view"""

import re
import subprocess
import sys
import tomllib

import pytest
from conftest import CELL_TEMPLATE, ROOT, SIZES, SPEC, TEMPLATES, edited_sizes

from misgm import sizes

CASES = SIZES.parent.parent / "tests" / "cases" / "sizes"
DEVICE_TEMPLATE = [CASES / "device.spice.j2"]


def test_design_file_reads():
    checked = sizes.read(SIZES, TEMPLATES)
    print(f"{SIZES.name}: {len(checked) - 1} sections")
    assert checked["cg"]["model"] == "nfet_01v8_lvt"


def test_templates_name_devices_and_values():
    needs = sizes.template_needs(TEMPLATES)
    print(f"sections the templates use: {sorted(needs)}")
    assert needs["cg"] == set() and needs["load"] == set()
    assert needs["bias"] == {"reference_ua", "unit_ua", "cg_ua", "cascode_ua", "boost_ua", "cascode_drop_mv",
                             "supply_v"}
    assert not {"fet", "res", "cap", "generated", "side", "other"} & set(needs)


def test_missing_file(tmp_path):
    with pytest.raises(sizes.SizesError, match="no sizes file"):
        sizes.read(tmp_path / "absent.toml", TEMPLATES)


def test_missing_template(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot read template"):
        sizes.read(SIZES, [tmp_path / "absent.spice.j2"])


# The committed CG fingers and input resistor length, which the edits below replace
CG_FINGERS = re.search(r"^\[cg\]\n(?:.*\n)*?nf = (\d+)$", SIZES.read_text(), re.M)[1]
INPUT_LENGTH = re.search(r'^\[input\]\nmodel = "res_high_po_2p85"\nl = ([\d.]+)$', SIZES.read_text(), re.M)[1]

# Edits of the design's own file that must be refused, with the words the error must hold
EDITS = {
    "multiplier in a device": ("[cg]\n", "[cg]\nm = 2\n", r"\[cg\] has unknown key m"),
    "misspelt section": ("[cascode]\n", "[cascod]\n", r"unknown section \[cascod\]"),
    "misspelt bias current": ("cg_ua", "cg_uA", r"\[bias\] has unknown key cg_uA"),
    "missing bias current": ("cascode_ua = 2.436\n", "", r"\[bias\] needs cascode_ua"),
    "zero bias current": ("reference_ua = 2.0", "reference_ua = 0", r"\[bias\] needs a positive reference_ua"),
    "multiplier in a bias device": ("[cg_feed]\n", "[cg_feed]\nm = 2\n", r"\[cg_feed\] has unknown key m"),
    "key outside a section": ('kit = "sky130"\n', 'kit = "sky130"\nscale = 1\n', "unknown key scale outside a section"),
    "no model": ('[load]\nmodel = "res_high_po_1p41"\n', "[load]\n", r"\[load\] needs a model name"),
    "short resistor": (f"[input]\nmodel = \"res_high_po_2p85\"\nl = {INPUT_LENGTH}", "[input]\nmodel = \"res_high_po_2p85\"\nl = 0.49",
                       "at least 0.5 um, not 0.49"),
    "unknown resistor width": ("res_high_po_1p41", "res_high_po_1p00", "not a device misgm draws"),
    "finger too narrow": ("[cg]\nmodel = \"nfet_01v8_lvt\"\nw = 3.0", "[cg]\nmodel = \"nfet_01v8_lvt\"\nw = 0.41",
                          r"\[cg\] w = 0.41 is outside 0.42 to 100"),
    "fractional fingers": (f"nf = {CG_FINGERS}", f"nf = {CG_FINGERS}.5", rf"\[cg\] nf must be a whole number, not {CG_FINGERS}.5"),
    "text length": ("[cg]\nmodel = \"nfet_01v8_lvt\"\nw = 3.0\nl = 0.15", "[cg]\nmodel = \"nfet_01v8_lvt\"\nw = 3.0\nl = \"0.15\"",
                    r"\[cg\] l must be a number, not the text '0.15'"),
    "boolean fingers": (f"nf = {CG_FINGERS}", "nf = true", r"\[cg\] nf must be a number, not the boolean true"),
    "units missing": ("units = 1\n", "", r"\[cc\] needs units"),
    "width on a resistor": ("[input]\nmodel = \"res_high_po_2p85\"\n", "[input]\nmodel = \"res_high_po_2p85\"\nw = 2.85\n",
                            r"\[input\] has unknown key w"),
    "boolean width": ("[cc]\nmodel = \"cap_mim_m3_1\"\nw = 22.0", "[cc]\nmodel = \"cap_mim_m3_1\"\nw = true",
                      r"\[cc\] w must be a number, not the boolean true"),
}


@pytest.mark.parametrize("edit", EDITS)
def test_edit_refused(tmp_path, edit):
    old, new, message = EDITS[edit]
    print(f"{edit}: expecting {message!r}")
    with pytest.raises(sizes.SizesError, match=message):
        sizes.read(edited_sizes(tmp_path, old, new), TEMPLATES)


def test_missing_section_named(tmp_path):
    text = re.sub(r"(?ms)^\[cc\]\n.*?\n\n", "", SIZES.read_text())
    path = tmp_path / "no_cc.toml"
    path.write_text(text)
    with pytest.raises(sizes.SizesError, match=r"no section \[cc\]"):
        sizes.read(path, TEMPLATES)


def test_section_another_template_needs(tmp_path):
    """The bias block's sections are unknown to the pair's template alone."""
    with pytest.raises(sizes.SizesError, match=r"unknown section \[bias\]"):
        sizes.read(SIZES, [CELL_TEMPLATE])


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read the sizes file"),
    ("nokit", "kit 'nokit' is not on this machine"),
    ("nfet_short", r"nfet_01v8_lvt has no model at L = 0.149"),
    ("pfet_lvt_short", r"pfet_01v8_lvt has no model at L = 0.349"),
    ("negative_width", "positive w"),
    ("zero_fingers", "positive nf"),
    ("zero_capacitor", "positive w"),
])
def test_case_refused(case, message):
    print(f"reading {case}.toml, expecting: {message}")
    with pytest.raises(sizes.SizesError, match=message):
        sizes.read(CASES / f"{case}.toml", DEVICE_TEMPLATE)


@pytest.mark.parametrize("case, length", [("nfet_limit", 0.15), ("pfet_lvt_limit", 0.35)])
def test_length_limit_passes(case, length):
    assert sizes.read(CASES / f"{case}.toml", DEVICE_TEMPLATE)["device"]["l"] == length


def test_tcl_view_holds_every_key():
    checked = sizes.read(SIZES, TEMPLATES)
    view = sizes.tcl_view(checked, "design/lna.sizes.toml")
    lines = view.splitlines()
    print("\n".join(lines[:4]))
    assert lines[0] == "# generated by misgm view from design/lna.sizes.toml; do not edit"
    assert "dict set sizes cg model {nfet_01v8_lvt}" in lines
    assert "dict set sizes cg w 3.0" in lines
    assert f"dict set sizes cg nf {CG_FINGERS}" in lines
    keys = sum(len(section) for section in checked.values() if isinstance(section, dict))
    assert len([line for line in lines if line.startswith("dict set sizes ")]) == keys + 1


# Every bound misgm holds, with a value just inside that passes and one just outside that is refused
SECTIONS = {"mos": 'model = "{model}"\nw = 2.0\nl = {l}\nnf = 4\n', "resistor": 'model = "{model}"\nl = 2.0\n',
            "capacitor": 'model = "{model}"\nw = 20.0\nl = 20.0\nunits = 1\n'}
BOUNDS = [
    ("nfet_01v8_lvt", "mos", "l", 0.15, 0.149), ("nfet_01v8_lvt", "mos", "l", 8.0, 8.01),
    ("nfet_01v8", "mos", "l", 0.15, 0.149), ("nfet_01v8", "mos", "l", 100.0, 100.01),
    ("pfet_01v8", "mos", "l", 0.15, 0.149), ("pfet_01v8", "mos", "l", 100.0, 100.01),
    ("pfet_01v8_lvt", "mos", "l", 0.35, 0.349), ("pfet_01v8_lvt", "mos", "l", 8.0, 8.01),
    ("nfet_01v8_lvt", "mos", "w", 0.42, 0.419), ("nfet_01v8_lvt", "mos", "w", 100.0, 100.01),
    ("pfet_01v8", "mos", "w", 0.42, 0.419), ("pfet_01v8", "mos", "w", 100.0, 100.01),
    ("nfet_01v8_lvt", "mos", "nf", 1, 0), ("nfet_01v8_lvt", "mos", "nf", 290, 291),
    ("res_high_po_0p35", "resistor", "l", 0.5, 0.49), ("res_high_po_5p73", "resistor", "l", 0.5, 0.49),
    ("cap_mim_m3_1", "capacitor", "w", 2.0, 1.99), ("cap_mim_m3_1", "capacitor", "w", 30.0, 30.01),
    ("cap_mim_m3_1", "capacitor", "l", 2.0, 1.99), ("cap_mim_m3_1", "capacitor", "l", 30.0, 30.01),
    ("cap_mim_m3_1", "capacitor", "units", 1, 0), ("cap_mim_m3_1", "capacitor", "units", 22, 23),
]


def one_device(tmp_path, model, kind, key, value):
    shortest = {"pfet_01v8_lvt": 0.35}.get(model, 0.15)
    lines = [line for line in SECTIONS[kind].format(model=model, l=shortest).splitlines() if not line.startswith(f"{key} =")]
    path = tmp_path / f"{model}_{key}_{value}.toml"
    path.write_text('kit = "sky130"\n\n[device]\n' + "\n".join(lines) + f"\n{key} = {value!r}\n")
    return path


@pytest.mark.parametrize("model, kind, key, inside, outside", BOUNDS)
def test_bound_on_both_sides(tmp_path, model, kind, key, inside, outside):
    print(f"{model} {key}: {inside} must pass, {outside} must be refused")
    assert sizes.read(one_device(tmp_path, model, kind, key, inside), DEVICE_TEMPLATE)["device"][key] == inside
    with pytest.raises(sizes.SizesError, match=rf"\[device\].*{re.escape(format(outside, 'g'))}"):
        sizes.read(one_device(tmp_path, model, kind, key, outside), DEVICE_TEMPLATE)


def test_mim_unit_of_a_hundredth_refused(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"w = 0.01 is outside 2 to 30 \(a unit side of the kit's Magic generator\)"):
        sizes.read(one_device(tmp_path, "cap_mim_m3_1", "capacitor", "w", 0.01), DEVICE_TEMPLATE)


@pytest.mark.parametrize("old, new", [("l = 0.15", 'l = "0.15"'), ("w = 22.0\nl = 22.0", "w = 0.01\nl = 0.01")])
def test_command_refuses_in_one_line(tmp_path, old, new):
    bad = edited_sizes(tmp_path, old, new)
    command = [sys.executable, "-m", "misgm", "view", str(bad), str(tmp_path / "sizes.tcl"), "--templates",
               *map(str, TEMPLATES)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and "Traceback" not in result.stderr
    assert not (tmp_path / "sizes.tcl").exists()


# Bounds of the bias block's figures, each with a value just inside that reads and one just outside that is refused
BIAS_BOUNDS = [("supply_v", 1.08, 1.079), ("supply_v", 1.32, 1.321), ("cascode_drop_mv", 1080.0, 1080.1),
               ("reference_ua", 0.1, 0.099), ("reference_ua", 800.0, 800.1), ("unit_ua", 0.1, 0.099),
               ("cg_ua", 800.0, 800.1), ("cg_ua", 0.1, 0.099), ("boost_ua", 800.0, 800.1), ("cascode_ua", 0.1, 0.099)]


@pytest.mark.parametrize("key, inside, outside", BIAS_BOUNDS)
def test_bias_bound(tmp_path, key, inside, outside):
    line = re.search(rf"^{key} = .*$", SIZES.read_text(), re.M)[0]
    assert sizes.read(edited_sizes(tmp_path, line, f"{key} = {inside}"), TEMPLATES)["bias"][key] == inside
    with pytest.raises(sizes.SizesError, match=rf"\[bias\] {key} = {outside:g} is outside"):
        sizes.read(edited_sizes(tmp_path, line, f"{key} = {outside}"), TEMPLATES)


def test_netlist_refuses_an_absurd_bias_current(tmp_path):
    """misgm netlist once rendered a sizes file whose CG replica was fed 1e12 uA, and named it in the netlist."""
    line = re.search(r"^cg_ua = .*$", SIZES.read_text(), re.M)[0]
    edited = edited_sizes(tmp_path, line, "cg_ua = 1e12")
    command = [sys.executable, "-m", "misgm", "netlist", str(edited)]
    for template in TEMPLATES:
        command += ["--render", str(template), str(tmp_path / template.stem)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 2
    assert "[bias] cg_ua = 1e+12 is outside 0.1 to 800" in result.stderr
    assert not any((tmp_path / template.stem).exists() for template in TEMPLATES)


def test_bias_bounds_follow_the_specification():
    rows = {row["name"]: row for row in tomllib.loads(SPEC.read_text())["spec"]}
    assert sizes.SUPPLY_CURRENT == rows["current"]["max"]
    assert sizes.SUPPLY_RANGE == tuple(rows["startup"]["at"]["vdd"])


def test_least_bias_is_five_times_the_mirror_off_current(library):
    """The reference mirror's off current at ff 85 C, VGS = 0 and VDS = 1.32 V, read from the tables."""
    mirror = sizes.read(SIZES, TEMPLATES)["reference_mirror"]
    table = library.table(mirror["model"], "ff", 85, finger=mirror["w"])
    off = table.current(mirror["l"], 0.0, 1.32) * mirror["w"] * mirror["nf"] * 1e6
    print(f"reference mirror off current at ff 85 C: {off * 1e3:.1f} nA")
    assert 0.01 < off and 5 * off <= sizes.LEAST_BIAS_UA


def test_study_gate_voltages_are_bounded(tmp_path):
    """The x = 3 study point's sizes file holds gate voltages in [bias], each within the highest supply."""
    case = tmp_path / "x3.toml"
    case.write_text('kit = "sky130"\n\n[bias]\ncg = 1.33\n')
    template = tmp_path / "x3.spice.j2"
    template.write_text("Vg1 vg1 0 {{ bias.cg }}\n")
    with pytest.raises(sizes.SizesError, match=r"\[bias\] cg = 1.33 is outside 0 to 1.32"):
        sizes.read(case, [template])
    case.write_text('kit = "sky130"\n\n[bias]\ncg = 1.32\n')
    assert sizes.read(case, [template])["bias"]["cg"] == 1.32
