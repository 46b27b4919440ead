"""Mismatch slopes from the kit's binned cards and the Pelgrom estimate"""

import math
import re

import pytest
from conftest import ROOT, load_study

from misgm import kit, mismatch

CASES = ROOT / "tests" / "cases" / "mismatch"
LVT = kit.PREFIX + "nfet_01v8_lvt__"
CARDS = f"{LVT}tt.pm3.spice"
SLOPES = f"{LVT}mismatch.corner.spice"

mismatch_check = load_study("mismatch_check")


def kit_copy(tmp_path, monkeypatch, cards=None, slopes=None):
    """A PDK_ROOT holding only the cut-down nfet_01v8_lvt cards and slopes of tests/cases, each edit applied."""
    folder = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    folder.mkdir(parents=True)
    for name, edit in ((CARDS, cards), (SLOPES, slopes)):
        text = (CASES / name).read_text()
        if edit == "missing":
            continue
        if edit:
            assert edit[0] in text, f"{name} no longer holds {edit[0]!r}"
            text = text.replace(*edit)
        (folder / name).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    print(f"kit copy in {folder}: {sorted(path.name for path in folder.iterdir())}")
    return folder


# Slopes of the kit's own cards
def test_known_bin_of_the_kit():
    found = kit.mismatch("nfet_01v8_lvt", 0.15, 3.0)
    print(found)
    assert found.card == f"{LVT}model.39"
    assert found.slopes["vth0"] == f"{LVT}vth0_slope1"
    assert found.vth0 == pytest.approx(5.456e-3 / math.sqrt(0.45), rel=1e-12)
    assert found.toxe == pytest.approx(2.443e-3 / math.sqrt(0.45), rel=1e-12)
    assert found.nfactor == 0 and found.voff == 0


# Each pair lies either side of one edge, the first exactly on it; ngspice 45 binds the same cards
@pytest.mark.parametrize("length, width, card, slope", [
    (0.18, 12.0, "model.6", "vth0_slope1"),
    (0.1795, 12.0, "model.7", "vth0_slope2"),
    (0.15, 7.0, "model.7", "vth0_slope2"),
    (0.15, 6.9995, "model.15", "vth0_slope1"),
])
def test_kit_bin_edges(length, width, card, slope):
    found = kit.mismatch("nfet_01v8_lvt", length, width)
    print(f"L {length} W {width}: {found.card} {found.slopes['vth0']} {found.vth0:.4g} V")
    assert (found.card, found.slopes["vth0"]) == (LVT + card, LVT + slope)
    value = {"vth0_slope1": 5.456e-3, "vth0_slope2": 7.456e-3}[slope]
    assert found.vth0 == pytest.approx(value / math.sqrt(length * width), rel=1e-12)


@pytest.mark.parametrize("fingers, card, slope", [(1, "model.7", 7.456e-3), (2, "model.15", 5.456e-3)])
def test_kit_bins_on_the_finger_width(fingers, card, slope):
    found = kit.mismatch("nfet_01v8_lvt", 0.15, 12.0, fingers)
    print(f"12 um in {fingers} finger(s): {found.card}")
    assert found.card == LVT + card
    assert found.vth0 == pytest.approx(slope / math.sqrt(0.15 * 12.0), rel=1e-12)


@pytest.mark.parametrize("model, length", [("nfet_01v8", 0.15), ("pfet_01v8", 0.15), ("pfet_01v8_lvt", 0.35),
                                           ("nfet_01v8_lvt", 8.0)])
@pytest.mark.parametrize("process", kit.PROCESSES)
def test_every_device_and_process_reads(model, length, process):
    found = kit.mismatch(model, length, 4.0, 1, process)
    assert 0 < found.vth0 < 0.05 and 0 < found.toxe < 0.05


# Slopes of the cut-down cards
def test_cut_down_cards(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch)
    upper = kit.mismatch("nfet_01v8_lvt", 0.18, 2.0)
    assert upper.card == f"{LVT}model.0"
    assert (upper.vth0, upper.toxe, upper.voff, upper.nfactor) == pytest.approx(
        (5e-3 / 0.6, 2e-3 / 0.6, 4e-3 / 0.6, 0), rel=1e-12)

    # The second card draws with AGAUSS(0, 1, 2), half a unit sigma
    lower = kit.mismatch("nfet_01v8_lvt", 0.17, 2.0)
    assert lower.card == f"{LVT}model.1"
    assert (lower.vth0, lower.nfactor, lower.voff) == pytest.approx(
        (0.5 * 8e-3 / math.sqrt(0.34), 0.05 / math.sqrt(0.34), 0), rel=1e-12)


