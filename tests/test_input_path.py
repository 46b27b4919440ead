"""Tests of the input-path resistance check."""

import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "checks"))
import input_path  # noqa: E402

CASES = ROOT / "tests" / "cases" / "input_path"


# Write the ladder case with chosen values
def ladder(tmp_path, feed=1.0, left=2.0, right=2.0, rin=3.0, text=None):
    body = (CASES / "ladder.spice").read_text() if text is None else text
    for key, value in (("FEED", feed), ("LEFT", left), ("RIGHT", right), ("RIN", rin)):
        body = body.replace("{" + key + "}", repr(value))
    path = tmp_path / "case.spice"
    path.write_text(body)
    return path


def run(capsys, path, ports=input_path.PORTS, limit=input_path.LIMIT_OHM, pending=True):
    """Judge a netlist as the check judges the sign-off's; pending tells whether the RIN row is listed."""
    try:
        returncode, error = input_path.judge(path, ports, limit, pending), ""
    except input_path.PathError as refusal:
        returncode, error = 2, str(refusal)
    out = capsys.readouterr().out
    print(f"{path.name}: exit {returncode}\n{out}{error}")
    return subprocess.CompletedProcess([path], returncode, out, error)


def figure(out, port, column):
    row = re.search(rf"^\| {port} \| ([\d.]+) \| ([\d.]+) \|", out, re.M)
    return float(row.group(column))


# Compare with the hand calculation
def test_hand_calculation_with_unequal_fingers(tmp_path, capsys):
    # Equal shares through 2 and 6 ohm: 1 + (2 + 6) / 4 = 3.0 ohm; shorted sources would give 2.5
    result = run(capsys, ladder(tmp_path, feed=1.0, left=2.0, right=6.0, rin=3.0), limit=5.0, pending=False)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "RFINP", 1) == pytest.approx(3.0, abs=1e-3)
    assert figure(result.stdout, "RFINP", 2) == pytest.approx(3.0, abs=1e-3)
    assert figure(result.stdout, "RFINN", 1) == pytest.approx(1.0, abs=1e-3)
    assert figure(result.stdout, "RFINN", 2) == pytest.approx(1.0, abs=1e-3)


# Compare with a second simulation
def test_mesh_matches_ngspice(tmp_path):
    ports, resistors, devices = input_path.read_netlist(CASES / "mesh.spice")
    figures = input_path.measure("RFINP", resistors, devices)
    sinks = ["s1", "s2", "s3"]
    lines = ["* mesh path check", "VP RFINP 0 0"]
    lines += [f"R{i} {a} {b} {ohm}" for i, (a, b, ohm) in enumerate(resistors)]
    lines += [f"I{s} {s} 0 {1 / 3}" for s in sinks]
    lines += ["IR r1 0 0", ".control", "set num_threads=1", "op",
              "print " + " ".join(f"v({s})" for s in sinks), ".endc", ".end"]
    deck = tmp_path / "mesh.cir"
    deck.write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    volts = [float(re.search(rf"v\({s}\) = (\S+)", out).group(1)) for s in sinks]
    # Current flows out of each sink node, so the sinks sit below the grounded port
    spice = -sum(v / 3 for v in volts)
    assert figures["cg"] == pytest.approx(spice, rel=1e-6)
    assert figures["sources"] == 3


# Judge the path to the CG sources
def test_just_under_the_limit_passes(tmp_path, capsys):
    result = run(capsys, ladder(tmp_path, feed=0.999, left=2.0, right=2.0))
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1] == "input path to the CG sources: PASS"


def test_just_over_the_limit_fails(tmp_path, capsys):
    result = run(capsys, ladder(tmp_path, feed=1.001, left=2.0, right=2.0))
    assert result.returncode == 1
    assert "input path to the CG sources: RFINP 2.001 ohm, over the 2.0 ohm budget\n" in result.stdout
    assert result.stdout.splitlines()[-1] == "input path to the CG sources: FAIL"


def cg_misses(out):
    return [line for line in out.splitlines() if line.startswith("input path to the CG sources: RFIN")]


@pytest.mark.parametrize("over, under", [("RFINP", "RFINN"), ("RFINN", "RFINP")])
def test_the_port_over_the_limit_is_named(tmp_path, capsys, over, under):
    text = (CASES / "ladder.spice").read_text()
    if over == "RFINN":
        # Put the 3 ohm ladder on RFINN and the 1 ohm one on RFINP
        text = text.replace("R5 RFINN b 0.5", "R5 RFINN b 2.0").replace("{FEED}", "0.5")
    result = run(capsys, ladder(tmp_path, feed=2.0, text=text))
    assert result.returncode == 1
    [line] = cg_misses(result.stdout)
    assert line.startswith(f"input path to the CG sources: {over} ") and under not in line


# Judge the path to RIN against the pending row
RIN_LISTED = ("input path to RIN: RFINP 2.500 ohm, RFINN 1.000 ohm, over the 2.0 ohm budget and listed in "
              "signoff/pending as misgm:layout:input_path_rin, so not judged here")


