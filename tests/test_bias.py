"""Bias block from the tables: sizing rules, feeds and refusals"""

import copy
import shutil

import pytest
from conftest import ROOT, SPEC, TABLES

from misgm import bias, kit, lut, reference, sizes



@pytest.fixture(scope="module")
def checked():
    templates = [ROOT / "templates" / name for name in ("lna.spice.j2", "lna_bias.spice.j2", "dut.spice.j2")]
    return sizes.read(ROOT / "design" / "lna.sizes.toml", templates)


# Copies of whole fingers trimmed to the current

def test_copy_trims_its_finger_width():
    section = bias.copy_section("pfet_01v8_lvt", 4.0, 8.0, 8 / 2e-6, 10.35e-6)
    print(section)
    assert section["nf"] == 41 and section["w"] * section["nf"] == pytest.approx(8.0 * 8 * 10.35 / 2, rel=2e-3)


@pytest.mark.parametrize("finger, passes", [(0.43, True), (0.41, False), (99.9, True), (100.1, False)])
def test_copy_finger_just_inside_and_past_the_kit(finger, passes):
    # One finger for 1 A at 1 finger per A, so the finger keeps the width asked for
    if passes:
        assert bias.copy_section("nfet_01v8_lvt", 2.0, finger, 1.0, 1.0)["w"] == pytest.approx(finger)
    else:
        with pytest.raises(bias.BiasError, match="outside the kit"):
            bias.copy_section("nfet_01v8_lvt", 2.0, finger, 1.0, 1.0)


def test_resistor_too_short_refused(library):
    values = library.coefficients("res_high_po_0p35", "tt", 27)
    shortest = values["end"] + kit.SHORTEST_RESISTOR * values["per_um"]
    assert bias.resistor_length(library, "res_high_po_0p35", shortest * 1.01) >= kit.SHORTEST_RESISTOR
    with pytest.raises(bias.BiasError, match="cannot make"):
        bias.resistor_length(library, "res_high_po_0p35", shortest * 0.99)


# Start-up detector against the pull-up

@pytest.mark.parametrize("margin", [2.0, 8.0])
def test_detector_carries_its_margin(plan, library, margin):
    changed = copy.deepcopy(plan)
    changed["block"]["detector_margin"] = margin
    choice, length, copies = bias.core_and_detector(changed, library)
    supply = changed["block"]["highest_supply"]
    pull = changed["startup_pullup"]
    worst = max(library.table(pull["model"], corner, temp, pull["w"]).current(pull["l"], supply, supply) * pull["w"]
                / reference.current(library, choice, length, corner, temp, supply)
                for corner in library.corners for temp in library.temps)
    print(f"margin {margin}: {copies} unit copies, worst pull-up over reference {worst:.3f}")
    assert copies >= margin * worst > copies - 1


# Feeds of the committed block

def test_feeds_follow_the_drain_voltage(checked, library):
    block = bias.Block(checked, library)
    diode = block.feeds("tt", 27, 1.2)
    low = block.feeds("tt", 27, 1.2, {"ibcg": 1.2 - diode.voltages["gp"] + 0.2, "ibbst": 0.1})
    high = block.feeds("tt", 27, 1.2, {"ibcg": 0.3, "ibbst": 0.8})
    print(f"cg {low.cg * 1e6:.3f} / {high.cg * 1e6:.3f} uA, boost {low.boost * 1e6:.3f} / {high.boost * 1e6:.3f} uA")
    assert low.cg < high.cg and low.boost < high.boost
    assert low.reference == high.reference == diode.reference


def test_test_ratio_spread_adds_its_pairs(checked, library):
    block = bias.Block(checked, library)
    whole = block.sigma_test_ratio("tt", 27, 1.2)
    cg = block.sigma_copy("cg", "tt", 27, 1.2)
    print(f"ITEST over IREF {whole:.4f}, CG feed {cg:.4f}")
    assert 0.005 < whole < 0.1 and 0.002 < cg < 0.1


def test_missing_table_fails(checked, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES / "passives", folder / "passives")
    shutil.copytree(TABLES / "nfet_01v8_lvt", folder / "nfet_01v8_lvt")
    shutil.copy(TABLES / lut.MANIFEST, folder / lut.MANIFEST)
    block = bias.Block(checked, lut.Library(folder, SPEC))
    with pytest.raises(Exception) as caught:
        block.feeds("tt", 27, 1.2)
    print(caught.value)
    assert isinstance(caught.value, (bias.BiasError, reference.ReferenceModelError, lut.LutError))
    assert "pfet_01v8_lvt" in str(caught.value)


def test_diode_past_the_table_fails(checked, library):
    with pytest.raises(bias.BiasError, match="cannot carry"):
        bias.Block(checked, library).diode("reference_unit", 1.0, "tt", 27)