@pytest.mark.parametrize("length, width, fingers, card", [
    (0.15, 1.65, 1, "model.1"),
    (0.15, 5.8, 2, "model.1"),
    (0.2, 2.99, 1, "model.0"),
])
def test_cut_down_cards_inside(tmp_path, monkeypatch, length, width, fingers, card):
    kit_copy(tmp_path, monkeypatch)
    found = kit.mismatch("nfet_01v8_lvt", length, width, fingers)
    assert found.card == LVT + card
    assert found.toxe == pytest.approx(2e-3 / math.sqrt(length * width), rel=1e-12)


@pytest.mark.parametrize("length, width, fingers", [
    (0.25, 2.0, 1),
    (0.15, 3.0, 1),
    (0.15, 6.0, 2),
    (0.15, 1.6499, 1),
])
def test_cut_down_cards_outside(tmp_path, monkeypatch, length, width, fingers):
    kit_copy(tmp_path, monkeypatch)
    with pytest.raises(kit.KitError, match="has no bin"):
        kit.mismatch("nfet_01v8_lvt", length, width, fingers)


# Refusals
@pytest.mark.parametrize("model, length, width, fingers, process, message", [
    ("nfet_nokit", 0.15, 3.0, 1, "tt", "not a device misgm draws"),
    ("res_high_po_0p35", 1.0, 3.0, 1, "tt", "not a transistor"),
    ("cap_mim_m3_1", 1.0, 3.0, 1, "tt", "not a transistor"),
    ("nfet_01v8_lvt", 0.14, 3.0, 1, "tt", "no model at L = 0.14"),
    ("nfet_01v8_lvt", 8.01, 3.0, 1, "tt", "no model at L = 8.01"),
    ("pfet_01v8_lvt", 0.3, 3.0, 1, "tt", "no model at L = 0.3"),
    ("nfet_01v8_lvt", "0.15", 3.0, 1, "tt", "needs its length as a number"),
    ("nfet_01v8_lvt", 0.15, 0.0, 1, "tt", "positive width"),
    ("nfet_01v8_lvt", 0.15, True, 1, "tt", "positive width"),
    ("nfet_01v8_lvt", 0.15, 3.0, 0, "tt", "whole number of fingers"),
    ("nfet_01v8_lvt", 0.15, 3.0, 1.5, "tt", "whole number of fingers"),
    ("nfet_01v8_lvt", 0.15, 3.0, 1, "xx", "process 'xx'"),
    ("nfet_01v8_lvt", 0.15, 0.4, 1, "tt", "has no bin"),
    ("nfet_01v8", 100.0, 3.0, 1, "tt", "has no bin"),
    ("nfet_01v8_lvt", 0.15, 200.0, 2, "tt", "has no bin"),
])
def test_refused_devices(model, length, width, fingers, process, message):
    with pytest.raises(kit.KitError, match=message):
        kit.mismatch(model, length, width, fingers, process)


@pytest.mark.parametrize("cards, slopes, message", [
    ("missing", None, "no model file"),
    (None, "missing", "no mismatch file"),
    (None, ("vth0_slope2=8.0e-03", "vth0_slope2=8.0e-03 volts"), "cannot read"),
    (None, ("vth0_slope2=8.0e-03", "vth0_slope2="), "cannot read"),
    (None, ("vth0_slope2=8.0e-03", "vth0_slope3=8.0e-03"), "uses sky130_fd_pr__nfet_01v8_lvt__vth0_slope2, which"),
    (("vth0_slope2/sqrt(l*w*mult)", "vth0_slope2/sqrt(l*w)"), None, "cannot read the mismatch term of vth0"),
    (("AGAUSS(0,1.0,2)", "AGAUSS(0.1,1.0,2)"), None, "cannot read the mismatch term of vth0"),
    (("+ level = 54.0\n+ toxe", "+ level = 54.0\n+ u0 = {0.03+MC_MM_SWITCH*AGAUSS(0,1.0,1)*0.001}\n+ toxe"), None,
     "varies u0"),
    (("+ nfactor = {", "+ nfactor = '"), None, "outside braces"),
    (("lmin = 1.5e-07 ", ""), None, "has no lmin, lmax, wmin and wmax"),
    (("+ vth0 = {2.499593467e-01+MC_MM_SWITCH*AGAUSS(0,1.0,2)*(sky130_fd_pr__nfet_01v8_lvt__vth0_slope2/"
      "sqrt(l*w*mult))}", "+ vth0 = 2.499593467e-01"), None, "no mismatch term on vth0"),
])
def test_refused_kit_files(tmp_path, monkeypatch, cards, slopes, message):
    kit_copy(tmp_path, monkeypatch, cards, slopes)
    with pytest.raises(kit.KitError, match=message):
        kit.mismatch("nfet_01v8_lvt", 0.17, 2.0)


