"""gm/ID tables: lookups against ngspice, refusals and garbled inputs"""

import json
import shutil
import subprocess

import numpy as np
import pytest
from conftest import ROOT, SPEC, TABLES

from misgm import cli, kit, lut, spice

CASES = ROOT / "tests" / "cases" / "lut"
CORNER, TEMP = "tt", 27


def one_device(model, l, w, nf, vgs, vds, vsb, tmp_path, control):
    """Run one device of the table's geometry at one bias; a PMOS is biased in magnitude below its source."""
    corners, _ = kit.corners(SPEC)
    corner = next(corner for corner in corners if corner["name"] == CORNER)
    pmos = model.startswith("pfet")
    sign = -1 if pmos else 1
    geometry = lut.netlist.fet({"model": model, "w": w, "nf": nf, "l": l})
    deck = spice.header(corner, TEMP) + "\n".join([
        f"Vg g 0 dc {sign * vgs:g} ac 1", f"Vb b 0 dc {-sign * vsb:g}", *control["elements"](sign * vds),
        f"X1 d g 0 b {geometry}", ".control", *control["lines"], ".endc", ".end"]) + "\n"
    return spice.run(deck, tmp_path / "run", control["names"])


# Small-signal values and the gate capacitance from .ac, at a grid point and between grid points
OPERATING = {
    "elements": lambda vds: [f"Vd d 0 dc {vds:g}"],
    "lines": ["op", "let gm = @m.x1.m{device}[gm]", "let gds = @m.x1.m{device}[gds]", "print gm gds",
              "ac lin 1 1meg 1meg", "let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)", "print cgg"],
    "names": ["gm", "gds", "cgg"]}


@pytest.mark.parametrize("model, l, vgs, vds, vsb", [
    ("nfet_01v8_lvt", 0.15, 0.6, 0.6, 0.1), ("nfet_01v8_lvt", 0.15, 0.605, 0.625, 0.15),
    ("nfet_01v8_lvt", 0.5, 0.45, 0.3, 0.0), ("pfet_01v8", 0.15, 0.8, 0.6, 0.0), ("pfet_01v8_lvt", 0.35, 0.6, 0.4, 0.1)])
def test_table_matches_an_operating_point(library, tmp_path, model, l, vgs, vds, vsb):
    table = library.table(model, CORNER, TEMP)
    w, nf = table.meta["w"], table.meta["nf"]
    control = dict(OPERATING, lines=[line.format(device=kit.PREFIX + model) for line in OPERATING["lines"]])
    figures = one_device(model, l, w, nf, vgs, vds, vsb, tmp_path, control)
    for name in ("gm", "gds", "cgg"):
        looked_up = table.at(name, l, vgs, vds, vsb) * w * nf
        print(f"{model} L={l} at {vgs}/{vds}/{vsb} V: {name} table {looked_up:.4e}, ngspice {figures[name]:.4e}")
        assert looked_up == pytest.approx(figures[name], rel=0.02)


# Drain noise by a second method: the drain on a 1 ohm noiseless load through a DC choke
NOISE = {
    "elements": lambda vds: [f"Vd dd 0 dc {vds:g}", "Lchoke dd d 1", "Cblock d load 1", "Rload load 0 1 noisy=0"],
    "lines": ["noise v(d) vg lin 1 0.9g 0.9g", "setplot noise1", "let sid = onoise_spectrum^2", "print sid"],
    "names": ["sid"]}


@pytest.mark.parametrize("model, l, vgs, vds, vsb", [("nfet_01v8_lvt", 0.15, 0.6, 0.65, 0.1),
                                                     ("pfet_01v8", 0.15, 0.8, 0.65, 0.0)])
def test_table_noise_matches_one_device(library, tmp_path, model, l, vgs, vds, vsb):
    table = library.table(model, CORNER, TEMP)
    w, nf = table.meta["w"], table.meta["nf"]
    figures = one_device(model, l, w, nf, vgs, vds, vsb, tmp_path, NOISE)

    # The 1 ohm load is in parallel with the device's own rds
    rds = 1 / (table.at("gds", l, vgs, vds, vsb) * w * nf)
    looked_up = table.at("sid", l, vgs, vds, vsb) * w * nf * (rds / (rds + 1)) ** 2
    print(f"{model}: drain noise table {looked_up:.4e} A^2/Hz, .noise {figures['sid']:.4e} A^2/Hz")
    assert looked_up == pytest.approx(figures["sid"], rel=0.02)


