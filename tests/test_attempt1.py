"""Attempt 1 of the noise study: plan variants, picks and measurements"""

import pytest
from conftest import ROOT, SIZES, SPEC, load_study

from misgm import MisgmError, sizes, sizing

attempt1 = load_study("attempt1")
PLAN = ROOT / "study" / "attempt1.plan.toml"
TEMPLATES = [ROOT / "templates" / name for name in ("lna.spice.j2", "lna_bias.spice.j2", "dut.spice.j2")]


def plan_with(tmp_path, old, new):
    text = PLAN.read_text()
    assert old in text, f"the study plan no longer holds {old!r}"
    path = tmp_path / "attempt1.plan.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def summary(name, nf, area=3000.0, valid=True):
    return {"label": name, "nf": nf, "area": area, "valid": valid, "misses": [] if valid else ["a miss"]}


# Plan and variants
def test_the_study_plan_reads_and_gives_every_combination():
    plan, axes = attempt1.read_plan(PLAN)
    found = attempt1.variants(plan, axes, PLAN)
    expected = 1
    for values in axes.values():
        expected *= len(values)
    print(f"{len(found)} variants, first {found[0][0]}")
    assert len(found) == expected
    assert "variants" not in plan
    assert len({name for name, _, _ in found}) == len(found)


def test_a_variant_sets_every_field_of_its_axes():
    plan, _ = attempt1.read_plan(PLAN)
    axes = {"cg_length": [0.18], "ccc": [[30.0, 30.0, 2]], "boost": [[0.04, 3]]}
    (name, _, variant), = attempt1.variants(plan, axes, PLAN)
    print(name)
    assert variant["cg"]["l"] == variant["cg_replica"]["l"] == 0.18
    assert (variant["ccc"]["w"], variant["ccc"]["l"], variant["ccc"]["units"]) == (30.0, 30.0, 2)
    assert (variant["bias"]["boost_share"], variant["boost"]["nf"]) == (0.04, 3)
    assert plan["cg"]["l"] == 0.15, "the variant changed the plan it was copied from"


@pytest.mark.parametrize("old, new", [
    ("\n[variants]\n", "\n[other]\n"),
    ("cg_length = [0.15, 0.18, 0.25]", "cg_width = [3.0]"),
    ("cg_length = [0.15, 0.18, 0.25]", "cg_length = []"),
    ("cg_length = [0.15, 0.18, 0.25]", "cg_length = [0.15, 0.15]"),
    ("cg_length = [0.15, 0.18, 0.25]", "cg_length = [[0.15, 0.18]]"),
    ("cg_length = [0.15, 0.18, 0.25]", 'cg_length = ["0.15"]'),
    ("boost = [[0.04, 3], [0.08, 5]]", "boost = [[0.04, 3, 1]]"),
    ("boost = [[0.04, 3], [0.08, 5]]", "boost = [0.04]"),
    ("ccc = [[30.0, 16.43, 2], [30.0, 30.0, 2]]", "ccc = [[30.0, 16.43, true]]"),
    ("\n[variants]\n", "\n[variants\n"),
])
def test_a_garbled_variant_table_is_refused(tmp_path, old, new):
    with pytest.raises(MisgmError) as error:
        attempt1.read_plan(plan_with(tmp_path, old, new))
    print(error.value)


@pytest.mark.parametrize("axis, value", [("ccc", [30.0, 30.01, 2]), ("cg_length", 0.1), ("boost", [0.04, 2.5])])
def test_a_variant_past_the_kit_or_the_plan_is_refused(axis, value):
    plan, _ = attempt1.read_plan(PLAN)
    with pytest.raises(sizing.SizingError) as error:
        attempt1.variants(plan, {axis: [value]}, PLAN)
    print(error.value)


# Capacitor area
def test_the_mim_area_counts_both_halves():
    checked = sizes.read(SIZES, TEMPLATES)
    area = attempt1.mim_area(checked)
    print(f"{area:.1f} um2")
    assert area == pytest.approx(2 * (2 * 30.0 * 16.43 + 22.0 * 22.0))


@pytest.mark.parametrize("section", [None, {"w": 30.0, "l": 16.43}, {"w": 30.0, "l": "16.43", "units": 2},
                                     {"w": 30.0, "l": 16.43, "units": 0}])
def test_a_garbled_capacitor_has_no_area(section):
    checked = {"ccc": section, "cc": {"w": 22.0, "l": 22.0, "units": 1}}
    with pytest.raises(MisgmError):
        attempt1.mim_area(checked)


# Best variant
@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_the_best_variant_has_the_least_nf(order):
    found = [summary("low", 7.04), summary("high", 7.05)]
    assert attempt1.best([found[index] for index in order])["label"] == "low"


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_equal_nf_takes_the_smaller_area(order):
    found = [summary("small", 7.0, 2940.0), summary("large", 7.0, 2940.1)]
    assert attempt1.best([found[index] for index in order])["label"] == "small"


