"""Reference model: hand figure, ngspice ratios, senses and refusals"""

import dataclasses
import math

import pytest
from conftest import SPEC, load_study

from misgm import MisgmError, kit, lut, reference, sizing, spice

ELECTRON = 1.602176634e-19

reference_scaling = load_study("reference_scaling")
project = reference_scaling.project


@pytest.fixture(scope="module")
def length(library):
    found = reference.resistor_length(library, reference.Reference())
    print(f"reference: resistor {found} um")
    return found


@pytest.fixture(scope="module")
def factors(library):
    found = reference.scaling(library, reference.Reference())
    print("reference: " + ", ".join(f"{name} {temp} C {value:.4f}" for (name, temp), value in found.items()))
    return found


def replace(**changes):
    return dataclasses.replace(reference.Reference(), **changes)


# Hand figure at tt 27 C
def test_typical_current_matches_the_hand_figure(library, length):
    choice = reference.Reference()
    point = reference.solve(library, choice, length, "tt", 27)
    table = library.table(choice.core_model, "tt", 27, choice.core_finger)
    vgs, l = point.vgs_unit, choice.core_length
    thermal = lut.BOLTZMANN * (27 + lut.KELVIN) / ELECTRON

    # Slope factor from the unit's gm/ID and body factor gmb/gm, both read at the unit's own point
    gm_id = table.at("gm_id", l, vgs, vgs)
    slope = 1 / (thermal * gm_id)
    body = table.at("gmb", l, vgs, vgs) / table.at("gm", l, vgs, vgs)
    plain = slope * thermal * math.log(choice.ratio) / point.resistance

    # The degenerated device's source sits I R above its body, which takes 1 + gmb/gm off the plain figure
    hand = plain / (1 + body)
    print(f"reference: gm/ID {gm_id:.2f} /V, n {slope:.3f}, gmb/gm {body:.3f}, R {point.resistance:.0f} ohm")
    print(f"reference: model {point.current * 1e6:.3f} uA, hand {hand * 1e6:.3f} uA, "
          f"n VT ln(K)/R alone {plain * 1e6:.3f} uA")
    assert gm_id > 22
    assert point.current == pytest.approx(choice.target, rel=0.01)
    assert point.current == pytest.approx(hand, rel=0.1)


# Ratios against ngspice at a hot and a cold corner
def test_ratios_match_ngspice(library, length, tmp_path):
    choice = reference.Reference()
    corners, _ = project.specification(SPEC)
    _, _, start = reference_scaling.design(library, choice)
    path = tmp_path / "reference.spice"
    path.write_text(reference_scaling.netlist_text(choice, length, start))
    cases = [reference.TYPICAL, ("ff", 85), ("ss", -40)]
    simulated = reference_scaling.simulate(path, corners, cases, tmp_path, choice.target)
    modelled = {case: reference.current(library, choice, length, *case) for case in cases}
    rows, worst = reference_scaling.compare(simulated, modelled)
    for row in rows:
        print(f"reference: {row[0]} {row[1]} C ngspice {row[4]:.4f}, model {row[5]:.4f}, error {row[6]:+.2f} %")
    assert simulated[reference.TYPICAL] == pytest.approx(choice.target, rel=0.05)
    assert abs(worst[6]) < 3


# Currents of the design's core against ngspice at both temperature ends of every corner
@pytest.fixture(scope="module")
def design_core(library):
    plan = sizing.read_plan(project.ROOT / "design" / "lna.plan.toml")
    return reference.Reference(**plan["reference"])


def test_design_core_matches_ngspice_cold_and_hot(library, design_core, tmp_path):
    corners, temps = project.specification(SPEC)
    length, _, start = reference_scaling.design(library, design_core)
    path = tmp_path / "reference.spice"
    path.write_text(reference_scaling.netlist_text(design_core, length, start))
    worst = 0.0
    for name in corners:
        for temp in (min(temps), max(temps)):
            figures = spice.run(spice.deck(path, corners[name], temp), tmp_path / f"{name}_{temp:g}",
                                reference_scaling.NAMES)
            point = reference.solve(library, design_core, length, name, temp)
            errors = point.current / figures["iref"] - 1, point.unit / figures["iunit"] - 1
            print(f"reference: {name} {temp:g} C resistor {figures['iref'] * 1e6:.4f} uA, model {errors[0]:+.2%}; "
                  f"unit {figures['iunit'] * 1e6:.4f} uA, model {errors[1]:+.2%}")
            worst = max(worst, *map(abs, errors))
    assert worst < 0.01


# Senses of temperature and resistor corner
def test_scaling_rises_with_temperature(factors):
    assert factors["tt", 27] == pytest.approx(1.0)
    assert factors["tt", 85] > 1.05 * factors["tt", 27]
    assert factors["tt", -40] < factors["tt", 27]


def test_scaling_falls_with_a_higher_resistor_corner(factors):
    assert factors["ss", 27] < 0.85 * factors["ss_lowrc", 27]
    assert factors["ff_highrc", 27] < factors["ff", 27]


def test_scaling_covers_every_corner_and_temperature(library, factors):
    assert set(factors) == {(name, temp) for name in library.corners for temp in library.temps}


def test_a_given_supply_applies_to_every_corner(library, length):
    lower = reference.current(library, reference.Reference(), length, "tt", 27, vdd=1.08)
    print(f"reference: tt 27 C at 1.08 V {lower * 1e6:.4f} uA")
    assert lower != reference.current(library, reference.Reference(), length, "tt", 27)
    assert lower == pytest.approx(reference.Reference().target, rel=0.05)


