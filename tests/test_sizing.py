"""misgm size: plan, judges, picks, DC model and the comparison with extraction"""

import copy
import math
import shutil
import statistics
from pathlib import Path

import pytest
from conftest import ROOT, SPEC, TABLE_PLAN, TABLES, edited_copy, load_study

from misgm import MisgmError, bias, cli, kit, lut, pair, sizes, sizing

PLAN = ROOT / "design" / "lna.plan.toml"
GUARDS = {"s11_db": 0.3, "gain_db": 0.2, "flatness_db": 0.2}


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
    ("current_guard = 0.02", "current_guard = \"some\"", "at least 0"),
    ("crossings = [[\"ss_lowrc\", -40, 1.08]", "crossings = [[\"ss_lowrc\", -40, 0]", "crossings must"),
    ("crossings = [[\"ss_lowrc\", -40, 1.08]", "crossings = [[\"ss_lowrc\", -40]", "crossings must"),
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
    ("cg_fingers = [32, 36", "cg_fingers = [32, 36, 36", r"cg_fingers lists 36 more than once"),
    ("load_lengths = [2.0", "load_lengths = [2.2, 2.0", r"load_lengths lists 2.2 more than once"),
    ("cg_fingers = [", "cg_fingers = [291, ", r"cg_fingers: \[cg\] nf = 291 is outside 1 to 290"),
    ("cascode_fingers = [", "cascode_fingers = [300, ", r"cascode_fingers: \[cascode\] nf = 300 is outside 1 to 290"),
    ("load_lengths = [", "load_lengths = [0.49, ", r"load_lengths: \[load\].* at least 0.5 um, not 0.49"),
    ("headroom_v = 0.05", "headroom_v = 0.54", r"headroom_v = 0.54 V cannot be kept"),
])
def test_plan_refusals(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_plan(plan_with(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [("cg_fingers = [", "cg_fingers = [290, "), ("headroom_v = 0.05", "headroom_v = 0.539"),
                                      ("load_lengths = [", "load_lengths = [0.5, ")])
def test_plan_values_just_inside_their_bounds_read(tmp_path, old, new):
    assert sizing.read_plan(plan_with(tmp_path, old, new))


def test_size_names_a_duplicate_once(tmp_path, capsys):
    out = tmp_path / "sized.toml"
    plan = plan_with(tmp_path, "cg_fingers = [32, 36", "cg_fingers = [32, 36, 36")
    assert cli.main(["size", str(plan), "--lut", str(TABLES), "--table-plan", str(TABLE_PLAN), "--spec", str(SPEC),
                     "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.count("36") == 1 and len(error.strip().splitlines()) == 1 and not out.exists()


def test_size_names_an_unmet_headroom_once(tmp_path, capsys):
    """A headroom that no current keeps was once named as a solver failure of every choice."""
    plan = plan_with(tmp_path, "headroom_v = 0.05", "headroom_v = 0.3")
    text = plan.read_text().replace("cg_fingers = [32, 36, 40, 44]", "cg_fingers = [36, 40]")
    plan.write_text(text.replace("cascode_fingers = [10, 13]", "cascode_fingers = [13]").replace(
        "load_lengths = [2.0, 2.2, 2.4, 2.6]", "load_lengths = [2.0]"))
    out = tmp_path / "sized.toml"
    assert cli.main(["size", str(plan), "--lut", str(TABLES), "--table-plan", str(TABLE_PLAN), "--spec", str(SPEC),
                     "--out", str(out), "--jobs", "2"]) == 2
    error = [line for line in capsys.readouterr().err.splitlines() if line.startswith("misgm size")]
    print(error)
    assert len(error) == 1 and error[0].count("headroom") == 1
    assert "no choice of the plan keeps the headroom of 0.3 V at -40 C and 1.08 V" in error[0]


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


@pytest.mark.parametrize("name, limit, sense", [("s11", -10.3, "max"), ("gain", 14.2, "min"), ("flatness", 1.8, "max")])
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
    assert sizing.headroom_miss([op([least + 0.001, 0.5])], plan) == ""
    assert "XM1P" in sizing.headroom_miss([op([least - 0.001, 0.5])], plan)
    assert "XM3P" in sizing.headroom_miss([op([0.5, least - 0.001])], plan)
    # The least over the corners, in both orders
    assert "XM1P" in sizing.headroom_miss([op([0.5, 0.5]), op([least - 0.001, 0.5])], plan)
    assert "XM1P" in sizing.headroom_miss([op([least - 0.001, 0.5]), op([0.5, 0.5])], plan)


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
    with pytest.raises(sizing.SizingError, match="no choice of the plan meets the signed-off rows"):
        sizing.pick([result(math.inf, math.inf, "s11 -9.0"), result(math.inf, math.inf, "gain 13.1")])


def test_pick_names_a_miss_of_every_choice_once():
    results = [result(math.inf, math.inf, "the reference cannot start", fingers=fingers) for fingers in (32, 36, 40)]
    with pytest.raises(sizing.SizingError) as refusal:
        sizing.pick(results)
    print(refusal.value)
    assert str(refusal.value).count("the reference cannot start") == 1 and "3 choices" in str(refusal.value)


@pytest.mark.parametrize("margins", [(0.031, 0.042), (0.042, 0.031)])
def test_pick_names_an_unmet_headroom_once(margins):
    plan = sizing.read_plan(PLAN)
    results = [result(math.inf, math.inf, f"headroom {margin:.3f} V in XM{index}P at ss -40 C", fingers=index)
               for index, margin in enumerate(margins)]
    with pytest.raises(sizing.SizingError) as refusal:
        sizing.pick(results, plan)
    text = str(refusal.value)
    print(text)
    assert text.count("headroom") == 1 and "keeps the headroom of 0.05 V at -40 C and 1.08 V" in text
    assert f"nearest of the 2 choices keeps 0.042 V (XM{margins.index(0.042)}P at ss -40 C)" in text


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
    start = sizing.candidate_sizes(plan, library, choice, sizing.START_CURRENT * 1e6)
    relative = {corner: sizing.supply_sigma(start, library, block, corner)[0]
                / sizing.operating_point(start, library, block, corner).supply
                for corner in sizing.prediction_corners(library, rows)}
    here = sizing.candidate_sizes(plan, library, choice, cg_ua)
    print(f"budget: {cg_ua} uA")
    assert sizing.current_margin(here, library, block, rows, plan, relative) >= 0
    past = sizing.candidate_sizes(plan, library, choice, cg_ua + 0.02)
    assert cg_ua > 0
    assert sizing.current_margin(past, library, block, rows, plan, relative) < 0


def test_size_refuses_missing_or_garbled_tables(tmp_path, capsys):
    out = tmp_path / "sized.toml"
    assert cli.main(["size", str(PLAN), "--lut", str(tmp_path / "absent"), "--table-plan", str(TABLE_PLAN), "--spec",
                     str(SPEC), "--out", str(out)]) == 2
    assert "no table" in capsys.readouterr().err
    garbled = tmp_path / "garbled"
    shutil.copytree(TABLES / "passives", garbled / "passives")
    shutil.copy(TABLES / lut.MANIFEST, garbled / lut.MANIFEST)
    for model in ("nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        (garbled / model).mkdir(parents=True)
        for table in (TABLES / model).glob("*.npz"):
            (garbled / model / table.name).write_bytes(b"not a table")
    assert cli.main(["size", str(PLAN), "--lut", str(garbled), "--table-plan", str(TABLE_PLAN), "--spec", str(SPEC),
                     "--out", str(out)]) == 2
    assert "cannot read table" in capsys.readouterr().err
    assert not out.exists()


def test_size_writes_a_generated_file(tmp_path, capsys, library):
    """A one-choice plan: the report's sections, and a sizes file that the templates accept."""
    picked = sizes.read(ROOT / "design" / "lna.sizes.toml", load_study("headroom").project.TEMPLATES.values())
    small = plan_with(tmp_path, "cg_fingers = [32, 36, 40, 44]", f"cg_fingers = [{picked['cg']['nf']}]")
    text = small.read_text().replace("cascode_fingers = [10, 13]", f"cascode_fingers = [{picked['cascode']['nf']}]")
    small.write_text(text.replace("load_lengths = [2.0, 2.2, 2.4, 2.6]", f"load_lengths = [{picked['load']['l']}]"))
    out = tmp_path / "sized.toml"
    assert cli.main(["size", str(small), "--lut", str(TABLES), "--table-plan", str(TABLE_PLAN), "--spec", str(SPEC),
                     "--out", str(out), "--jobs", "1",
                     "--allowance", str(ROOT / "design" / "lna.allowance.toml")]) == 0
    printed = capsys.readouterr().out
    for heading in ("Devices at tt 27 C", "Bias block, each device at its least", "Predicted rows, with the layout",
                    "Supply current at every corner", "Supply current spread at", "Noise contributors at",
                    "Rows missed", "Current budget missed", "| ff_highrc | 85 | 1.08 |"):
        assert heading in printed
    lines = out.read_text().splitlines()
    assert lines[1] == f"# generated by misgm size from {small}; do not edit"
    checked = sizes.read(out, load_study("headroom").project.TEMPLATES.values())
    assert checked == picked
    assert out.read_text().split("\n", 2)[2] == (ROOT / "design" / "lna.sizes.toml").read_text().split("\n", 2)[2]


# Comparison with the extracted pair

WANTED = [("tt", 27.0), ("ff", 85.0)]
SAMPLES = [500.0 + 10.0 * (index % 5) for index in range(40)]
SIGNED_FIGURES = {"s11": -12.0, "gain": 17.4, "flatness": 1.5, "nf": 5.8, "current": 532.5}


def signoff_folder(tmp_path, values=None, logs=None):
    folder = tmp_path / "signoff"
    if values is None:
        values = "".join(f"{row},{name} temp={temp:g},{value},dB,layout\n" for name, temp in WANTED
                         for row, value in SIGNED_FIGURES.items())
        values += "".join(f"current_mismatch,ss_lowrc temp=85 sample {index + 1},{value},uA,layout\n"
                          for index, value in enumerate(SAMPLES))
    if logs is None:
        logs = {point: "zin_re_ohm          =  6.869434e+01\n" for point in WANTED}
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    for (name, temp), log in logs.items():
        run = folder / "spec" / "ac" / f"{name}_temp_{temp:g}"
        run.mkdir(parents=True)
        if log is not None:
            (run / "run.log").write_text(log)
    return folder


def test_extracted_reads_the_signoff(tmp_path):
    extracted = load_study("extracted")
    signed, samples = extracted.signed_figures(signoff_folder(tmp_path), WANTED)
    assert signed == {point: dict(SIGNED_FIGURES, zin=68.69434) for point in WANTED}
    assert samples == SAMPLES


def default_values():
    return "".join(f"{row},{name} temp={temp:g},{value},dB,layout\n" for name, temp in WANTED
                   for row, value in SIGNED_FIGURES.items()) + "".join(
        f"current_mismatch,ss_lowrc temp=85 sample {index + 1},{value},uA,layout\n" for index, value in enumerate(SAMPLES))


@pytest.mark.parametrize("edit, logs, message", [
    (lambda text: text.replace("nf,ff temp=85", "nf,ss temp=85"), None, "no nf at ff 85"),
    (lambda text: text, {("tt", 27.0): None, ("ff", 85.0): "zin_re_ohm = 68\n"}, "no zin at tt 27"),
    (lambda text: text, {("tt", 27.0): "zin_re_ohm = 68\nzin_re_ohm = 70\n", ("ff", 85.0): "zin_re_ohm = 68\n"},
     "no zin at tt 27"),
    (lambda text: text, {("tt", 27.0): "zin_re_ohm = garbled\n", ("ff", 85.0): "zin_re_ohm = 68\n"}, "no zin"),
    (lambda text: text.replace("17.4", "high", 1), None, "cannot read"),
    (lambda text: text.replace("17.4,dB,layout", "17.4,dB,schematic", 1), None, "not of the layout"),
    (lambda text: "".join(line + "\n" for line in text.splitlines() if "sample" not in line or "sample 1," in line),
     None, "no current_mismatch samples"),
])
def test_extracted_refuses_missing_or_garbled_figures(tmp_path, edit, logs, message):
    extracted = load_study("extracted")
    with pytest.raises(MisgmError, match=message):
        extracted.signed_figures(signoff_folder(tmp_path, edit(default_values()), logs), WANTED)


def test_extracted_refuses_garbled_sizes(tmp_path, capsys):
    extracted = load_study("extracted")
    bad = tmp_path / "bad.sizes.toml"
    bad.write_text((ROOT / "design" / "lna.sizes.toml").read_text().replace("nf = ", "nf = [", 1))
    assert extracted.project.main(extracted.study, ["--sizes", str(bad), "--signoff", str(tmp_path)]) == 2
    assert "Traceback" not in capsys.readouterr().err


def test_extracted_refuses_a_missing_signoff(tmp_path):
    with pytest.raises(MisgmError, match="no sign-off values"):
        load_study("extracted").signed_figures(tmp_path, WANTED)


SIGNED = {("tt", 27.0): {"s11": -12.0, "gain": 15.0, "flatness": 1.5, "nf": 6.0, "current": 500.0, "zin": 60.0}}


@pytest.mark.parametrize("figure, inside, outside", [
    ("s11", -12.29, -12.31), ("s11", -11.71, -11.69),
    ("gain", 15.19, 15.21), ("gain", 14.81, 14.79),
    ("flatness", 1.69, 1.71), ("flatness", 1.31, 1.29),
    ("nf", 6.14, 6.16), ("nf", 5.86, 5.84),
    ("current", 509.9, 510.1), ("current", 490.1, 489.9),
    ("zin", 60.0 * 1.029, 60.0 * 1.031), ("zin", 60.0 * 0.971, 60.0 * 0.969),
])
def test_extracted_comparison_just_past_each_tolerance(figure, inside, outside):
    compare = load_study("extracted").compare
    point = ("tt", 27.0)
    assert all(row[6] for row in compare(SIGNED, {point: dict(SIGNED[point], **{figure: inside})}))
    missed = [row[1] for row in compare(SIGNED, {point: dict(SIGNED[point], **{figure: outside})}) if not row[6]]
    assert missed == [figure]


def test_extracted_comparison_catches_a_factor_of_two():
    compare = load_study("extracted").compare
    values = SIGNED["tt", 27.0]
    excess = 10 ** (values["nf"] / 10) - 1
    reflection = 10 ** (values["s11"] / 20)
    doubled = {"s11": 20 * math.log10(2 * reflection), "gain": values["gain"] + 20 * math.log10(2),
               "flatness": 2 * values["flatness"], "nf": 10 * math.log10(1 + 2 * excess),
               "current": 2 * values["current"], "zin": 2 * values["zin"]}
    for figure, value in doubled.items():
        rows = compare(SIGNED, {("tt", 27.0): dict(values, **{figure: value})})
        assert [row[1] for row in rows if not row[6]] == [figure]
    with pytest.raises(MisgmError, match="not positive"):
        compare({("tt", 27.0): dict(values, zin=-60.0)}, SIGNED)
    with pytest.raises(MisgmError, match="no model figures"):
        compare(SIGNED, {})


@pytest.mark.parametrize("ratio, met", [(0.901, True), (0.899, False), (1.099, True), (1.101, False), (0.5, False),
                                        (2.0, False)])
def test_extracted_spread_just_past_its_tolerance(ratio, met):
    compare_spread = load_study("extracted").compare_spread
    samples = [750.0 + 17.0 * ((-1) ** index) for index in range(40)]
    sigma = statistics.stdev(samples)
    signed, _, _, found = compare_spread(samples, sigma * ratio)
    assert signed == pytest.approx(sigma)
    assert found is met


def test_extracted_spread_refuses_few_samples():
    with pytest.raises(MisgmError, match="samples"):
        load_study("extracted").compare_spread([700.0, 710.0], 5.0)


def test_extracted_verdict_against_the_pending_list(tmp_path):
    extracted = load_study("extracted")
    rows = [(("tt", 27.0), "nf", 6.0, 5.7, -0.3, 0.15, False), (("tt", 27.0), "gain", 15.0, 15.1, 0.1, 0.2, True)]
    met_spread = (17.0, 16.0, -0.06, True)
    assert extracted.verdict(rows, met_spread, set()) == (["nf"], [])
    assert extracted.verdict(rows, met_spread, {"nf"}) == ([], [])
    assert extracted.verdict(rows, (17.0, 12.0, -0.3, False), {"nf", "gain"}) == (["spread"], ["gain"])
    pending = tmp_path / "pending"
    pending.write_text("misgm:extracted:nf   reason\nlna:spec:nf  reason\n")
    assert extracted.listed(pending) == {"nf"}
    pending.write_text("misgm:extracted:noise   reason\n")
    with pytest.raises(MisgmError, match="names no figure"):
        extracted.listed(pending)
    with pytest.raises(MisgmError, match="no pending list"):
        extracted.listed(tmp_path / "none")


def test_plan_copy_is_not_changed(plan, library):
    before = copy.deepcopy(plan)
    sizing.candidate_sizes(plan, library, {"cg_fingers": 36, "cascode_fingers": 13, "load_lengths": 2.6}, 8.0)
    assert plan == before
    assert Path(PLAN).read_text().startswith("# LNA pair sizing plan")


# The current budget with its guards

LIMITS = {"current": {"limit": 800.0}, "current_mismatch": {"limit": 800.0}}
BUDGET = {"current_guard": 0.02, "sigmas": 3.0, "sigma_guard": 0.10}


def test_current_margin_takes_both_guards():
    # 700 uA times 1.02 plus 3 times 10 uA times 1.1 is 747 uA
    assert sizing.margin_of(700e-6, 10e-6, LIMITS, BUDGET) == pytest.approx(53.0)
    assert sizing.margin_of(700e-6, 0.0, dict(LIMITS, current={"limit": 710.0}), BUDGET) == pytest.approx(-4.0)


@pytest.mark.parametrize("supply, met", [(751.9e-6, True), (752.1e-6, False)])
def test_current_margin_just_past_the_row(supply, met):
    # 752 uA times 1.02 plus 3 times 1 uA times 1.1 is 770.34 uA, against a row of 770.34 uA
    limits = {"current": {"limit": 800.0}, "current_mismatch": {"limit": 752e-6 * 1.02e6 + 3.3}}
    assert (sizing.margin_of(supply, 1e-6, limits, BUDGET) >= 0) is met


@pytest.mark.parametrize("first, second", [(12e-6, 18e-6), (18e-6, 12e-6)])
def test_current_margins_take_the_least_corner_in_both_orders(first, second):
    corners = [sizing.Corner("ss_lowrc", 85, 1.2), sizing.Corner("ff", 85, 1.2)]
    prediction = sizing.Prediction({}, corners)
    prediction.points = {corner: type("Op", (), {"supply": 700e-6})() for corner in corners}
    prediction.sigmas = {corners[0]: (first, {}), corners[1]: (second, {})}
    margins = sizing.current_margins(prediction, LIMITS, {"budget": BUDGET})
    worst = min(margins, key=margins.get)
    assert worst == (corners[0] if first > second else corners[1])
    assert margins[worst] == pytest.approx(800 - 714 - 3.3 * 18)