def test_a_variant_that_misses_a_row_is_never_best():
    found = [summary("missed", 6.0, valid=False), summary("kept", 7.2)]
    assert attempt1.best(found)["label"] == "kept"


def test_no_valid_variant_fails():
    with pytest.raises(MisgmError) as error:
        attempt1.best([summary("missed", 6.0, valid=False), {"label": "refused", "valid": False, "refused": True}])
    print(error.value)


def test_a_refused_variant_is_tabulated_last():
    rows = attempt1.variant_rows([{"label": "refused", "valid": False, "refused": True, "misses": ["no choice"]},
                                  dict(summary("kept", 7.2), met=3, tried=4, within=1, cg_ua=10.0, margin=1.0,
                                       corner=("tt", 27, 1.2),
                                       pick={"cg_fingers": 36, "cascode_fingers": 13, "load_lengths": 2.0})])
    assert [row[0] for row in rows] == ["kept", "refused"]


# Judgement against the rows
def clean(**changed):
    return {"s11": -10.0, "gain": 14.0, "flatness": 2.0, "nf": 5.0, "current": 800.0} | changed


def test_a_point_at_every_limit_misses_nothing(rows):
    assert attempt1.misses(clean(), rows) == []


@pytest.mark.parametrize("figure, value", [("s11", -9.99), ("gain", 13.99), ("flatness", 2.01), ("nf", 5.01),
                                           ("current", 800.01)])
def test_just_past_each_limit_misses_that_row(rows, figure, value):
    assert attempt1.misses(clean(**{figure: value}), rows) == [figure]


def test_a_crossing_is_not_judged_on_the_current(rows):
    assert attempt1.misses(clean(current=900.0), rows, ("s11", "gain", "flatness", "nf")) == []


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
@pytest.mark.parametrize("figure, sense, expected", [("nf", "max", "b"), ("gain", "min", "a")])
def test_the_worst_point_follows_the_row_sense(order, figure, sense, expected):
    points = [("a", {"nf": 7.0, "gain": 15.0}), ("b", {"nf": 7.1, "gain": 15.1})]
    found = dict(points[index] for index in order)
    assert attempt1.worst(found, figure, sense)[1] == expected


def test_no_points_have_no_worst():
    with pytest.raises(MisgmError):
        attempt1.worst({}, "nf", "max")


# Boost fault
def test_the_boost_patch_gives_eight_times_the_fingers():
    factor = attempt1.boost_factor((ROOT / "tests" / "faults" / "boost_oversized.patch").read_text())
    assert factor == 8
    checked = sizes.read(SIZES, TEMPLATES)
    faulty = attempt1.with_fault(checked, factor)
    assert faulty["boost"]["nf"] == 8 * checked["boost"]["nf"]
    assert faulty["boost_replica"] == checked["boost_replica"]


@pytest.mark.parametrize("text", ["", "-nf = 5\n", "-nf = 5\n+nf = 12\n", "-nf = 5\n+nf = 5\n",
                                  "-nf = 5\n+nf = 40\n-nf = 1\n+nf = 8\n", "-nf = five\n+nf = 40\n"])
def test_a_garbled_boost_patch_is_refused(text):
    with pytest.raises(MisgmError):
        attempt1.boost_factor(text)


def test_a_fault_past_the_finger_limit_is_refused():
    checked = sizes.read(SIZES, TEMPLATES)
    with pytest.raises(MisgmError):
        attempt1.with_fault(checked, 100)


# Mismatch samples
def values(tmp_path, samples, extra=""):
    lines = ["row,where,value,unit,netlist", "current,ss_lowrc temp=85.0,747.81,uA,schematic"]
    lines += [f"current_mismatch,ss_lowrc temp=85.0 sample {index},{700 + index},uA,schematic"
              for index in range(1, samples + 1)]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_the_mismatch_samples_read(tmp_path):
    nominal, samples = attempt1.mismatch_samples(values(tmp_path, 40), 40)
    assert nominal == 747.81 and len(samples) == 40 and max(samples) == 740.0


@pytest.mark.parametrize("count, extra", [(39, ""), (41, ""), (40, "current_mismatch,ss_lowrc temp=85.0 sample 41,"
                                                                     "n/a,uA,schematic\n"),
                                          (40, "gain,tt temp=27.0,16.0,dB,schematic\n")])
def test_wrong_or_garbled_samples_are_refused(tmp_path, count, extra):
    with pytest.raises(MisgmError) as error:
        attempt1.mismatch_samples(values(tmp_path, count, extra), 40)
    print(error.value)


def test_missing_samples_are_refused(tmp_path):
    with pytest.raises(MisgmError):
        attempt1.mismatch_samples(tmp_path / "values.csv", 40)


def test_the_specification_asks_for_40_samples():
    assert attempt1.sample_count(SPEC) == 40
