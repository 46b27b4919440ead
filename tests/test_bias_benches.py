"""Bias benches on ideal stand-ins of the bias block"""

import math
from pathlib import Path

import pytest
from conftest import BENCHES, SPEC

from misgm import kit, spice

CASES = Path(__file__).parent / "cases" / "bias"

# Stand-in values: IREF and the injector over the sweep, and the lag of the start-up stand-in
IREF, SLOPE = 2e-6, 1e-6
LEAK, LEAK_SLOPE = 10e-9, 100e-9
LOW, HIGH, NOMINAL = 1.08, 1.32, 1.2
LAG, SETTLE, WINDOW, SLOW_RAMP, FAST_RAMP = 0.3e-3, 1.5e-3, 50e-6, 1e-3, 1e-6
TOLERANCE = 1e-4


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    """Run a bias bench on its stand-in, optionally with a change to the bench text."""
    corners, _ = kit.corners(SPEC)
    nominal = next(corner["vdd"] for corner in corners if corner["name"] == "tt")

    def run(bench, change=None):
        ideal = {"name": "ideal elements", "vdd": nominal}
        deck = spice.deck(BENCHES / f"{bench}.sp", ideal, 27, [CASES / f"{bench}.spice"])
        if change:
            assert change[0] in deck, f"{bench}.sp no longer holds {change[0]!r}"
            deck = deck.replace(change[0], change[1])
        folder = tmp_path_factory.mktemp(bench)
        print(f"running {bench}.sp on its stand-in in {folder}")
        return spice.run(deck, folder)

    return run


def settled_response(ramp):
    """A first-order lag's mean response, after a ramp to 1 that lasts ramp seconds, over the window ending at SETTLE."""
    start = SETTLE - WINDOW
    decay = LAG / WINDOW * (math.exp(-start / LAG) - math.exp(-SETTLE / LAG))
    return 1 - LAG / ramp * (math.exp(ramp / LAG) - 1) * decay


def expected_line():
    change = 100 * SLOPE * (HIGH - LOW) / IREF
    leak = max((LEAK + LEAK_SLOPE * (vdd - LOW)) / (IREF + SLOPE * (vdd - NOMINAL)) for vdd in (LOW, HIGH))
    return change, 100 * leak


def test_line_change_and_leak(simulate):
    figures = simulate("line")
    change, leak = expected_line()
    print(f"iref_change_pct {figures['iref_change_pct']:.5f} (closed form {change:.5f}), "
          f"startup_leak_pct {figures['startup_leak_pct']:.5f} (closed form {leak:.5f})")
    assert figures["iref_change_pct"] == pytest.approx(change, rel=TOLERANCE)
    assert figures["startup_leak_pct"] == pytest.approx(leak, rel=TOLERANCE)


def test_startup_takes_the_slower_ramp(simulate):
    value = simulate("startup")["iref_ratio"]
    expected = min(settled_response(FAST_RAMP), settled_response(SLOW_RAMP))
    print(f"iref_ratio {value:.5f}, closed form {expected:.5f}")
    assert expected == pytest.approx(settled_response(SLOW_RAMP))
    assert value == pytest.approx(expected, rel=1e-3)


def test_startup_takes_the_smaller_in_either_order(simulate):
    swapped = ("Vfast vfast 0 pwl(0 0 1u {vdd})\nVslow vslow 0 pwl(0 0 1m {vdd})",
               "Vfast vfast 0 pwl(0 0 1m {vdd})\nVslow vslow 0 pwl(0 0 1u {vdd})")
    value = simulate("startup", swapped)["iref_ratio"]
    print(f"iref_ratio with the ramps swapped {value:.5f}")
    assert value == pytest.approx(settled_response(SLOW_RAMP), rel=1e-3)


def test_mirror_ratio(simulate):
    value = simulate("mirror")["ratio"]
    print(f"ratio {value:.5f}")
    assert value == pytest.approx(2.1 / 2.0, rel=TOLERANCE)


# Bench faults that the checks above must see
FAULTS = {
    "change over the top half only": ("line", "iref_change_pct",
                                      ("let iref_bottom = vecmin(iref)", "let iref_bottom = iref_nominal")),
    "change over the low end's current": ("line", "iref_change_pct",
                                          ("meas dc iref_nominal find iref at=1.2", "meas dc iref_nominal find iref at=1.08")),
    "leak at the nominal supply only": ("line", "startup_leak_pct",
                                        ("let startup_leak_pct = 100 * vecmax(leak)",
                                         "let startup_leak_pct = 100 * leak[12]")),
    "leak as the smallest": ("line", "startup_leak_pct", ("vecmax(leak)", "vecmin(leak)")),
    "start-up as the larger": ("startup", "iref_ratio", ("- abs(fast_ratio - slow_ratio)", "+ abs(fast_ratio - slow_ratio)")),
    "start-up settled early": ("startup", "iref_ratio", ("avg i(vref2) from=1.45m to=1.5m", "avg i(vref2) from=0.15m to=0.2m")),
    "start-up read at one step": ("startup", "iref_ratio", ("avg i(vref2) from=1.45m to=1.5m", "find i(vref2) at=1.45m")),
    "mirror inverted": ("mirror", "ratio", ("i(vtest) / i(vref)", "i(vref) / i(vtest)")),
}


def expected_figure(bench, figure):
    change, leak = expected_line()
    return {"iref_change_pct": change, "startup_leak_pct": leak, "iref_ratio": settled_response(SLOW_RAMP),
            "ratio": 2.1 / 2.0}[figure]


@pytest.mark.parametrize("fault", FAULTS)
def test_bench_fault_is_seen(simulate, fault):
    bench, figure, change = FAULTS[fault]
    value = simulate(bench, change)[figure]
    expected = expected_figure(bench, figure)
    print(f"{fault}: {figure} {value:.5f}, closed form {expected:.5f}")
    assert abs(value - expected) > 1e-3 * abs(expected)


def test_missing_block_fails(tmp_path):
    deck = spice.deck(BENCHES / "line.sp", {"name": "ideal elements", "vdd": 1.2}, 27)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)
