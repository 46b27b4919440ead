"""Reference current spread: Monte Carlo against the estimate, band and refusals"""

import math

import pytest
from conftest import SPEC, load_study

from misgm import MisgmError, kit, lut, reference, spice

reference_mismatch = load_study("reference_mismatch")
project = reference_mismatch.project


@pytest.fixture(scope="module")
def length(library):
    return reference.resistor_length(library, reference.Reference())


# Monte Carlo at the slow corner
def test_monte_carlo_matches_the_estimate(library, tmp_path):
    choice = reference.Reference()
    corners, _ = project.specification(SPEC)
    mean, sampled, estimate = reference_mismatch.measure(library, choice, corners, "ss_lowrc", 85, 40, 1, tmp_path)
    modelled = reference.current(library, choice, reference.resistor_length(library, choice), "ss_lowrc", 85)
    print(f"reference mismatch: mean {mean * 1e6:.4f} uA (model {modelled * 1e6:.4f} uA), sigma {sampled:.3%}, "
          f"estimate {estimate:.3%}, ratio {sampled / estimate:.3f}")
    assert mean == pytest.approx(modelled, rel=0.03)
    assert reference_mismatch.LOWEST <= reference_mismatch.ratio(sampled, estimate) <= reference_mismatch.HIGHEST

    # A doubled estimate must fall outside the band
    with pytest.raises(project.StudyError, match="outside"):
        reference_mismatch.ratio(sampled, 2 * estimate)


# Estimate
def test_the_estimate_follows_its_formula(library, length):
    choice = reference.Reference()
    point = reference.solve(library, choice, length, "tt", 27)
    unit = kit.mismatch(choice.core_model, choice.core_length, 24.0, 8, "tt").vth0
    degenerated = kit.mismatch(choice.core_model, choice.core_length, 192.0, 64, "tt").vth0
    mirror = kit.mismatch(choice.mirror_model, choice.mirror_length, 16.0, 4, "tt").vth0
    vsg = point.vsg_mirror
    gm_id = library.table(choice.mirror_model, "tt", 27, choice.mirror_finger).at("gm_id", choice.mirror_length, vsg, vsg)
    core = math.sqrt(unit ** 2 + degenerated ** 2 + (gm_id * math.sqrt(2) * mirror / point.gm_id_unit) ** 2)
    core /= point.drop * (1 + point.body_degenerated)
    resistor = 2.060e-02 / math.sqrt(0.35 * length)
    hand = math.hypot(core, resistor)
    found = reference.current_sigma(library, choice, length, "tt", 27)
    print(f"reference mismatch: sigma(VT) {unit * 1e3:.3f}, {degenerated * 1e3:.3f}, {mirror * 1e3:.3f} mV, "
          f"mirror gm/ID {gm_id:.2f} /V, drop {point.drop * 1e3:.1f} mV, body {point.body_degenerated:.3f}, "
          f"resistor {resistor:.3%}, estimate {found:.3%}")
    assert found == pytest.approx(hand, rel=1e-12)
    assert 0.005 < found < 0.05


@pytest.mark.parametrize("corner, temp", [("sf", 27), ("nokit", 27), ("tt", 25)])
def test_points_outside_the_specification_are_refused(library, length, corner, temp):
    with pytest.raises(reference.ReferenceModelError):
        reference.current_sigma(library, reference.Reference(), length, corner, temp)


def test_an_estimate_without_tables_is_refused(tmp_path, length):
    with pytest.raises(MisgmError, match="no tables in"):
        reference.current_sigma(lut.Library(tmp_path / "no_tables", SPEC), reference.Reference(), length, "tt", 27)


# Band
@pytest.mark.parametrize("found, accepted", [(0.69, False), (0.71, True), (1.39, True), (1.41, False)])
def test_the_band_edges(found, accepted):
    if accepted:
        assert reference_mismatch.ratio(found * 0.02, 0.02) == pytest.approx(found)
        return
    with pytest.raises(project.StudyError, match="outside"):
        reference_mismatch.ratio(found * 0.02, 0.02)


@pytest.mark.parametrize("estimate", [0.0, -0.02, math.nan])
def test_an_estimate_that_is_not_positive_is_refused(estimate):
    with pytest.raises(project.StudyError):
        reference_mismatch.ratio(0.02, estimate)


# Copies of the deck
def test_every_copy_has_its_own_nodes(library, length):
    corners, _ = project.specification(SPEC)
    start = {"gn": 0.44, "gp": 0.68, "src": 0.07}
    text, names = reference_mismatch.deck(reference.Reference(), length, start, corners["tt"], 27, 3, 5)
    print(text[text.index(".param mc_mm_switch"):text.index(".control")])
    assert text.index(".param mc_mm_switch=1") > text.index("models_fet.spice")
    assert ".option seed=5\n" in text and ".option seed=1\n" not in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith(".nodeset")] == \
        ["v(gn_0)=0.440", "v(gn_1)=0.440", "v(gn_2)=0.440"]
    assert "Vsense_2 src_2 res_2 0" in text
    assert names == ["iref_0", "iunit_0", "iref_1", "iunit_1", "iref_2", "iunit_2"]


def copies(*pairs):
    figures = {}
    for index, (resistor, unit) in enumerate(pairs):
        figures[f"iref_{index}"], figures[f"iunit_{index}"] = resistor, unit
    return figures


def test_copies_in_the_on_state_are_read():
    found = reference_mismatch.currents(copies((2.0e-6, 2.01e-6), (2.1e-6, 2.08e-6)), 2, 2e-6, ("tt", 27))
    assert found == [2.0e-6, 2.1e-6]


@pytest.mark.parametrize("pairs", [[(2e-6, 2e-6), (1e-12, 1e-12)], [(1e-12, 1e-12), (2e-6, 2e-6)]])
def test_a_copy_off_the_on_state_is_refused(pairs):
    off = [index for index, pair in enumerate(pairs) if pair[0] < 1e-9][0]
    with pytest.raises(project.StudyError, match=f"copy {off}: "):
        reference_mismatch.currents(copies(*pairs), 2, 2e-6, ("tt", 27))


def test_a_missing_copy_is_refused():
    with pytest.raises(spice.SpiceError, match="copy 2"):
        reference_mismatch.currents(copies((2e-6, 2e-6), (2e-6, 2e-6)), 3, 2e-6, ("tt", 27))


@pytest.mark.parametrize("values", [[2e-6], [], [2e-6, 0.0], [-2e-6, 2e-6]])
def test_a_spread_of_too_few_or_garbled_currents_is_refused(values):
    with pytest.raises(project.StudyError):
        reference_mismatch.spread(values)


def test_the_spread_of_two_currents():
    mean, sigma = reference_mismatch.spread([1.9e-6, 2.1e-6])
    assert mean == pytest.approx(2e-6)
    assert sigma == pytest.approx(math.sqrt(2) * 0.1e-6 / 2e-6)

