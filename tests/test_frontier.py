"""Current frontier of the NF row"""

import math

import pytest
from conftest import ROOT, edited_copy, load_study

frontier = load_study("frontier")

CASES = ROOT / "tests" / "cases" / "frontier"
DESIGN = ROOT / "design" / "lna.plan.toml"
PLAN = ROOT / "study" / "frontier.plan.toml"
FIGURE = ROOT / "doc" / "frontier.svg"


def both_orders(points):
    return [points, list(reversed(points))]


# The budget for 5 dB
@pytest.mark.parametrize("points", both_orders([(850, 5.3), (900, 5.01), (950, 4.99), (1000, 4.8)]))
def test_just_past_5_db_is_interpolated_between_its_budgets(points):
    budget, last = frontier.current_for(points)
    print(f"5 dB at {budget:.3f} uA, {last} dB at the greatest budget")
    assert budget == pytest.approx(925.0)
    assert last == 4.8


@pytest.mark.parametrize("points", both_orders([(900, 5.2), (950, 5.05), (1000, 4.999)]))
def test_just_under_5_db_at_the_greatest_budget_is_reached(points):
    budget, _ = frontier.current_for(points)
    print(f"5 dB at {budget:.3f} uA")
    assert 999 < budget < 1000


@pytest.mark.parametrize("points", both_orders([(900, 5.2), (950, 5.05), (1000, 5.001)]))
def test_just_over_5_db_at_the_greatest_budget_is_not_reached(points):
    assert frontier.current_for(points) == (None, 5.001)
    text = frontier.current_text(points)
    print(text)
    assert text == "not reached by 1000 uA (5.00 dB at 1000 uA)"


@pytest.mark.parametrize("points", both_orders([(800, 6.0), (850, 4.9), (900, 5.1), (950, 4.7)]))
def test_the_least_budget_that_reaches_5_db_is_taken(points):
    budget, _ = frontier.current_for(points)
    assert budget == pytest.approx(800 + 50 * 1.0 / 1.1)


def test_5_db_at_the_least_budget_cannot_be_placed():
    with pytest.raises(frontier.FrontierError, match="least budget"):
        frontier.current_for([(600, 4.99), (650, 4.9)])


@pytest.mark.parametrize("points", [
    [], None, [(900,)], [(900, 5.1, 1)], [900, 5.1], [("nine hundred", 5.1)], [(900, "5.1 dB")], [(900, math.nan)],
    [(math.nan, 5.1)], [(900, math.inf)], [(900, True)], [(-900, 5.1)], [(0, 5.1)], [(900, 5.1), (900, 5.2)]])
def test_missing_garbled_or_nan_points_are_refused(points):
    with pytest.raises(frontier.FrontierError):
        frontier.current_for(points)


# The committed frontier file
def test_frontier_file_skips_searches_without_a_pick():
    found = frontier.read_frontier(CASES / "frontier.csv")
    print(found)
    assert found == {"scaled": [(900.0, 5.01), (950.0, 4.99)], "flat": [(900.0, 4.9), (800.0, 5.2)]}
    assert frontier.current_for(found["scaled"])[0] == pytest.approx(925.0)
    assert frontier.current_for(found["flat"])[0] == pytest.approx(800 + 100 * 2 / 3)


@pytest.mark.parametrize("case", ["garbled.csv", "nan.csv", "unknown_bias.csv", "no_nf.csv", "empty.csv",
                                  "picked_blank.csv"])
def test_frontier_file_refuses_other_lines(case):
    with pytest.raises(frontier.FrontierError):
        frontier.read_frontier(CASES / case)


def test_frontier_file_refuses_a_missing_file():
    with pytest.raises(OSError):
        frontier.read_frontier(CASES / "missing.csv")


def test_committed_frontier_reads():
    found = frontier.read_frontier(ROOT / "study" / "frontier.csv")
    for bias, points in found.items():
        print(f"{bias}: 5 dB {frontier.current_text(points)}")
    assert set(found) == {"scaled"} or set(found) == set(frontier.BIASES)


# The frontier plan
def test_frontier_plan_follows_the_design_plan():
    plan = frontier.read_plan(PLAN, DESIGN)
    design = frontier.sizing.read_plan(DESIGN)
    for key, values in design["search"].items():
        print(f"{key}: {values} within {plan['search'][key]}")
        assert set(values) <= set(plan["search"][key])


def test_frontier_plan_that_left_the_design_plan_is_refused(tmp_path):
    edited = edited_copy(tmp_path, PLAN, "boost_share = 0.08", "boost_share = 0.09")
    with pytest.raises(frontier.FrontierError, match="bias"):
        frontier.read_plan(edited, DESIGN)


# The plot
def test_plot_is_small_and_names_its_generator():
    size = FIGURE.stat().st_size
    text = FIGURE.read_text()
    print(f"{FIGURE.name}: {size / 1e3:.1f} kB")
    assert size < 200_000
    assert "study/frontier.py, run F1 of Noise study" in text