def test_gm_id_lookup_inverts(library):
    table = library.table("nfet_01v8_lvt", CORNER, TEMP)
    for name, value in (("gm_id", 18.0), ("gm_id", 10.0), ("id", 2.3e-6)):
        vgs = table.vgs_for(name, value, 0.15, 0.3, 0.1)
        print(f"{name} = {value:g} at VGS = {vgs:.4f} V")
        assert table.at(name, 0.15, vgs, 0.3, 0.1) == pytest.approx(value, rel=0.01)


def test_passives_match_the_sizes_of_the_first_pair(library):
    # The input resistor read 416.6 ohm in the .op of the first pair, and MIM is 2 fF/um2 on its edge-biased area
    assert library.resistance("res_high_po_2p85", 2.4, CORNER, TEMP) == pytest.approx(416.6, rel=0.002)
    assert library.capacitance("cap_mim_m3_1", 30, 33, CORNER, TEMP) == pytest.approx(2e-15 * 30.15 * 33.15, rel=0.01)


def test_passives_follow_their_corners(library):
    low, high = (library.resistance("res_high_po_0p35", 10, corner, 27) for corner in ("ff", "ss"))
    print(f"res_high_po_0p35 L=10: {low:.0f} ohm at ff (low passives), {high:.0f} ohm at ss (high passives)")
    assert low < library.resistance("res_high_po_0p35", 10, "tt", 27) < high


# Refusals
@pytest.mark.parametrize("model, l, vgs, vds, vsb, words", [
    ("nfet_01v8_lvt", 0.15, 1.5, 0.6, 0.0, "vgs = 1.5 V is outside the table"),
    ("nfet_01v8_lvt", 0.15, 0.6, 0.01, 0.0, "vds = 0.01 V is outside the table"),
    ("nfet_01v8_lvt", 0.15, 0.6, 0.6, 0.75, "vsb = 0.75 V is outside the table"),
    ("nfet_01v8_lvt", 4.0, 0.6, 0.6, 0.0, "l = 4 um is outside the table"),
    ("nfet_01v8_lvt", 0.1, 0.6, 0.6, 0.0, "no model at L = 0.1 um"),
    ("pfet_01v8_lvt", 0.3, 0.6, 0.6, 0.0, "no model at L = 0.3 um")])
def test_lookup_refuses(library, model, l, vgs, vds, vsb, words):
    with pytest.raises(lut.LutError, match=words):
        library.table(model, CORNER, TEMP).at("gm", l, vgs, vds, vsb)


def test_lookup_refuses_a_value_past_the_table(library):
    table = library.table("nfet_01v8_lvt", CORNER, TEMP)
    with pytest.raises(lut.LutError, match="outside the table"):
        table.vgs_for("gm_id", 60.0, 0.15, 0.3, 0.1)
    with pytest.raises(lut.LutError, match="holds no"):
        table.at("beta", 0.15, 0.6, 0.6)


def test_library_refuses_nokit_and_unknown_corners():
    with pytest.raises(kit.KitError, match="nokit"):
        lut.Library(TABLES, SPEC, kit_name="nokit")
    library = lut.Library(TABLES, SPEC)
    with pytest.raises(lut.LutError, match="corner 'sf'"):
        library.table("nfet_01v8_lvt", "sf", 27)
    with pytest.raises(lut.LutError, match="row temperature"):
        library.table("nfet_01v8_lvt", "tt", 30)


