"""Batched operating points and figures against the scalar model, and the batched search against the scalar one"""

import math

import numpy as np
import pytest
from conftest import ROOT, SPEC, load_study

from misgm import allowance, batch, pair, sizing

ALLOWANCE = ROOT / "design" / "lna.allowance.toml"
AGREEMENT = 1e-9

# Three candidates of the plan's search, at replica currents of their own
CANDIDATES = (({"cg_fingers": 36, "cascode_fingers": 13, "load_lengths": 2.0}, 11.04),
              ({"cg_fingers": 44, "cascode_fingers": 10, "load_lengths": 2.6}, 9.5),
              ({"cg_fingers": 32, "cascode_fingers": 13, "load_lengths": 2.4}, 12.3))


@pytest.fixture(scope="module")
def context(library):
    return sizing.Context(library, allowance.read(ALLOWANCE))


def close(scalar, batched):
    """Relative difference, against a floor for values near zero."""
    return abs(scalar - batched) / max(abs(scalar), 1e-12)


@pytest.fixture(scope="module")
def compared(plan, library, rows, context):
    """Every figure of the three candidates at every corner and crossing, and with mismatch moves, both ways."""
    corners = sizing.prediction_corners(library, rows) + sizing.crossing_corners(library, plan)
    requests = []
    for choice, cg_ua in CANDIDATES:
        sizes = sizing.candidate_sizes(plan, library, choice, cg_ua)
        requests += [batch.Request(sizes, corner, figures=True) for corner in corners]
        requests.append(batch.Request(sizes, corners[1], offsets={"cg": (0.004, 0.0), "input": (0.0, 0.01)},
                                      factors={"reference": 0.02, "boost": -0.01}, figures=True))
    solved = batch.solve(requests, library, context)
    figures = batch.figures(solved, np.arange(len(requests)))
    print(f"solved {len(requests)} points together")
    worst = {}
    for point, request in enumerate(requests):
        assert solved.errors[point] is None, solved.errors[point]
        op = sizing.operating_point(request.sizes, library, context, request.corner, request.offsets, request.factors)
        scalar = pair.figures(pair.half(request.sizes, library, op, context.wiring(request.sizes)))
        pairs = {"supply": (op.supply, solved.supply[point])}
        pairs |= {name: (scalar[name], figures[name][point]) for name in ("s11", "gain", "flatness", "nf", "excess")}
        pairs |= {f"share of {label}": (value, figures["shares"][label][point]) for label, value in scalar["shares"].items()}
        pairs |= {f"{role} VDS - VDSAT": (op.devices[role].margin, batch.margins(solved, role)[point])
                  for role in batch.ROLES}
        pairs |= {f"node {name}": (value, batch.operating_point(solved, point).nodes[name])
                  for name, value in op.nodes.items()}
        for name, (one, other) in pairs.items():
            worst[name] = max(worst.get(name, 0.0), close(one, other))
    return worst


def test_batched_figures_agree_with_the_scalar_model(compared):
    print("| figure | largest relative difference |")
    print("|---|---|")
    for name, value in compared.items():
        print(f"| {name} | {value:.1e} |")
    assert max(compared.values()) <= AGREEMENT, {name: value for name, value in compared.items() if value > AGREEMENT}


def test_batched_search_of_a_choice_matches_the_scalar_one(plan, library, rows, context):
    choice = CANDIDATES[1][0]
    scalar = sizing.evaluate(plan, library, context, rows, choice, sizing.START_CURRENT * 1e6)
    batched = sizing.drive([sizing.evaluate_steps(plan, library, context, rows, choice, sizing.START_CURRENT * 1e6)],
                           library, context)[0]
    print(f"scalar {scalar}\nbatched {batched}")
    assert (batched.cg_ua, batched.over, batched.miss, batched.budgeted) == (scalar.cg_ua, scalar.over, scalar.miss,
                                                                             scalar.budgeted)
    assert close(scalar.nf, batched.nf) <= AGREEMENT


def test_batched_point_refuses_what_the_scalar_refuses(plan, library, context):
    sizes = sizing.candidate_sizes(plan, library, CANDIDATES[0][0], CANDIDATES[0][1])
    corner = sizing.Corner("tt", 27, 1.2)

    # Move the CG replica's threshold far enough that no gate voltage carries its current
    offsets = {"cg_replica": (2.0, 0.0)}
    with pytest.raises(pair.PairError) as scalar:
        sizing.operating_point(sizes, library, context, corner, offsets)
    solved = batch.solve([batch.Request(sizes, corner), batch.Request(sizes, corner, offsets=offsets)], library, context)
    print(f"scalar: {scalar.value}\nbatched: {solved.errors[1]}")
    assert solved.errors[0] is None
    assert str(solved.errors[1]) == str(scalar.value)