def test_a_listed_rin_path_is_neither_passed_nor_failed(tmp_path, capsys):
    result = run(capsys, ladder(tmp_path, rin=2.5, feed=0.5, left=1.0, right=1.0))
    assert result.returncode == 0
    assert result.stdout.splitlines()[-2:] == [RIN_LISTED, "input path to the CG sources: PASS"]
    assert "FAIL" not in result.stdout and "to RIN: PASS" not in result.stdout


@pytest.mark.parametrize("rin, listed, verdict, line", [
    (2.001, False, "FAIL", "RFINP 2.001 ohm, RFINN 1.000 ohm, over the 2.0 ohm budget and not listed in "
                           "signoff/pending as misgm:layout:input_path_rin"),
    (2.0, False, "PASS", "RFINP 2.000 ohm, RFINN 1.000 ohm, within the 2.0 ohm budget"),
    (2.0, True, "FAIL", "RFINP 2.000 ohm, RFINN 1.000 ohm, within the 2.0 ohm budget, yet signoff/pending still "
                        "lists misgm:layout:input_path_rin; remove the row"),
    (2.001, True, None, "RFINP 2.001 ohm, RFINN 1.000 ohm, over the 2.0 ohm budget and listed in signoff/pending as "
                        "misgm:layout:input_path_rin, so not judged here"),
], ids=["unlisted and over", "unlisted and within", "listed and within", "listed and over"])
def test_the_rin_path_is_judged_unless_listed(tmp_path, capsys, rin, listed, verdict, line):
    result = run(capsys, ladder(tmp_path, rin=rin, feed=0.5, left=1.0, right=1.0), pending=listed)
    assert result.returncode == (1 if verdict == "FAIL" else 0)
    lines = result.stdout.splitlines()
    assert lines[lines.index("input path to the CG sources: PASS") - 1] == f"input path to RIN: {line}"
    assert lines[-1] == (f"input path to RIN: {verdict}" if verdict else "input path to the CG sources: PASS")


@pytest.mark.parametrize("over", ["RFINP", "RFINN"])
def test_either_port_over_the_rin_budget_fails_unlisted(tmp_path, capsys, over):
    text = (CASES / "ladder.spice").read_text()
    if over == "RFINN":
        text = text.replace("R8 RFINN rn 1", "R8 RFINN rn 2.5")
    result = run(capsys, ladder(tmp_path, rin=2.5 if over == "RFINP" else 1.0, text=text), pending=False)
    assert result.returncode == 1
    assert f"{over} 2.500 ohm" in result.stdout
    assert result.stdout.splitlines()[-1] == "input path to RIN: FAIL"


@pytest.mark.parametrize("text, found", [
    ("misgm:layout:input_path_rin      5.41 ohm from each RF input\n", True),
    ("misgm:cell:lna_bias  no layout\n", False),
    ("misgm:layout:input_path_rin_wide  another row\n", False),
    ("# misgm:layout:input_path_rin  only named in a comment\n", False),
])
def test_the_pending_row_is_read_whole(tmp_path, text, found):
    path = tmp_path / "pending"
    path.write_text(text)
    assert input_path.listed(path) is found


def test_the_project_lists_the_rin_row():
    assert input_path.listed(input_path.PENDING)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(input_path.PathError, match="no pending list"):
        input_path.listed(tmp_path / "pending")


# Refuse what cannot be measured
def test_missing_netlist_fails(tmp_path, capsys):
    result = run(capsys, tmp_path / "nothing.spice")
    assert result.returncode == 2
    assert "no such netlist" in result.stderr


@pytest.mark.parametrize("edits, message", [
    ([("R1 RFINP a {FEED}", "R1 RFINP a 1x")], "case.spice:6: unreadable resistance '1x'"),
    ([("C1 RFINP VSS 1e-15", "L1 RFINP VSS 1n")], "case.spice:13: unknown line"),
    ([("R8 RFINN rn 1", "L8 RFINN rn 1n")], "case.spice:18: unknown line"),
    ([("R1 RFINP a {FEED}\n", ""), ("R4 RFINP rp {RIN}\n", "")], "no resistor touches the port"),
    ([("XR1 rp VSS VSS", "XR1 rq VSS VSS")], "0 resistor terminals"),
])
def test_unreadable_case_fails(tmp_path, capsys, edits, message):
    text = (CASES / "ladder.spice").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    result = run(capsys, ladder(tmp_path, text=text))
    assert result.returncode == 2
    assert message in result.stderr


def test_unknown_port_fails(tmp_path, capsys):
    result = run(capsys, ladder(tmp_path), ports=["RFINQ"])
    assert result.returncode == 2
    assert "RFINQ is not a port" in result.stderr


def test_no_subcircuit_fails(tmp_path, capsys):
    path = tmp_path / "flat.spice"
    path.write_text("* no subcircuit\nR1 a b 1\n")
    result = run(capsys, path)
    assert result.returncode == 2
    assert "no .subckt" in result.stderr


# Measure the coupled gate feeds
def test_gate_feed_by_hand():
    ports, resistors, devices = input_path.read_netlist(CASES / "gates.spice")
    feeds = input_path.gate_feeds(resistors, devices)
    print(feeds)
    assert feeds == {"gcg, 2 gates": pytest.approx(1.0)}