@pytest.mark.parametrize("case, words", [
    ("nokit.toml", "nokit"), ("sweep_off_end.toml", "does not land"), ("noise_off_grid.toml", "do not fall"),
    ("short_length.toml", "no model at L = 0.1"), ("pfet_lvt_short.toml", "no model at L = 0.3"),
    ("unknown_key.toml", "exactly model"), ("garbled.toml", "cannot read"), ("missing.toml", "no table plan"),
    ("zero_step.toml", "vgs sweep's step must be positive, not 0 V"),
    ("negative_step.toml", "vgs sweep's step must be positive, not -0.01 V")])
def test_plan_refuses(case, words):
    with pytest.raises(lut.LutError, match=words):
        lut.read_config(CASES / case)


def test_plan_with_two_faults_names_both():
    with pytest.raises(lut.LutError) as refusal:
        lut.read_config(CASES / "two_faults.toml")
    print(refusal.value)
    assert "nfet_01v8_lvt has no model at L = 0.1 um" in str(refusal.value)
    assert "pfet_01v8_lvt has no model at L = 0.3 um" in str(refusal.value)


def files_of(folder):
    return {path.relative_to(folder): (path.read_bytes(), path.stat().st_mtime) for path in folder.rglob("*")
            if path.is_file()}


def test_make_lut_keeps_the_tables_on_a_refused_plan(tmp_path):
    # Plant a table folder of another plan, so that make runs the build
    tables = tmp_path / "lut"
    (tables / "nfet_01v8_lvt").mkdir(parents=True)
    (tables / "nfet_01v8_lvt" / "tt_27.npz").write_bytes(b"an earlier table")
    (tables / lut.MANIFEST).write_text('{"kit": "sky130", "plan": "earlier.toml", "plan_digest": "0", "builder": "0"}')
    before = files_of(tables)

    # Build from the refused plan into that folder
    command = ["make", "--no-print-directory", "lut", f"PLAN={CASES / 'two_faults.toml'}", f"BUILD={tmp_path}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode != 0
    assert "L = 0.1 um" in result.stderr and "L = 0.3 um" in result.stderr
    assert files_of(tables) == before
    assert not (tmp_path / "lut.new").exists()


# Tables of other finger widths
def test_table_at_the_design_finger_width_matches_its_device(library, tmp_path):
    table = library.table("nfet_01v8_lvt", CORNER, TEMP, 12.0)
    base = library.table("nfet_01v8_lvt", CORNER, TEMP)
    print(f"fingers of {table.meta['w']:g} um against the base table's {base.meta['w']:g} um")
    assert table.meta["w"] == 12.0 and base.meta["w"] == 3.0
    figures = one_device("nfet_01v8_lvt", 2.0, 12.0, 4, 0.4, 0.4, 0.0, tmp_path,
                         {"elements": lambda vds: [f"Vd d 0 dc {vds:g}"],
                          "lines": ["op", f"let id = @m.x1.m{kit.PREFIX}nfet_01v8_lvt[id]", "print id"],
                          "names": ["id"]})
    wide, narrow = table.current(2.0, 0.4, 0.4) * 48, base.current(2.0, 0.4, 0.4) * 48
    print(f"ID at 0.4 V: ngspice {figures['id']:.4e}, 12 um table {wide:.4e}, 3 um table {narrow:.4e}")
    assert wide == pytest.approx(figures["id"], rel=0.01)
    assert abs(narrow / figures["id"] - 1) > 0.1


@pytest.mark.parametrize("finger, expected", [(3.0, 3.0), (5.9, 3.0), (6.1, 12.0), (12.25, 12.0), (40.0, 12.0)])
def test_nearest_finger_width_is_read(tmp_path, finger, expected):
    # Copy the base and the 12 um tables; the two widths meet at 6 um, their geometric mean
    shutil.copy(TABLES / lut.MANIFEST, tmp_path / lut.MANIFEST)
    for name in ("tt_27.npz", "w12/tt_27.npz"):
        target = tmp_path / "nfet_01v8_lvt" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes((TABLES / "nfet_01v8_lvt" / name).read_bytes())
    table = lut.Library(tmp_path, SPEC).table("nfet_01v8_lvt", CORNER, TEMP, finger)
    print(f"{finger} um fingers read the {table.meta['w']:g} um table")
    assert table.meta["w"] == expected


def test_other_finger_width_without_its_base_table_fails(tmp_path):
    target = tmp_path / "nfet_01v8_lvt" / "w12" / "tt_27.npz"
    target.parent.mkdir(parents=True)
    shutil.copy(TABLES / lut.MANIFEST, tmp_path / lut.MANIFEST)
    target.write_bytes((TABLES / "nfet_01v8_lvt" / "w12" / "tt_27.npz").read_bytes())
    with pytest.raises(lut.LutError, match="no table"):
        lut.Library(tmp_path, SPEC).table("nfet_01v8_lvt", CORNER, TEMP, 12.0)


def test_plan_refuses_one_finger_width_twice(tmp_path):
    text = (ROOT / "design" / "lut.toml").read_text()
    path = tmp_path / "lut.toml"
    path.write_text(text + '\n[[device]]\nmodel = "nfet_01v8_lvt"\nlengths = [2.0]\nw = 12.0\nnf = 2\n')
    with pytest.raises(lut.LutError, match="two .* entries of 12 um fingers"):
        lut.read_config(path)
    fingers = [device["finger"] for device in lut.read_config(ROOT / "design" / "lut.toml")["devices"]]
    assert fingers[:3] == [None, None, None] and fingers[3:] == [12.0, 8.0, 0.42]


# Missing and garbled tables
def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(lut.LutError, match="no table"):
        lut.Table(tmp_path / "none.npz")
    (tmp_path / "garbled.npz").write_bytes(b"PK\x03\x04 cut short")
    with pytest.raises(lut.LutError, match="cannot read table"):
        lut.Table(tmp_path / "garbled.npz")

    # A table whose arrays do not fill its grid
    source = lut.table_path(TABLES, "nfet_01v8_lvt", "tt", 27)
    with np.load(source) as stored:
        arrays = dict(stored)
    arrays["gm"] = arrays["gm"][:, :-1]
    np.savez(tmp_path / "short.npz", **arrays)
    with pytest.raises(lut.LutError, match="garbled"):
        lut.Table(tmp_path / "short.npz")


def test_missing_and_garbled_passive_tables_fail(tmp_path):
    shutil.copy(TABLES / lut.MANIFEST, tmp_path / lut.MANIFEST)
    library = lut.Library(tmp_path, SPEC)
    with pytest.raises(lut.LutError, match="no passive table"):
        library.resistance("res_high_po_0p35", 10, "tt", 27)
    path = lut.passives_path(tmp_path, "ss", 27)
    path.parent.mkdir(parents=True)
    path.write_text('{"kit": "sky130", "models": {"res_high_po_0p35": {"end"')
    with pytest.raises(lut.LutError, match="cannot read the passive table"):
        library.resistance("res_high_po_0p35", 10, "ss", 27)
    with pytest.raises(lut.LutError, match="at least 0.5 um"):
        lut.Library(TABLES, SPEC).resistance("res_high_po_0p35", 0.4, "tt", 27)


def test_garbled_ngspice_output_fails(tmp_path):
    config = lut.read_config(ROOT / "design" / "lut.toml")
    device = config["devices"][0]
    # A raw header that promises six points and holds two bytes
    garbled = (b"Title: * garbled\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 3\n"
               b"No. Points: 6\nVariables:\n\t0\tv(v-sweep)\tvoltage\nBinary:\n\x00\x01")
    for name in ("dc.raw", "noise.raw"):
        (tmp_path / name).write_bytes(garbled)
    with pytest.raises(lut.LutError):
        lut.collect(config, device, tmp_path)
    (tmp_path / "dc.raw").unlink()
    with pytest.raises(lut.LutError, match="wrote no dc.raw"):
        lut.collect(config, device, tmp_path)


def test_a_resistor_that_is_not_linear_fails():
    config = {"resistors": ["res_high_po_0p35"], "capacitors": []}
    ohms = [lut.RESISTOR_LENGTHS[index] * 1000 + 900 for index in range(3)]
    figures = {f"r_res_high_po_0p35_{index}": value for index, value in enumerate(ohms)}
    assert lut.fit_passives(config, figures, "case")["res_high_po_0p35"]["per_um"] == pytest.approx(1000)
    # The check allows 0.1% of the third length's value
    exact = figures["r_res_high_po_0p35_2"]
    figures["r_res_high_po_0p35_2"] = exact * 1.0009
    lut.fit_passives(config, figures, "case")
    for factor in (1.0011, 0.9989):
        figures["r_res_high_po_0p35_2"] = exact * factor
        with pytest.raises(lut.LutError, match="not a resistance linear"):
            lut.fit_passives(config, figures, "case")


# Tables carry the plan they were built from
TINY, TINY_FINE = CASES / "tiny.toml", CASES / "tiny_fine.toml"


def one_corner_spec(tmp_path):
    """A specification of the tt corner alone at 27 C, so that a whole build of the quick plan takes seconds."""
    path = tmp_path / "one_corner.toml"
    path.write_text('kit = "sky130"\n\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n\n'
                    '[[spec]]\nname = "current"\nmax = 800\nat = {temp = [27]}\n')
    return path


def tiny_tables(tmp_path, plan=TINY):
    folder = tmp_path / "tables"
    print(f"building {plan.name} at tt 27 C into {folder}")
    assert lut.build(plan, SPEC, folder, CORNER, TEMP, workers=1)[0] == 1
    return folder


def test_tables_record_their_plan(tmp_path):
    folder = tiny_tables(tmp_path)
    manifest = lut.read_manifest(folder)
    table = lut.Table(lut.table_path(folder, "nfet_01v8_lvt", "tt", 27))
    print(f"manifest {manifest}")
    assert manifest["plan_digest"] == table.meta["plan_digest"] == lut.read_config(TINY)["digest"]
    assert manifest["plan_digest"] != lut.read_config(TINY_FINE)["digest"]
    assert lut.Library(folder, SPEC, table_plan=TINY).table("nfet_01v8_lvt", CORNER, TEMP).meta["w"] == 3.0


def test_digest_ignores_comments_and_follows_the_sweep(tmp_path):
    commented = tmp_path / "commented.toml"
    commented.write_text("# another comment\n" + TINY.read_text())
    assert lut.read_config(commented)["digest"] == lut.read_config(TINY)["digest"]


def test_one_table_of_another_plan_is_not_added(tmp_path):
    folder = tiny_tables(tmp_path)
    before = files_of(folder)
    with pytest.raises(lut.LutError, match="holds tables of another table plan"):
        lut.build(TINY_FINE, SPEC, folder, CORNER, TEMP, workers=1)
    assert files_of(folder) == before


def test_misgm_lut_refuses_a_folder_it_did_not_build(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "notes.txt").write_text("not a table")
    assert cli.main(["lut", str(TINY), "--spec", str(SPEC), "--out", str(folder), "--corner", "tt", "--temp", "27"]) == 2


def test_library_refuses_tables_of_another_plan(tmp_path):
    folder = tiny_tables(tmp_path)
    library = lut.Library(folder, SPEC, table_plan=TINY_FINE)
    with pytest.raises(lut.LutError, match="built from another table plan .* than .*tiny_fine.toml"):
        library.table("nfet_01v8_lvt", CORNER, TEMP)


def test_library_refuses_a_table_mixed_in(tmp_path):
    folder = tiny_tables(tmp_path)
    other = tiny_tables(tmp_path / "other", TINY_FINE)
    target = lut.table_path(folder, "nfet_01v8_lvt", "tt", 27)
    target.write_bytes(lut.table_path(other, "nfet_01v8_lvt", "tt", 27).read_bytes())
    for library in (lut.Library(folder, SPEC), lut.Library(folder, SPEC, table_plan=TINY)):
        with pytest.raises(lut.LutError, match="another table plan than the rest"):
            library.table("nfet_01v8_lvt", CORNER, TEMP)


def test_library_refuses_a_folder_with_no_record(tmp_path):
    folder = tiny_tables(tmp_path)
    (folder / lut.MANIFEST).unlink()
    with pytest.raises(lut.LutError, match="holds no tables.json"):
        lut.Library(folder, SPEC).table("nfet_01v8_lvt", CORNER, TEMP)
    (folder / lut.MANIFEST).write_text("{garbled")
    with pytest.raises(lut.LutError, match="cannot read"):
        lut.Library(folder, SPEC).table("nfet_01v8_lvt", CORNER, TEMP)


def test_passives_of_another_corner_are_refused(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES / "passives", folder / "passives")
    shutil.copy(TABLES / lut.MANIFEST, folder / lut.MANIFEST)
    lut.passives_path(folder, "ss", 27).write_text(lut.passives_path(TABLES, "ss_lowrc", 27).read_text())
    library = lut.Library(folder, SPEC, table_plan=ROOT / "design" / "lut.toml")
    assert library.resistance("res_high_po_0p35", 10, "ss_lowrc", 27) > 0
    with pytest.raises(lut.LutError, match="built for ss with low passives, not for the specification's ss"):
        library.resistance("res_high_po_0p35", 10, "ss", 27)


def test_update_rebuilds_passives_of_another_corner(tmp_path):
    """A passive table of the plan's digest but another passive corner must count as missing, or make lut would call
    the folder up to date while the library refuses it."""
    config = lut.read_config(ROOT / "design" / "lut.toml")
    jobs = [job for job in lut.plan(config, SPEC, "ss", 27) if job[1] is None]
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / lut.MANIFEST).write_text(json.dumps({"kit": "sky130", "plan": "lut.toml", "plan_digest": config["digest"],
                                                   "builder": lut.builder_digest()}))
    target = lut.passives_path(folder, "ss", 27)
    target.parent.mkdir()
    target.write_text(lut.passives_path(TABLES, "ss_lowrc", 27).read_text())
    reason = lut.stale(config, jobs, folder)
    print(reason)
    assert "lacks 1 of the plan's 1 tables" in reason
    target.write_text(lut.passives_path(TABLES, "ss", 27).read_text())
    assert lut.stale(config, jobs, folder) == ""
    target.write_text("{garbled")
    assert "lacks 1" in lut.stale(config, jobs, folder)


