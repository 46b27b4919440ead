"""misgm size: plan, judges, picks, DC model and the comparison with extraction"""

import copy
import math
import shutil
from pathlib import Path

import pytest
from conftest import ROOT, SPEC, TABLES, edited_copy, load_study

from misgm import MisgmError, bias, cli, kit, pair, sizes, sizing

PLAN = ROOT / "design" / "lna.plan.toml"
GUARDS = {"s11_db": 0.3, "gain_db": 0.5, "flatness_db": 0.4}


@pytest.fixture(scope="module")
def plan():
    return sizing.read_plan(PLAN)


@pytest.fixture(scope="module")
def rows():
    return sizing.specification_rows(SPEC)


# Plan and specification

def plan_with(tmp_path, old, new):
    return edited_copy(tmp_path, PLAN, old, new)


@pytest.mark.parametrize("old, new, message", [
    ("cg_fingers = [", "cg_fingers = [2.5, ", "whole numbers"),
    ("cascode_fingers = [", "cascode_fingers = [0, ", "whole numbers"),
    ("load_lengths = [", "load_lengths = [\"long\", ", "positive numbers"),
    ("\n[search]\n", "\n[search]\nwidths = [1]\n", "exactly"),
    ("wiring_ohm = 2.0", "wiring_ohm = -2.0", "at least 0"),
    ("wiring_ohm = 2.0", "", "exactly"),
    ("headroom_corner = \"ss\"", "headroom_corner = 1", "corner name"),
    ("boost_share = 0.08", "boost_share = 0.0", "positive"),
    ("cascode_copies = 1", "cascode_copies = 1.5", "whole number"),
    ("cascode_drop_v = 0.08", "cascode_drop_v = 0.0", "positive"),
    ("cascode_resistor = \"res_high_po_0p35\"", "cascode_resistor = \"cap_mim_m3_1\"", "must be a resistor"),
    ("highest_supply = 1.32", "", "exactly"),
    ("ratio = 16", "ratio = 1", "ratio K"),
    ("ratio = 16", "ratio = 16\nspare = 1", "spare"),
    ("ratio = 40.0", "ratio = -40.0", "ratio must be a positive"),
    ("[cg_degeneration]\nmodel", "[cg_degeneration]\nl = 3.0\nmodel", "exactly"),
    ("[startup_pullup]\nmodel = \"pfet_01v8\"", "[startup_pullup]\nmodel = \"pfet_9v9\"", "startup_pullup"),
    ("[cc]", "[cc_spare]", "no cc"),
    ("kit = \"sky130\"", "kit = \"nokit\"", "nokit"),
    ("title = \"LNA pair sizes\"", "title = 3", "title"),
    ("\n[search]\n", "\n[search\n", "cannot read"),
    ("nf = 5\n", "nf = 0\n", r"\[boost\] needs a positive nf"),
    ("[input]\nmodel = \"res_high_po_2p85\"", "[input]\nmodel = \"res_high_po_9p99\"", "not a device"),
])
def test_plan_refusals(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_plan(plan_with(tmp_path, old, new))


def test_missing_plan_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sizing plan"):
        sizing.read_plan(tmp_path / "absent.plan.toml")


def test_specification_rows(rows, tmp_path):
    assert rows["s11"]["limit"] == -10 and rows["s11"]["sense"] == "max"
    assert rows["gain"]["sense"] == "min" and rows["current_mismatch"]["corners"] == ["ss_lowrc"]
    text = SPEC.read_text().replace('name = "flatness"', 'name = "flat"')
    (tmp_path / "spec.toml").write_text(text)
    with pytest.raises(sizing.SizingError, match="no row flatness"):
        sizing.specification_rows(tmp_path / "spec.toml")


# Judges and picks

FIGURES = {"s11": -11.0, "gain": 15.0, "flatness": 1.0}


@pytest.mark.parametrize("name, limit, sense", [("s11", -10.3, "max"), ("gain", 14.5, "min"), ("flatness", 1.6, "max")])
def test_judge_just_past_each_limit(rows, name, limit, sense):
    inside = limit - 0.001 if sense == "max" else limit + 0.001
    outside = limit + 0.001 if sense == "max" else limit - 0.001
    assert sizing.judge(dict(FIGURES, **{name: inside}), rows, GUARDS) == []
    missed = sizing.judge(dict(FIGURES, **{name: outside}), rows, GUARDS)
    assert len(missed) == 1 and missed[0].startswith(name)


def test_headroom_just_past_its_limit(plan):
    def op(margins):
        devices = {role: pair.Device(name, role, 1e-6, 0.5, margin + 0.1, 0.0, {"vdsat": 0.1, "gm": 1, "id": 1})
                   for (role, name), margin in zip((("cg", "XM1P"), ("cascode", "XM3P")), margins)}
        return pair.OperatingPoint("ss", -40, 1.08, {}, devices, 0.0)
    least = plan["budget"]["headroom_v"]
    assert sizing.headroom_miss(op([least + 0.001, 0.5]), plan) == ""
    assert "XM1P" in sizing.headroom_miss(op([least - 0.001, 0.5]), plan)
    assert "XM3P" in sizing.headroom_miss(op([0.5, least - 0.001]), plan)


def result(over, nf, miss="", fingers=40):
    return sizing.Result({"cg_fingers": fingers}, 8.0, over, nf, miss, 7.0)


@pytest.mark.parametrize("results, expected", [
    ([result(10.0, 6.0, fingers=1), result(20.0, 5.0, fingers=2)], 1),
    ([result(20.0, 5.0, fingers=2), result(10.0, 6.0, fingers=1)], 1),
    ([result(0.0, 6.5, fingers=1), result(0.0, 6.0, fingers=2)], 2),
    ([result(0.0, 6.0, fingers=2), result(0.0, 6.5, fingers=1)], 2),
    ([result(0.0, 5.0, "gain 13.9", fingers=1), result(50.0, 7.0, fingers=2)], 2),
    ([result(50.0, 7.0, fingers=2), result(0.0, 5.0, "gain 13.9", fingers=1)], 2),
])
def test_pick_in_both_orders(results, expected):
    assert sizing.pick(results).choice["cg_fingers"] == expected


def test_pick_of_nothing_met_fails():
    with pytest.raises(sizing.SizingError, match="no choice"):
        sizing.pick([result(math.inf, math.inf, "s11 -9.0")])


@pytest.mark.parametrize("order", [(6.0, 7.0), (7.0, 6.0)])
def test_worst_nf_in_both_orders(order):
    corners = [sizing.Corner("tt", -40, 1.2), sizing.Corner("ff", 85, 1.2)]
    prediction = sizing.Prediction({}, corners)
    for corner, nf in zip(corners, order):
        prediction.figures[corner] = {"nf": nf}
    nf, corner = prediction.worst_nf
    assert nf == 7.0 and corner.name == ("ff" if order[1] == 7.0 else "tt")


# Bias block, operating point and budget on the tables

@pytest.fixture(scope="module")
def checked():
    return sizes.read(ROOT / "design" / "lna.sizes.toml", load_study("headroom").project.TEMPLATES.values())


def test_bias_block_follows_the_reference(checked, library):
    block = bias.Block(checked, library)
    typical = block.feeds("tt", 27, 1.2)
    hot, cold = block.feeds("tt", 85, 1.2), block.feeds("tt", -40, 1.2)
    assert hot.reference > 1.05 * typical.reference and cold.reference < 0.95 * typical.reference
    assert block.feeds("ss_lowrc", 85, 1.2).reference > block.feeds("ss", 85, 1.2).reference

    # Check each copy's current against its finger count, and the cascode gate's drop
    unit, mirror = checked["reference_unit"], checked["reference_mirror"]
    ratio = checked["cg_feed"]["w"] * checked["cg_feed"]["nf"] / (mirror["w"] * mirror["nf"])
    assert typical.cg == pytest.approx(ratio * typical.reference, rel=0.05)
    ratio = checked["boost_sink"]["w"] * checked["boost_sink"]["nf"] / (unit["w"] * unit["nf"])
    assert typical.boost == pytest.approx(ratio * typical.distribution, rel=0.1)
    drop = typical.cascode * library.resistance(checked["cascode_bias"]["model"], checked["cascode_bias"]["l"], "tt", 27)
    assert 1.2 - typical.gcas == pytest.approx(drop, rel=1e-6)
    unit = block.point("tt", 27, 1.2).unit
    assert typical.reference < unit < 1.05 * typical.reference
    assert typical.overhead == pytest.approx(typical.reference + unit + typical.distribution + typical.cascode
                                             + typical.pullup, rel=1e-9)

    # Bound the reference's spread by its parts: the core offsets and the mirror's ratio error over the drop, less
    # the body effect, and the resistor's own spread
    point = block.point("ss_lowrc", 85, 1.2)
    reference = block.reference

    def spread(section):
        device = checked[section]
        return kit.mismatch(device["model"], device["l"], device["w"] * device["nf"], device["nf"], "ss").vth0

    mirror_gm_id = library.table(reference.mirror_model, "ss_lowrc", 85, reference.mirror_finger).at(
        "gm_id", reference.mirror_length, point.vsg_mirror, point.vsg_mirror)
    core = math.hypot(spread("reference_unit"), spread("reference_degenerated")) / point.drop
    ratio = mirror_gm_id * spread("reference_mirror") * math.sqrt(2) / point.gm_id_unit / point.drop
    resistor = kit.resistor_mismatch(checked["reference_resistor"]["model"], checked["reference_resistor"]["l"])
    sigma = block.sigma_reference("ss_lowrc", 85)
    print(f"reference spread {sigma:.4f}: core {core:.4f}, mirror {ratio:.4f}, resistor {resistor:.4f}, "
          f"body {point.body_degenerated:.3f}")
    transistors = max(core, ratio) / (1 + point.body_degenerated)
    assert max(transistors, resistor) < sigma < (core + ratio) / (1 + point.body_degenerated) + resistor


def test_degenerated_device_must_be_whole_units(checked):
    broken = dict(checked, reference_degenerated=dict(checked["reference_degenerated"], nf=65))
    with pytest.raises(bias.BiasError, match="whole number of units"):
        bias.reference_of(broken)


def test_operating_point_against_ngspice(plan, library, typical, tmp_path):
    """The solver's nodes against ngspice's .op of the schematic at tt 27 C, fed by the bias block."""
    equations_lna = load_study("equations_lna")
    checked = sizes.read(ROOT / "design" / "lna.sizes.toml", equations_lna.project.TEMPLATES.values())
    print("running .op and .ac of the schematic at tt 27 C")
    figures = equations_lna.simulate(checked, ROOT / "design" / "lna.sizes.toml", typical, 27, tmp_path)
    op = sizing.operating_point(checked, library, sizing.Context(library), sizing.Corner("tt", 27, 1.2))
    for name in ("rfin", "gcg", "x", "gcas", "out", "ibbst"):
        print(f"{name}: ngspice {figures[f'op_{name}']:.4f} V, model {op.nodes[name]:.4f} V")
        assert op.nodes[name] == pytest.approx(figures[f"op_{name}"], abs=0.01)
    assert op.supply > 2 * op.cg_current


def test_headroom_against_ngspice(library, tmp_path):
    """VDS - VDSAT of every device of the pair and its bias block at ss -40 C and 1.08 V against the headroom study."""
    headroom = load_study("headroom")
    print("running the headroom study at ss -40 C and 1.08 V")
    out = tmp_path / "headroom"
    checked = sizes.read(ROOT / "design" / "lna.sizes.toml", headroom.project.TEMPLATES.values())
    corners, temps = headroom.project.specification(SPEC)
    from misgm import spice
    cells, includes = headroom.project.write(headroom.project.render(checked, ROOT / "design" / "lna.sizes.toml"), out)
    lines, names = headroom.control(checked)
    deck = spice.deck(headroom.project.BENCHES / "op.sp", dict(corners["ss"], vdd=1.08), -40, cells, includes, lines)
    devices, _ = headroom.rows(spice.run(deck, out, names))
    context = sizing.Context(library)
    op = sizing.operating_point(checked, library, context, sizing.Corner("ss", -40, 1.08))
    margins = {device.name: device.margin for device in op.devices.values()}
    nodes = {"ibcg": op.nodes["ibcg"], "ibbst": op.nodes["ibbst"]}
    margins |= {name: vds - vdsat for name, role, vds, vdsat in context.block(checked).headroom("ss", -40, 1.08, nodes)}
    compared = set()
    for name, role, vds, vdsat, margin in devices:
        if name in margins:
            print(f"{name}: ngspice {margin:.3f} V, model {margins[name]:.3f} V")
            assert margins[name] == pytest.approx(margin, abs=0.02), name
            compared.add(name)
    assert compared == set(margins) - {"XMNT", "XMNR"}


def test_budget_current_stops_just_under_the_row(plan, library, rows):
    block = sizing.Context(library)
    choice = {"cg_fingers": 40, "cascode_fingers": 10, "load_lengths": 2.4}
    cg_ua = sizing.budget_current(plan, library, block, rows, choice)
    corner = sizing.mismatch_corner(library, rows)
    start = sizing.candidate_sizes(plan, library, choice, sizing.START_CURRENT * 1e6)
    relative = (sizing.supply_sigma(start, library, block, corner)[0]
                / sizing.operating_point(start, library, block, corner).supply)
    here = sizing.candidate_sizes(plan, library, choice, cg_ua)
    print(f"budget: {cg_ua} uA")
    assert sizing.current_margin(here, library, block, rows, plan, relative) >= 0
    past = sizing.candidate_sizes(plan, library, choice, cg_ua + 0.02)
    assert cg_ua > 0
    assert sizing.current_margin(past, library, block, rows, plan, relative) < 0


def test_size_refuses_missing_or_garbled_tables(tmp_path, capsys):
    out = tmp_path / "sized.toml"
    assert cli.main(["size", str(PLAN), "--lut", str(tmp_path / "absent"), "--spec", str(SPEC), "--out", str(out)]) == 2
    assert "no table" in capsys.readouterr().err
    garbled = tmp_path / "garbled"
    shutil.copytree(TABLES / "passives", garbled / "passives")
    for model in ("nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        (garbled / model).mkdir(parents=True)
        for table in (TABLES / model).glob("*.npz"):
            (garbled / model / table.name).write_bytes(b"not a table")
    assert cli.main(["size", str(PLAN), "--lut", str(garbled), "--spec", str(SPEC), "--out", str(out)]) == 2
    assert "cannot read table" in capsys.readouterr().err
    assert not out.exists()


def test_size_writes_a_generated_file(tmp_path, capsys, library):
    """A one-choice plan: the report's sections, and a sizes file that the templates accept."""
    picked = sizes.read(ROOT / "design" / "lna.sizes.toml", load_study("headroom").project.TEMPLATES.values())
    small = plan_with(tmp_path, "cg_fingers = [32, 36, 40, 44]", f"cg_fingers = [{picked['cg']['nf']}]")
    text = small.read_text().replace("cascode_fingers = [10, 13]", f"cascode_fingers = [{picked['cascode']['nf']}]")
    small.write_text(text.replace("load_lengths = [2.0, 2.2, 2.4, 2.6]", f"load_lengths = [{picked['load']['l']}]"))
    out = tmp_path / "sized.toml"
    assert cli.main(["size", str(small), "--lut", str(TABLES), "--spec", str(SPEC), "--out", str(out), "--jobs", "1"]) == 0
    printed = capsys.readouterr().out
    for heading in ("Devices at tt 27 C", "Bias block at ss -40 C", "Predicted rows, with",
                    "Supply current spread at ss_lowrc 85 C", "Noise contributors at", "Rows missed",
                    "Current budget missed"):
        assert heading in printed
    lines = out.read_text().splitlines()
    assert lines[1] == f"# generated by misgm size from {small}; do not edit"
    checked = sizes.read(out, load_study("headroom").project.TEMPLATES.values())
    assert checked == picked
    assert out.read_text().split("\n", 2)[2] == (ROOT / "design" / "lna.sizes.toml").read_text().split("\n", 2)[2]


# Comparison with the extracted pair

def signoff_folder(tmp_path, values, log="zin_re_ohm          =  6.869434e+01\n"):
    folder = tmp_path / "signoff"
    (folder / "spec" / "ac" / "tt_temp_27").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    if log is not None:
        (folder / "spec" / "ac" / "tt_temp_27" / "run.log").write_text(log)
    return folder


SAMPLES = [500.0 + 10.0 * (index % 5) for index in range(40)]
VALUES = ("gain,tt temp=27,17.4,dB,layout\nnf,tt temp=27,5.8,dB,layout\ngain,ff temp=85,14.6,dB,layout\n"
          "flatness,tt temp=27,1.5,dB,layout\ncurrent,tt temp=27,532.5,uA,layout\n"
          + "".join(f"current_mismatch,ss_lowrc temp=85 sample {index + 1},{value},uA,layout\n"
                    for index, value in enumerate(SAMPLES)))


def test_extracted_reads_the_signoff(tmp_path):
    extracted = load_study("extracted")
    figures = extracted.signed_figures(signoff_folder(tmp_path, VALUES))
    assert figures == {"Re(Zin) at 0.9 GHz": 68.69434, "gain at 0.9 GHz": 17.4, "NF at 0.9 GHz": 5.8, "flatness": 1.5,
                       "supply current": 532.5, "current spread at the mismatch corner": pytest.approx(14.32, abs=0.01)}


@pytest.mark.parametrize("values, log, message", [
    (VALUES.replace("nf,tt", "nf,ff"), "zin_re_ohm = 68\n", "no nf"),
    (VALUES, None, "no Re"),
    (VALUES, "zin_re_ohm = 68\nzin_re_ohm = 70\n", "no Re"),
    (VALUES, "zin_re_ohm = garbled\n", "no Re"),
    (VALUES.replace("17.4", "high"), "zin_re_ohm = 68\n", "cannot read"),
    (VALUES.replace("17.4,dB,layout", "17.4,dB,schematic"), "zin_re_ohm = 68\n", "not of the layout"),
    ("".join(line + "\n" for line in VALUES.splitlines() if "sample" not in line or "sample 1," in line),
     "zin_re_ohm = 68\n", "no current_mismatch samples"),
])
def test_extracted_refuses_missing_or_garbled_figures(tmp_path, values, log, message):
    extracted = load_study("extracted")
    with pytest.raises(MisgmError, match=message):
        extracted.signed_figures(signoff_folder(tmp_path, values, log))


def test_extracted_refuses_garbled_sizes(tmp_path, capsys):
    extracted = load_study("extracted")
    bad = tmp_path / "bad.sizes.toml"
    bad.write_text((ROOT / "design" / "lna.sizes.toml").read_text().replace("nf = 40", "nf = [", 1))
    assert extracted.project.main(extracted.study, ["--sizes", str(bad), "--signoff", str(tmp_path)]) == 2
    assert "Traceback" not in capsys.readouterr().err


def test_extracted_refuses_a_missing_signoff(tmp_path):
    with pytest.raises(MisgmError, match="no sign-off values"):
        load_study("extracted").signed_figures(tmp_path)


SPREAD = "current spread at the mismatch corner"
SIGNED = {"Re(Zin) at 0.9 GHz": 60.0, "gain at 0.9 GHz": 15.0, "NF at 0.9 GHz": 6.0, "flatness": 1.5,
          "supply current": 500.0, SPREAD: 20.0}


@pytest.mark.parametrize("name, inside, outside", [
    ("Re(Zin) at 0.9 GHz", 60.0 * 1.149, 60.0 * 1.151), ("Re(Zin) at 0.9 GHz", 60.0 * 0.851, 60.0 * 0.849),
    ("gain at 0.9 GHz", 16.49, 16.51), ("gain at 0.9 GHz", 13.51, 13.49),
    ("NF at 0.9 GHz", 6.99, 7.01), ("NF at 0.9 GHz", 5.01, 4.99),
    ("flatness", 1.99, 2.01), ("flatness", 1.01, 0.99),
    ("supply current", 524.9, 525.1), ("supply current", 475.1, 474.9),
    (SPREAD, 26.9, 27.1), (SPREAD, 13.1, 12.9),
])
def test_extracted_comparison_just_past_each_tolerance(name, inside, outside):
    compare = load_study("extracted").compare
    assert all(row[5] for row in compare(SIGNED, dict(SIGNED, **{name: inside})))
    missed = [row[0] for row in compare(SIGNED, dict(SIGNED, **{name: outside})) if not row[5]]
    assert missed == [name]


def test_extracted_comparison_catches_a_factor_of_two():
    compare = load_study("extracted").compare
    excess = 10 ** (SIGNED["NF at 0.9 GHz"] / 10) - 1
    doubled = {"Re(Zin) at 0.9 GHz": 120.0, "gain at 0.9 GHz": 15.0 + 20 * math.log10(2),
               "NF at 0.9 GHz": 10 * math.log10(1 + 2 * excess), "flatness": 3.0, "supply current": 1000.0,
               SPREAD: 40.0}
    assert not any(row[5] for row in compare(SIGNED, doubled))
    with pytest.raises(MisgmError, match="not positive"):
        compare(dict(SIGNED, **{"Re(Zin) at 0.9 GHz": -60.0}), SIGNED)


def test_plan_copy_is_not_changed(plan, library):
    before = copy.deepcopy(plan)
    sizing.candidate_sizes(plan, library, {"cg_fingers": 36, "cascode_fingers": 13, "load_lengths": 2.6}, 8.0)
    assert plan == before
    assert Path(PLAN).read_text().startswith("# LNA pair sizing plan")
