"""Corners and model cards from the specification"""

import math

import pytest
from conftest import SPEC

from misgm import kit


def test_specification_corners():
    corners, temps = kit.corners(SPEC)
    passives = {corner["name"]: kit.passives(corner) for corner in corners}
    print(f"corners {passives}, temperatures {temps}")
    assert passives == {"tt": "typ", "ss": "high", "ff": "low", "ss_lowrc": "low", "ff_highrc": "high"}
    assert temps == [-40, 27, 85]


def limits(tmp_path, corner, kit_name="sky130"):
    path = tmp_path / "limits.toml"
    path.write_text(f'kit = "{kit_name}"\n[[corner]]\n{corner}\n'
                    '[[spec]]\nname = "gain"\nat = {temp = [27]}\n')
    return path


@pytest.mark.parametrize("corner, message", [
    ('name = "mixed"\nprocess = "ss"\nvdd = 1.2\nres = "low"\ncap = "high"', "must both be low or both high"),
    ('name = "odd"\nprocess = "ss"\nvdd = 1.2\nres = "mid"\ncap = "mid"', "must both be low or both high"),
    ('name = "nosupply"\nprocess = "ss"', "needs a process and a supply"),
    ('name = "noprocess"\nprocess = "xx"\nvdd = 1.2', "needs a process and a supply"),
])
def test_corner_refused(tmp_path, corner, message):
    with pytest.raises(kit.KitError, match=message):
        kit.corners(limits(tmp_path, corner))


def test_unknown_kit_refused(tmp_path):
    with pytest.raises(kit.KitError, match="kit 'nokit' is not on this machine"):
        kit.corners(limits(tmp_path, 'name = "tt"\nprocess = "tt"\nvdd = 1.2', "nokit"))


def test_missing_specification(tmp_path):
    with pytest.raises(kit.KitError, match="no specification"):
        kit.corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("passives, expected", [("high", "res_high__cap_high"), ("low", "res_low__cap_low")])
def test_passive_corner_swapped_in(passives, expected):
    lines = kit.model_lines("ss", passives)
    assert any(expected in line for line in lines)
    assert not any("res_typical" in line or "res_nom" in line for line in lines)


def test_unknown_process_refused():
    with pytest.raises(kit.KitError, match="no section xx"):
        kit.model_lines("xx")


def test_resistor_mismatch_by_hand():
    # The cards' slope of 2.06 % um over sqrt(w l), for 0.35 x 10 um
    assert kit.resistor_mismatch("res_high_po_0p35", 10.0) == pytest.approx(0.0206 / math.sqrt(3.5), rel=1e-9)
    assert kit.resistor_mismatch("res_high_po_2p85", 10.0) < kit.resistor_mismatch("res_high_po_0p35", 10.0)


@pytest.mark.parametrize("model, length", [("nfet_01v8_lvt", 2.0), ("res_high_po_0p35", 0.1), ("res_nokit", 5.0)])
def test_resistor_mismatch_refuses_what_is_no_resistor(model, length):
    with pytest.raises(kit.KitError):
        kit.resistor_mismatch(model, length)