# Pelgrom estimate
def device(vth0, toxe):
    return kit.Mismatch(model="nfet_01v8_lvt", card="hand", vth0=vth0, toxe=toxe, nfactor=0.0, voff=0.0, slopes={})


def test_current_sigma_by_hand():
    # 15 / V times 8 mV is 12 %, and 0.5 % of toxe adds in quadrature
    assert mismatch.current_sigma(15.0, device(8e-3, 5e-3)) == pytest.approx(0.1201041, rel=1e-6)
    assert mismatch.current_sigma(20.0, device(1e-3, 0.0)) == pytest.approx(0.02, rel=1e-12)


def test_current_sigma_of_the_kit_device():
    found = kit.mismatch("nfet_01v8_lvt", 0.15, 3.0)
    assert mismatch.current_sigma(15.0, found) == pytest.approx(math.hypot(15 * found.vth0, found.toxe))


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
    """{(device, cards): (ngspice sigma, estimate, ratio, verdict)} of the printed table."""
    found = {}
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 9 and cells[1] in mismatch_check.LIBRARIES:
            found[cells[0].split()[0], cells[1]] = (float(cells[5].rstrip("%")) / 100,
                                                    float(cells[6].rstrip("%")) / 100, float(cells[7]), cells[8])
    return found


def test_monte_carlo_against_the_estimate(tmp_path, capsys):
    mismatch_check.study(["--device", "nfet_01v8_lvt", "--out", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    table = rows(output)
    assert set(table) == {("nfet_01v8_lvt", "combined"), ("nfet_01v8_lvt", "binned")}

    # At this size the two model sets share a VT slope, so both runs must agree with the estimate
    for name, (sampled, expected, ratio, verdict) in table.items():
        assert abs(sampled / expected - 1) <= mismatch_check.TOLERANCE, name
        assert ratio == pytest.approx(sampled / expected, abs=0.01)
    assert table["nfet_01v8_lvt", "binned"][3] == "within 30%"
    assert table["nfet_01v8_lvt", "combined"][3] == "not judged"

    # Every instance drew its own mismatch
    deck = (tmp_path / "nfet_01v8_lvt_binned" / "run.sp").read_text()
    assert ".param mc_mm_switch=1" in deck and ".option seed=2" in deck
    assert len(re.findall(r"(?m)^X\d+ d\d+ g 0 0 ", deck)) == 40


def test_monte_carlo_far_from_the_estimate_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mismatch_check, "JUDGED", "combined")
    monkeypatch.setattr(mismatch_check.mismatch, "current_sigma", lambda gm_id, found: 2 * gm_id * found.vth0)
    with pytest.raises(mismatch_check.project.StudyError, match="differ by more than 30%: nfet_01v8_lvt"):
        mismatch_check.study(["--device", "nfet_01v8_lvt", "--library", "combined", "--out", str(tmp_path)])
    print(capsys.readouterr().out)


def test_pmos_deck_sits_below_ground(typical):
    deck, names = mismatch_check.deck("pfet_01v8", typical, 27, "combined", 3, 5, 0.6)
    print(deck[-600:])
    assert names == ["id0", "id1", "id2"]
    assert "Vg 0 g dc 0.75" in deck and "Vd 0 d dc 0.6" in deck and ".option seed=5" in deck
    assert ".option seed=1\n" not in deck


def test_sample_sigma_refuses_a_dead_device():
    assert mismatch_check.sample_sigma([1.0, 3.0], "run") == pytest.approx(math.sqrt(2) / 2)
    with pytest.raises(mismatch_check.spice.SpiceError):
        mismatch_check.sample_sigma([1e-6, 0.0], "run")
    with pytest.raises(mismatch_check.spice.SpiceError):
        mismatch_check.sample_sigma([1e-6], "run")


def test_header_without_a_seed_line_fails(typical, monkeypatch):
    monkeypatch.setattr(mismatch_check.spice, "header", lambda corner, temp: "* title\n.temp 27\n")
    with pytest.raises(mismatch_check.project.StudyError, match="seed"):
        mismatch_check.models(typical, 27, "combined", 3)


def test_missing_binned_library_fails(typical, tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no binned model library"):
        mismatch_check.models(typical, 27, "binned", 3)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(mismatch_check.lut.LutError, match="no table"):
        mismatch_check.study(["--device", "pfet_01v8", "--lut", str(tmp_path / "absent"), "--out", str(tmp_path)])
    assert not (tmp_path / "pfet_01v8_combined").exists()
