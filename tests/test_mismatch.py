"""Mismatch of the kit's continuous cards and the Pelgrom estimate"""

import math
import re
import shutil

import pytest
from conftest import ROOT, load_study

from misgm import kit, mismatch

CASES = ROOT / "tests" / "cases" / "mismatch"
GLOBAL = "continuous/models_global.spice"
FET = "continuous/models_fet.spice"
LIBRARY = "sky130.lib.spice"
LVT_SLOPE = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"

mismatch_check = load_study("mismatch_check")


def kit_copy(tmp_path, monkeypatch, *edits):
    """The cut-down library of tests/cases as the kit's model library, each (file, old, new) edit applied.

    An edit whose new text is None removes the file.
    """
    folder = tmp_path / "combined"
    shutil.copytree(CASES, folder)
    for name, old, new in edits:
        path = folder / name
        if new is None:
            path.unlink()
            continue
        text = path.read_text()
        assert old in text, f"{name} no longer holds {old!r}"
        path.write_text(text.replace(old, new))
    monkeypatch.setattr(kit, "model_library", lambda: folder / LIBRARY)
    print(f"kit copy in {folder}, edits {edits}")
    return folder


def geometry_01v8(length, width):
    """The factor that the nfet_01v8 card applies to its whole VT shift, typed from the card."""
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


# Slopes of the kit's own cards
@pytest.mark.parametrize("model, length, width, fingers, slope", [
    ("nfet_01v8_lvt", 0.15, 3.0, 1, 5.456e-3),
    ("nfet_01v8_lvt", 2.0, 24.0, 1, 5.456e-3),
    ("pfet_01v8", 0.15, 2.0, 1, 5.856e-3),
    ("pfet_01v8_lvt", 2.0, 16.0, 1, 1.089e-2),
    ("pfet_01v8_lvt", 0.35, 4.0, 1, 1.089e-2),
])
def test_kit_values(model, length, width, fingers, slope):
    found = kit.mismatch(model, length, width, fingers)
    print(f"{model} L {length} W {width}: {found}")
    assert found.vth0 == pytest.approx(slope / math.sqrt(length * width), rel=1e-12)
    assert (found.toxe, found.nfactor, found.voff) == (0, 0, 0)


def test_kit_nfet_01v8_geometry():
    found = kit.mismatch("nfet_01v8", 0.15, 3.0)
    print(f"nfet_01v8 L 0.15 W 3: {found.vth0 * 1e3:.4f} mV, geometry factor {geometry_01v8(0.15, 3.0):.4f}")
    assert found.vth0 == pytest.approx(3.356e-3 / math.sqrt(0.45) * geometry_01v8(0.15, 3.0), rel=1e-12)


def test_kit_uses_the_total_width():
    # The card divides by the instance's w, which is the width of all fingers
    one = kit.mismatch("nfet_01v8_lvt", 0.15, 12.0, 1)
    four = kit.mismatch("nfet_01v8_lvt", 0.15, 12.0, 4)
    assert one == four
    assert one.vth0 == pytest.approx(5.456e-3 / math.sqrt(0.15 * 12.0), rel=1e-12)


@pytest.mark.parametrize("model, length", [("nfet_01v8", 0.15), ("pfet_01v8", 0.15), ("pfet_01v8_lvt", 0.35),
                                           ("nfet_01v8_lvt", 8.0), ("nfet_01v8", 100.0)])
def test_kit_is_the_same_in_every_process(model, length):
    values = {process: kit.mismatch(model, length, 4.0, 1, process).vth0 for process in kit.PROCESSES}
    print(f"{model} L {length} W 4: {values}")
    assert len(set(values.values())) == 1 and 0 < values["tt"] < 0.05


# Cut-down cards
def test_cut_down_values(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch)
    assert kit.mismatch("nfet_01v8_lvt", 0.15, 2.0).vth0 == pytest.approx(5e-3 / math.sqrt(0.3), rel=1e-12)
    assert kit.mismatch("pfet_01v8_lvt", 0.35, 4.0).vth0 == pytest.approx(1e-2 / math.sqrt(1.4), rel=1e-12)
    assert kit.mismatch("nfet_01v8", 0.15, 2.0).vth0 == pytest.approx(
        4e-3 / math.sqrt(0.3) * geometry_01v8(0.15, 2.0), rel=1e-12)