def test_size_refuses_tables_of_another_plan(tmp_path, capsys):
    folder = tiny_tables(tmp_path)
    out = tmp_path / "sized.toml"
    assert cli.main(["size", str(ROOT / "design" / "lna.plan.toml"), "--lut", str(folder), "--table-plan",
                     str(ROOT / "design" / "lut.toml"), "--spec", str(SPEC), "--out", str(out)]) == 2
    error = [line for line in capsys.readouterr().err.splitlines() if line.startswith("misgm size")]
    print(error)
    assert len(error) == 1 and "were built from another table plan" in error[0] and "lut.toml" in error[0]
    assert not out.exists()


def test_update_builds_once_and_then_keeps_the_tables(tmp_path):
    spec = one_corner_spec(tmp_path)
    folder = tmp_path / "tables"
    assert lut.build(TINY, spec, folder, workers=1, update=True)[0] == 1
    assert not (tmp_path / "tables.new").exists()
    before = files_of(folder)
    assert lut.build(TINY, spec, folder, workers=1, update=True)[0] == 0
    assert files_of(folder) == before

    # Another plan rebuilds the whole folder
    assert lut.build(TINY_FINE, spec, folder, workers=1, update=True)[0] == 1
    assert lut.read_manifest(folder)["plan_digest"] == lut.read_config(TINY_FINE)["digest"]


def test_make_lut_rebuilds_a_folder_of_another_plan_whatever_its_dates(tmp_path):
    """make lut once said that there was nothing to do for a folder built from another plan after its plan file."""
    spec = one_corner_spec(tmp_path)
    folder = tmp_path / "lut"
    lut.build(TINY, spec, folder, workers=1, update=True)
    (folder / ".built").touch()
    command = ["make", "--no-print-directory", "lut", f"PLAN={TINY_FINE}", f"BUILD={tmp_path}", f"SPEC={spec}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
    assert "holds tables of another table plan" in result.stdout
    assert lut.read_manifest(folder)["plan_digest"] == lut.read_config(TINY_FINE)["digest"]