# Refusals
@pytest.mark.parametrize("ratio", [1, 0, -8, 1.5, 8.0, True, "8"])
def test_ratios_that_cannot_multiply_are_refused(library, ratio):
    with pytest.raises(reference.ReferenceModelError):
        reference.resistor_length(library, replace(ratio=ratio))


def test_the_least_ratio_is_accepted(library):
    found = reference.resistor_length(library, replace(ratio=2))
    print(f"reference: K = 2 needs {found} um")
    assert found > kit.SHORTEST_RESISTOR


@pytest.mark.parametrize("target, accepted", [(73.6e-6, True), (73.8e-6, False)])
def test_a_resistor_below_the_least_length_is_refused(library, target, accepted):
    choice = replace(target=target, unit_fingers=16, mirror_fingers=16)
    if accepted:
        assert reference.resistor_length(library, choice) == pytest.approx(0.5)
        return
    with pytest.raises(reference.ReferenceModelError, match="below the kit's least 0.5 um"):
        reference.resistor_length(library, choice)


@pytest.mark.parametrize("vdd, accepted", [(1.85, True), (2.0, False)])
def test_a_point_outside_the_table_is_refused(library, length, vdd, accepted):
    if accepted:
        assert reference.current(library, reference.Reference(), length, "tt", 27, vdd=vdd) > 0
        return
    with pytest.raises(reference.ReferenceModelError, match="outside the table"):
        reference.current(library, reference.Reference(), length, "tt", 27, vdd=vdd)


def test_a_supply_too_low_for_the_degenerated_device_is_refused(library, length):
    with pytest.raises(reference.ReferenceModelError, match="below 0.1 V"):
        reference.current(library, reference.Reference(), length, "tt", 27, vdd=0.6)


@pytest.mark.parametrize("vdd", ["1.2", 0.0, -1.2])
def test_garbled_supplies_are_refused(library, length, vdd):
    with pytest.raises(reference.ReferenceModelError, match="supply"):
        reference.current(library, reference.Reference(), length, "tt", 27, vdd=vdd)


def test_a_length_beyond_the_tables_is_refused(library):
    with pytest.raises(reference.ReferenceModelError, match="outside the table"):
        reference.resistor_length(library, replace(core_length=4.0))


@pytest.mark.parametrize("corner, temp", [("sf", 27), ("nokit", 27), ("tt", 25), ("tt", 125)])
def test_points_outside_the_specification_are_refused(library, length, corner, temp):
    with pytest.raises(reference.ReferenceModelError):
        reference.current(library, reference.Reference(), length, corner, temp)


@pytest.mark.parametrize("changes", [{"target": "2u"}, {"target": 0.0}, {"core_model": "pfet_01v8"},
                                     {"mirror_model": "nfet_01v8"}, {"resistor_model": "res_high_po_9p99"},
                                     {"core_model": "nokit"}, {"core_finger": 0.3}, {"unit_fingers": 0},
                                     {"mirror_fingers": 2.0}, {"unit_fingers": 40}])
def test_garbled_references_are_refused(library, changes):
    with pytest.raises(reference.ReferenceModelError):
        reference.resistor_length(library, replace(**changes))


def test_a_missing_table_folder_is_refused(tmp_path):
    library = lut.Library(tmp_path / "no_tables", SPEC)
    with pytest.raises(MisgmError, match="no table"):
        reference.resistor_length(library, reference.Reference())
    with pytest.raises(MisgmError, match="no table"):
        reference.scaling(library, reference.Reference())


# Study checks
@pytest.mark.parametrize("figures", [{"iref": 1e-12, "iunit": 1e-12}, {"iref": 0.19e-6, "iunit": 0.19e-6},
                                     {"iref": 2e-6, "iunit": 1.5e-6}, {"iref": 1.5e-6, "iunit": 2e-6}])
def test_runs_off_the_on_state_are_refused(figures):
    with pytest.raises(project.StudyError):
        reference_scaling.check_on(figures, 2e-6, ("tt", 27))


def test_a_run_just_inside_the_on_state_is_kept():
    assert reference_scaling.check_on({"iref": 0.21e-6, "iunit": 0.24e-6}, 2e-6, ("tt", 27)) == 0.21e-6


@pytest.mark.parametrize("order", [[("ss", -40), ("ff", 85)], [("ff", 85), ("ss", -40)]])
def test_the_largest_error_is_picked_in_either_order(order):
    simulated = {reference.TYPICAL: 2e-6, ("ss", -40): 1.5e-6, ("ff", 85): 2.5e-6}
    modelled = {reference.TYPICAL: 2e-6, ("ss", -40): 1.53e-6, ("ff", 85): 2.46e-6}
    cases = [reference.TYPICAL, *order]
    _, worst = reference_scaling.compare({case: simulated[case] for case in cases},
                                         {case: modelled[case] for case in cases})
    assert worst[:2] == ("ss", -40)
    assert worst[6] == pytest.approx(2.0)


def test_a_comparison_without_the_typical_point_is_refused():
    with pytest.raises(project.StudyError):
        reference_scaling.compare({("ss", -40): 1.5e-6}, {("ss", -40): 1.5e-6})
    with pytest.raises(project.StudyError):
        reference_scaling.compare({reference.TYPICAL: 2e-6, ("ss", -40): 1.5e-6}, {reference.TYPICAL: 2e-6})