def test_cut_down_mismatch_factor_of_the_section(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch)
    typical = kit.mismatch("nfet_01v8_lvt", 0.15, 2.0, 1, "tt")
    fast = kit.mismatch("nfet_01v8_lvt", 0.15, 2.0, 1, "ff")
    assert fast.vth0 == pytest.approx(2 * typical.vth0, rel=1e-12)


@pytest.mark.parametrize("old, new", [
    ("+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor", "-sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor"),
    ("AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "AGAUSS(0,1.0,1)/sqrt(l*w)}"),
    ("AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "AGAUSS(0.1,1.0,1)/sqrt(l*w*mult)}"),
    ("AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "AGAUSS(0,2.0,2)/sqrt(l*w*mult)}"),
])
def test_cut_down_equivalent_terms(tmp_path, monkeypatch, old, new):
    kit_copy(tmp_path, monkeypatch, (FET, old, new))
    assert kit.mismatch("nfet_01v8_lvt", 0.15, 2.0).vth0 == pytest.approx(5e-3 / math.sqrt(0.3), rel=1e-12)


def test_cut_down_half_sigma(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, (FET, "AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "AGAUSS(0,1.0,2)/sqrt(l*w*mult)}"))
    assert kit.mismatch("nfet_01v8_lvt", 0.15, 2.0).vth0 == pytest.approx(2.5e-3 / math.sqrt(0.3), rel=1e-12)


# Refusals
@pytest.mark.parametrize("model, length, width, fingers, process, message", [
    ("nfet_nokit", 0.15, 3.0, 1, "tt", "not a device misgm draws"),
    ("res_high_po_0p35", 1.0, 3.0, 1, "tt", "not a transistor"),
    ("cap_mim_m3_1", 1.0, 3.0, 1, "tt", "not a transistor"),
    ("nfet_01v8_lvt", 0.1499, 3.0, 1, "tt", "no model at L = 0.1499"),
    ("nfet_01v8_lvt", 8.0001, 3.0, 1, "tt", "no model at L = 8.0001"),
    ("pfet_01v8_lvt", 0.3499, 3.0, 1, "tt", "no model at L = 0.3499"),
    ("nfet_01v8", 100.001, 3.0, 1, "tt", "no model at L = 100.001"),
    ("nfet_01v8_lvt", "0.15", 3.0, 1, "tt", "needs its length as a number"),
    ("nfet_01v8_lvt", 0.15, 0.0, 1, "tt", "positive width"),
    ("nfet_01v8_lvt", 0.15, -3.0, 1, "tt", "positive width"),
    ("nfet_01v8_lvt", 0.15, True, 1, "tt", "positive width"),
    ("nfet_01v8_lvt", 0.15, 3.0, 0, "tt", "whole number of fingers"),
    ("nfet_01v8_lvt", 0.15, 3.0, 1.5, "tt", "whole number of fingers"),
    ("nfet_01v8_lvt", 0.15, 3.0, True, "tt", "whole number of fingers"),
    ("nfet_01v8_lvt", 0.15, 3.0, 1, "xx", "process 'xx'"),
    ("nfet_01v8_lvt", 0.15, 3.0, 1, "tt_mm", "process 'tt_mm'"),
])
def test_refused_devices(model, length, width, fingers, process, message):
    with pytest.raises(kit.KitError, match=message):
        kit.mismatch(model, length, width, fingers, process)


LVT_TERM = f"+{LVT_SLOPE}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"


@pytest.mark.parametrize("edit, message", [
    ((LIBRARY, "", None), "no model library"),
    ((FET, "", None), "no model file"),
    ((GLOBAL, "", None), "no model file"),
    ((LIBRARY, ".lib tt\n", ".lib typical\n"), "has no section tt"),
    ((LIBRARY, ".param mismatch_factor=1\n", ""), "scaled by mismatch_factor, which the kit does not define"),
    ((GLOBAL, "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.000e-03 ;  Nmos LowVt VT\n", ""),
     f"scaled by {LVT_SLOPE}, which the kit does not define"),
    ((GLOBAL, "= 5.000e-03 ;", "= 5.000e-03 volts ;"), "cannot read '.param"),
    ((GLOBAL, "= 5.000e-03 ;", "= {5.000e-03*} ;"), "cannot parse"),
    ((FET, ".subckt  sky130_fd_pr__nfet_01v8_lvt ", ".subckt  sky130_fd_pr__nfet_01v8_nokit "),
     "has no subcircuit sky130_fd_pr__nfet_01v8_lvt"),
    ((FET, "Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model",
      "Mextra d g s b nlowvt_model\nMsky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model"), "holds 2 transistors"),
    ((FET, "+ delvto = {swx_vth*(0.020", "+ shift = {swx_vth*(0.020"), "has no delvto"),
    ((FET, "AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "AGAUSS(0,1.0,1)/sqrt(l*w*mult)+}"), "cannot parse"),
    ((FET, LVT_TERM, ""), "holds 0 Gaussian draws"),
    ((FET, LVT_TERM, LVT_TERM + LVT_TERM), "holds 2 Gaussian draws"),
    ((FET, LVT_TERM, LVT_TERM.replace("mult)", "mult)*AGAUSS(0,1.0,1)")), "is not linear in the draw"),
    ((FET, LVT_TERM, LVT_TERM.replace("AGAUSS(0,1.0,1)", "AGAUSS(0,1.0,0)")), "cannot evaluate agauss"),
    ((FET, LVT_TERM, LVT_TERM.replace("AGAUSS(0,1.0,1)", "GAUSS(0,1.0,1)")), "cannot evaluate gauss"),
    ((FET, LVT_TERM, LVT_TERM.replace("AGAUSS(0,1.0,1)", "AGAUSS(0,1.0)")), "cannot evaluate agauss"),
    ((FET, LVT_TERM, LVT_TERM.replace("AGAUSS(0,1.0,1)", "AGAUSS(0,spread,1)")), "cannot evaluate agauss"),
    ((FET, LVT_TERM, LVT_TERM.replace("mult)", "mult-l*w*2)")), "cannot evaluate sqrt"),
    ((FET, LVT_TERM, LVT_TERM.replace("/sqrt(l*w*mult)", "/(l-0.15)")), "cannot divide by"),
    ((FET, LVT_TERM, LVT_TERM.replace("/sqrt(l*w*mult)", "/sqrt(l*w*mult)/sigma_scale")), "cannot divide by"),
    ((FET, "+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt+", "+ swx_vth = {swx_vth+"),
     "swx_vth is defined through itself"),
])
def test_refused_kit_files(tmp_path, monkeypatch, edit, message):
    kit_copy(tmp_path, monkeypatch, edit)
    with pytest.raises(kit.KitError, match=re.escape(message)):
        kit.mismatch("nfet_01v8_lvt", 0.15, 2.0)


@pytest.mark.parametrize("model, edit, message", [
    ("pfet_01v8", None, "has no subcircuit sky130_fd_pr__pfet_01v8"),
    ("nfet_01v8", ("(0.008*8/l+0.992)", "(0.008*8/l+sw_geometry)"), "scaled by sw_geometry, which the kit does not"),
    ("nfet_01v8", ("+ swx_vth = {", "+ swx_vt = {"), "holds 0 Gaussian draws"),
])
def test_refused_cut_down_devices(tmp_path, monkeypatch, model, edit, message):
    kit_copy(tmp_path, monkeypatch, *([(FET, *edit)] if edit else []))
    with pytest.raises(kit.KitError, match=re.escape(message)):
        kit.mismatch(model, 0.15, 2.0)


def test_model_file_without_subcircuits(tmp_path, monkeypatch):
    folder = kit_copy(tmp_path, monkeypatch)
    (folder / FET).write_text("* no subcircuit\n.param a = 1\n")
    with pytest.raises(kit.KitError, match="defines no subcircuit"):
        kit.mismatch("nfet_01v8_lvt", 0.15, 2.0)


# Expressions
@pytest.mark.parametrize("expression, value, draw", [
    ("2*(1+agauss(0,3,1.5))/sqrt(4)", 1.0, 2.0),
    ("-a*agauss(0,1,1) + b", 3.0, -2.0),
    ("+agauss(1,1,4)*a/b", 2.0 / 3.0, 0.5 / 3.0),
    ("a - b", -1.0, 0.0),
])
def test_expression_draws(expression, value, draw):
    found = kit.evaluate(expression, {"a": "2", "b": "1+a"})
    print(f"{expression}: {found}")
    assert found[:2] == pytest.approx((value, draw), rel=1e-12)


def test_unknown_names_off_the_draw_are_kept():
    value, draw, draws = kit.evaluate("corner*3 + 2*agauss(0,1,1)", {})
    assert (value, draw, len(draws)) == ("corner", 2.0, 1)


# Pelgrom estimate
def device(vth0, toxe):
    return kit.Mismatch(model="nfet_01v8_lvt", vth0=vth0, toxe=toxe, nfactor=0.0, voff=0.0)


def test_current_sigma_by_hand():
    # 15 / V times 8 mV is 12 %, and 0.5 % of toxe adds in quadrature
    assert mismatch.current_sigma(15.0, device(8e-3, 5e-3)) == pytest.approx(0.1201041, rel=1e-6)
    assert mismatch.current_sigma(20.0, device(1e-3, 0.0)) == pytest.approx(0.02, rel=1e-12)


def test_current_sigma_of_the_kit_device():
    found = kit.mismatch("nfet_01v8_lvt", 0.15, 3.0)
    assert mismatch.current_sigma(15.0, found) == pytest.approx(15 * 5.456e-3 / math.sqrt(0.45), rel=1e-12)


@pytest.mark.parametrize("first, second", [((8e-3, 5e-3), (4e-3, 1e-3)), ((4e-3, 1e-3), (8e-3, 5e-3))])
def test_pair_sigma_in_both_orders(first, second):
    spread = mismatch.pair_sigma(15.0, device(*first), device(*second))
    assert spread == pytest.approx(math.hypot(0.1201041, math.hypot(0.06, 1e-3)), rel=1e-6)


def test_pair_sigma_of_equal_devices():
    one = device(8e-3, 5e-3)
    assert mismatch.pair_sigma(15.0, one, one) == pytest.approx(math.sqrt(2) * 0.1201041, rel=1e-6)


@pytest.mark.parametrize("gm_id, vth0, toxe", [
    (0.0, 8e-3, 5e-3), (-15.0, 8e-3, 5e-3), (math.nan, 8e-3, 5e-3), (math.inf, 8e-3, 5e-3), (True, 8e-3, 5e-3),
    ("15", 8e-3, 5e-3), (15.0, -8e-3, 5e-3), (15.0, 8e-3, -5e-3), (15.0, math.nan, 5e-3), (15.0, 8e-3, None),
])
def test_current_sigma_refusals(gm_id, vth0, toxe):
    with pytest.raises(mismatch.MismatchError):
        mismatch.current_sigma(gm_id, device(vth0, toxe))


def test_current_sigma_needs_a_mismatch():
    with pytest.raises(mismatch.MismatchError, match="not a device mismatch"):
        mismatch.current_sigma(15.0, {"vth0": 8e-3, "toxe": 5e-3})


# Monte Carlo check
def rows(output):
    """{device: (kit sigma(VT), sampled sigma(delvto), ratio, sampled sigma(ID)/ID, estimate, ratio, verdict)}."""
    found = {}
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 11 and cells[0].split()[0] in mismatch_check.DEVICES:
            millivolts = [float(cell.removesuffix(" mV")) / 1e3 for cell in cells[4:6]]
            percents = [float(cell.rstrip("%")) / 100 for cell in cells[7:9]]
            found[cells[0].split()[0]] = (*millivolts, float(cells[6]), *percents, float(cells[9]), cells[10])
    return found


def test_monte_carlo_against_the_kit_and_the_estimate(tmp_path, capsys):
    mismatch_check.study(["--out", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    table = rows(output)
    assert set(table) == set(mismatch_check.DEVICES)
    for name, (threshold, sampled_threshold, threshold_ratio, sampled, expected, ratio, verdict) in table.items():
        assert abs(sampled_threshold / threshold - 1) <= mismatch_check.TOLERANCE, name
        assert abs(sampled / expected - 1) <= mismatch_check.TOLERANCE, name
        assert (threshold_ratio, ratio) == pytest.approx((sampled_threshold / threshold, sampled / expected), abs=0.01)
        assert verdict == "within 30%"
    assert table["nfet_01v8_lvt"][0] == pytest.approx(5.456e-3 / math.sqrt(0.45), abs=5e-6)

    # Every instance drew its own mismatch
    deck = (tmp_path / "pfet_01v8" / "run.sp").read_text()
    assert ".param mc_mm_switch=1" in deck and ".option seed=2" in deck
    assert len(re.findall(r"(?m)^X\d+ d\d+ g 0 0 ", deck)) == 40
    draws = mismatch_check.spice.parse((tmp_path / "pfet_01v8" / "run.log").read_text())
    assert len({draws[f"dv{index}"] for index in range(40)}) == 40


def test_monte_carlo_far_from_the_estimate_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mismatch_check.mismatch, "current_sigma", lambda gm_id, found: 2 * gm_id * found.vth0)
    with pytest.raises(mismatch_check.project.StudyError, match=r"more than 30%: nfet_01v8_lvt \(\d\.\d\d, 0\.\d\d\)"):
        mismatch_check.study(["--device", "nfet_01v8_lvt", "--out", str(tmp_path)])
    print(capsys.readouterr().out)


def test_monte_carlo_far_from_the_kit_fails(tmp_path, monkeypatch, capsys):
    original = kit.mismatch

    def doubled(*arguments):
        found = original(*arguments)
        return kit.Mismatch(found.model, 2 * found.vth0, 0.0, 0.0, 0.0)

    monkeypatch.setattr(mismatch_check.kit, "mismatch", doubled)
    monkeypatch.setattr(mismatch_check.mismatch, "current_sigma", lambda gm_id, found: gm_id * found.vth0 / 2)
    with pytest.raises(mismatch_check.project.StudyError, match=r"more than 30%: pfet_01v8 \(0\.\d\d, [01]\.\d\d\)"):
        mismatch_check.study(["--device", "pfet_01v8", "--out", str(tmp_path)])
    print(capsys.readouterr().out)


def test_pmos_deck_sits_below_ground(typical):
    deck, names = mismatch_check.deck("pfet_01v8", typical, 27, 3, 5, 0.6)
    print(deck[-700:])
    assert names == ["id0", "id1", "id2", "dv0", "dv1", "dv2"]
    assert "Vg 0 g dc 0.75" in deck and "Vd 0 d dc 0.6" in deck and ".option seed=5" in deck
    assert "let dv2 = @m.x2.msky130_fd_pr__pfet_01v8[delvto]" in deck
    assert ".option seed=1\n" not in deck


def test_sample_sigma_refuses_a_dead_device():
    assert mismatch_check.sample_sigma([1.0, 3.0], "run") == pytest.approx(math.sqrt(2) / 2)
    with pytest.raises(mismatch_check.spice.SpiceError):
        mismatch_check.sample_sigma([1e-6, 0.0], "run")
    with pytest.raises(mismatch_check.spice.SpiceError):
        mismatch_check.sample_sigma([1e-6], "run")


@pytest.mark.parametrize("old, new", [("[delvto]", "[nokit]"), ("@m.x1.", "@m.x9.")])
def test_unknown_draw_vector_fails(tmp_path, monkeypatch, old, new):
    original = mismatch_check.deck

    def edited(*arguments):
        text, names = original(*arguments)
        assert old in text
        return text.replace(old, new), names

    monkeypatch.setattr(mismatch_check, "deck", edited)
    with pytest.raises(mismatch_check.spice.SpiceError):
        mismatch_check.study(["--device", "nfet_01v8_lvt", "--samples", "2", "--out", str(tmp_path)])
    print((tmp_path / "nfet_01v8_lvt" / "run.log").read_text()[-400:])


def test_header_without_a_seed_line_fails(typical, monkeypatch):
    monkeypatch.setattr(mismatch_check.spice, "header", lambda corner, temp: "* title\n.temp 27\n")
    with pytest.raises(mismatch_check.project.StudyError, match="seed"):
        mismatch_check.models(typical, 27, 3)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(mismatch_check.lut.LutError, match="no table"):
        mismatch_check.study(["--device", "pfet_01v8", "--lut", str(tmp_path / "absent"), "--out", str(tmp_path)])
    assert not (tmp_path / "pfet_01v8").exists()