class Stub:
    """A solved batch of points with no model, for the root search alone."""

    def __init__(self, count):
        self.errors = [None] * count
        self.temps = np.full(count, 27.0)

    def corner_name(self, point):
        return "tt"

    def fail(self, point, error):
        if self.errors[point] is None:
            self.errors[point] = error


@pytest.mark.parametrize("sense", [1, -1])
def test_root_search_finds_rising_and_falling_roots(sense):
    where = np.arange(4)
    targets = np.array([0.1, 0.5, 0.9, 0.25])
    solved = Stub(4)
    found = batch.Roots(solved)(lambda x, at: sense * (np.exp(3 * x) - np.exp(3 * targets[at])), where,
                                np.zeros(4), np.ones(4), "a test function")
    assert solved.errors == [None] * 4
    assert np.allclose(found, targets, rtol=1e-11, atol=0)


def test_root_search_takes_a_guess_and_leaves_a_wrong_one():
    where = np.arange(3)
    targets = np.array([0.3, 0.6, 0.05])
    guesses = np.array([0.3005, 0.2, np.nan])
    found = batch.Roots(Stub(3))(lambda x, at: x ** 3 - targets[at] ** 3, where, np.zeros(3), np.ones(3),
                                 "a test function", guesses, 0.002)
    assert np.allclose(found, targets, rtol=1e-11, atol=0)


def test_root_search_names_a_bracket_without_a_root():
    solved = Stub(2)
    found = batch.Roots(solved)(lambda x, at: x - np.array([0.5, 2.0])[at], np.arange(2), np.zeros(2), np.ones(2),
                                "the test current")
    assert found[0] == pytest.approx(0.5) and math.isnan(found[1])
    assert solved.errors[0] is None
    assert str(solved.errors[1]) == "the test current has no solution from 0.000 to 1.000 at tt 27 C"


def test_tightest_device_is_the_least_in_either_order():
    class Solved:
        errors = [None]

    for first, second in ((0.12, 0.03), (0.03, 0.12)):
        solved = Solved()
        margins = dict.fromkeys(batch.ROLES, 0.5)
        margins["cg"], margins["boost_replica"] = first, second
        solved.devices = {role: {"vds": np.array([margins[role] + 0.1]), "values": {"vdsat": np.array([0.1])}}
                          for role in batch.ROLES}
        found = sizing.Found(solved, None, [], 0, 1)
        margin, name = found.tightest(0)
        assert margin == pytest.approx(min(first, second))
        assert name == ("XM1P" if first < second else "XMR5")


def test_budget_rows_set_both_current_rows_and_refuse_a_bad_budget():
    rows = sizing.budget_rows(SPEC, 650)
    assert rows["current"]["limit"] == rows["current_mismatch"]["limit"] == 650.0
    assert sizing.budget_rows(SPEC)["current"]["limit"] == 800.0
    for bad in (0, -50, "650", float("nan")):
        with pytest.raises(sizing.SizingError):
            sizing.budget_rows(SPEC, bad)


def test_flat_bias_holds_the_typical_reference_current(plan, library, rows):
    sizes = sizing.candidate_sizes(plan, library, CANDIDATES[0][0], CANDIDATES[0][1])
    flat = sizing.Context(library, 2.0, flat=True)
    scaled = sizing.Context(library, 2.0)
    currents = {}
    for corner in sizing.prediction_corners(library, rows):
        currents[corner] = (flat.block(sizes).point(corner.name, corner.temp, corner.vdd).current,
                            scaled.block(sizes).point(corner.name, corner.temp, corner.vdd).current)
    typical = next(values for corner, values in currents.items() if (corner.name, corner.temp) == ("tt", 27))
    print({f"{corner.name} {corner.temp:g}": f"{one * 1e6:.3f} / {other * 1e6:.3f} uA" for corner, (one, other)
           in currents.items()})
    assert all(one == typical[0] for one, _ in currents.values())
    assert typical[0] == pytest.approx(typical[1], rel=1e-12)
    assert max(other for _, other in currents.values()) > 1.2 * typical[1]
    assert flat.sigma_reference(flat.block(sizes), sizing.Corner("ss_lowrc", 85, 1.2)) == 0.0


bench_size = load_study("bench_size")


@pytest.mark.parametrize("seconds, verdict", [(1.0005, "met"), (0.9995, "missed")])
def test_bench_ratio_just_either_side_of_its_least(seconds, verdict):
    rate, found = bench_size.ratio(1000, 2.0, seconds)
    assert rate == 500.0
    assert bench_size.verdict(found) == verdict


@pytest.mark.parametrize("bad", [0, -1.0, "2.0", None, float("nan")])
def test_bench_ratio_refuses_a_garbled_figure(bad):
    with pytest.raises(bench_size.project.StudyError):
        bench_size.ratio(1000, bad, 1.0)
