"""Wiring capacitance study: sums, pairs and refused netlists"""

import subprocess
import sys

import pytest
from conftest import ROOT, load_study

from misgm import MisgmError

CASES = ROOT / "tests" / "cases" / "wiring_caps"
SCRIPT = ROOT / "study" / "wiring_caps.py"

wiring_caps = load_study("wiring_caps")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT / "study")


# Values and sums
@pytest.mark.parametrize("text, value", [("4.2f", 4.2e-15), ("2p", 2e-12), ("3n", 3e-9), ("4u", 4e-6),
                                         ("5e-15", 5e-15), ("1.5pF", 1.5e-12), ("2MEG", 2e6), (".5", 0.5)])
def test_values_read_with_their_suffixes(text, value):
    assert wiring_caps.farads(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2xf", "f", "1e", "1..2p", "{c1}"])
def test_garbled_values_fail(text):
    with pytest.raises(ValueError):
        wiring_caps.farads(text)


def test_pairs_of_the_normal_case_match_the_hand_sums():
    found = wiring_caps.capacitors(CASES / "normal.spice")
    summed = wiring_caps.pairs(found)
    print(f"wiring caps: {summed}")
    assert sum(value for _, _, value in found) == pytest.approx(4.003003506e-6, rel=1e-12)
    assert list(summed) == [("B", "X"), ("A", "X"), ("A", "B"), ("B", "VSS"), ("A", "VSS")]
    assert summed["A", "B"] == pytest.approx(1e-15 + 2e-12, rel=1e-12)
    assert summed["B", "VSS"] == pytest.approx(1.5e-12, rel=1e-12)


def test_the_study_prints_the_total_and_the_table(capsys):
    wiring_caps.tabulate(CASES / "normal.spice", wiring_caps.TOP)
    out = capsys.readouterr().out
    print(out)
    assert "6 C elements between 5 pairs of nets, 4003003506.0 fF in all" in out
    assert "| A | B | 2001.00 | 0.0% |" in out


# Refused netlists
@pytest.mark.parametrize("case, words", [("garbled.spice", "garbled.spice:4: cannot read the capacitor"),
                                         ("short.spice", "short.spice:3: cannot read the capacitor"),
                                         ("no_caps.spice", "holds no C element"),
                                         ("missing.spice", "no netlist")])
def test_unusable_netlists_fail_in_one_line(capsys, case, words):
    with pytest.raises(MisgmError) as error:
        wiring_caps.tabulate(CASES / case, wiring_caps.TOP)
    print(error.value)
    assert words in str(error.value) and "\n" not in str(error.value)
    assert "fF in all" not in capsys.readouterr().out


def test_bad_arguments_print_the_usage():
    result = run("--top", "0")
    assert result.returncode == 2
    assert result.stderr.startswith("usage: ")
