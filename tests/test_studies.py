"""Study scripts: corner table, worst corner, noise shares and safe inputs"""

import argparse
import math
import subprocess
import sys

import pytest
from conftest import ROOT, SIZES, load_study

from misgm import MisgmError, spice

CASES = ROOT / "tests" / "cases" / "studies"
CORNERS = ["tt", "ss", "ff", "ss_lowrc", "ff_highrc"]


corner_table, coupling, faults, match, noise_rank = (
    load_study(name) for name in ("corner_table", "coupling", "faults", "match", "noise_rank"))


# Corner table
def test_corner_table_reads_the_layout_runs():
    figures = corner_table.read(CASES / "values_layout.csv", CORNERS)
    print(f"corner table: {figures}")
    assert figures == {("s11", "tt", 27.0): -12.5, ("gain", "tt", 27.0): 17.25, ("s11", "ss", -40.0): -15.0}


@pytest.mark.parametrize("case", ["values_schematic.csv", "values_garbled.csv", "values_unknown_corner.csv",
                                  "values_no_rows.csv"])
def test_corner_table_refuses_other_lines(case):
    with pytest.raises(ValueError):
        corner_table.read(CASES / case, CORNERS)


def test_corner_table_refuses_a_missing_file():
    with pytest.raises(OSError):
        corner_table.read(CASES / "values_missing.csv", CORNERS)


@pytest.mark.parametrize("order", [["ss_lowrc", "tt"], ["tt", "ss_lowrc"]])
def test_corner_table_follows_the_specification(order):
    figures = {("s11", corner, 27.0): -11.0 for corner in order}
    lines = corner_table.table(figures, CORNERS).splitlines()
    print("\n".join(lines))
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["tt", "ss_lowrc"]
    assert "not run" in lines[2]


def test_corner_table_beside_a_second_run():
    figures = {("s11", "tt", 27.0): -11.0, ("s11", "ss", 27.0): -12.0}
    beside = {("s11", "tt", 27.0): -11.5}
    lines = corner_table.table(figures, CORNERS, beside).splitlines()
    print("\n".join(lines))
    assert "| -11.00 (-11.50) |" in lines[2]
    assert "| -12.00 (not run) |" in lines[3]


# Worst corner
@pytest.mark.parametrize("name, points, expected", [
    ("s11_max_db", {"ff": -10.5, "ss": -12.0}, "ff"),
    ("s11_max_db", {"ss": -12.0, "ff": -10.5}, "ff"),
    ("gain_db", {"ff": 14.5, "ss": 17.0}, "ff"),
    ("gain_db", {"ss": 17.0, "ff": 14.5}, "ff"),
    ("nf_db", {"tt": 5.5, "ff": 7.2}, "ff"),
    ("nf_db", {"ff": 7.2, "tt": 5.5}, "ff"),
    ("idd_ua", {"ss": 602.0, "ff": 566.0}, "ss"),
    ("idd_ua", {"ff": 566.0, "ss": 602.0}, "ss"),
])
def test_worst_corner_in_both_orders(name, points, expected):
    assert faults.worst(points, name) == expected


def test_worst_corner_of_nothing_fails():
    with pytest.raises(ValueError):
        faults.worst({}, "gain_db")


# Noise shares
def spectra(parts, nf_db=10 * math.log10(2), total=1e-16):
    lines = [f"nf_db = {nf_db}", f"onoise_spectrum = {math.sqrt(total)}"]
    lines += [f"{name} = {math.sqrt(power)}" for name, power in parts]
    return "\n".join(lines) + "\n"


CG = "onoise.m.xdut.xm1p.msky130_fd_pr__nfet_01v8_lvt"
LOAD = "onoise_r.xdut.xrlp.x0.rbody"


@pytest.mark.parametrize("parts", [[(CG, 0.75e-16), (LOAD, 0.25e-16)], [(LOAD, 0.25e-16), (CG, 0.75e-16)]])
def test_noise_shares_split_f_minus_one(parts):
    nf, shares = noise_rank.shares_of(spectra(parts + [(CG + ".id", 0.7e-16)]))
    print(f"noise shares: {shares}")
    assert nf == pytest.approx(10 * math.log10(2))
    assert shares == pytest.approx({"xm1p": 0.75, "xrlp": 0.25})


WIRE = "onoise_r.xdut.rseriesp"


def test_noise_shares_take_plain_resistors_of_the_pair_once():
    parts = [(CG, 0.7e-16), (WIRE, 0.3e-16), (WIRE + "_thermal", 0.3e-16), (WIRE + "_1overf", 0.0)]
    nf, shares = noise_rank.shares_of(spectra(parts))
    print(f"noise shares: {shares}")
    assert shares == pytest.approx({"xm1p": 0.7, "rseriesp": 0.3})


def test_noise_shares_that_miss_a_device_fail():
    with pytest.raises(spice.SpiceError):
        noise_rank.shares_of(spectra([(CG, 0.75e-16)]))


def test_noise_shares_without_a_figure_fail():
    with pytest.raises(spice.SpiceError):
        noise_rank.shares_of(spectra([(CG, 1e-16)]).replace("nf_db", "nf_garbled"))


# Arguments and inputs
STUDIES = ["bias_cores", "boost_sweep", "cgg_check", "corner_table", "coupling", "equations_lna", "extracted", "faults",
           "headroom", "lna_x3", "match", "mirror_spread", "mismatch_check", "noise_rank", "reference_mismatch",
           "reference_scaling", "wiring_caps"]
BAD_ARGUMENTS = {"equations_lna": [["xx", "27"], ["tt", "50"], ["tt", "hot"]], "noise_rank": [["xx", "85"], ["ss", "50"]],
                 "headroom": [["xx", "-40"], ["ss", "50"], ["ss", "cold"], ["--vdd", "0"], ["--vdd", "low"]],
                 "cgg_check": [["--corner", "sf"], ["--temp", "30"], ["--l", "0.1"], ["--w", "0"], ["--nf", "0"]],
                 "mismatch_check": [["--corner", "sf"], ["--temp", "30"], ["--samples", "1"], ["--seed", "0"],
                                    ["--device", "nfet_nokit"]],
                 "reference_mismatch": [["--corner", "sf"], ["--temp", "30"], ["--samples", "1"], ["--seed", "0"],
                                        ["--samples", "many"]]}
WITHOUT_OUT = ("corner_table", "extracted", "mirror_spread", "wiring_caps")
POSITIONAL = {"noise_rank": ["ss", "85"]}
READ_SIGNOFF = ("extracted", "mirror_spread")


def run_study(name, arguments, root=ROOT):
    command = [sys.executable, str(root / "study" / f"{name}.py"), *arguments]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=120)
    print(f"{name} {' '.join(arguments)}: exit {result.returncode}\n{result.stderr}")
    return result


@pytest.mark.parametrize("name, arguments", [(name, ["--no-such-option"]) for name in STUDIES]
                         + [(name, arguments) for name, cases in BAD_ARGUMENTS.items() for arguments in cases])
def test_study_usage(name, arguments):
    result = run_study(name, arguments)
    assert result.returncode == 2
    assert result.stderr.startswith("usage: ")


@pytest.mark.parametrize("name", ["bias_cores", "cgg_check", "mismatch_check", "reference_mismatch", "reference_scaling"])
def test_study_without_tables_fails_in_one_line(tmp_path, name):
    result = run_study(name, ["--lut", str(tmp_path / "no_tables"), "--out", str(tmp_path / "out")])
    assert result.returncode == 2
    assert "no table" in result.stderr and len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("name", [name for name in STUDIES if name != "wiring_caps"])
@pytest.mark.parametrize("spec", ["design/lut.toml", "signoff/absent.limits.toml"])
def test_study_bad_specification(request, tmp_path, name, spec):
    out = [] if name in WITHOUT_OUT else ["--out", str(tmp_path / "out")]

    # Give a study that reads a sign-off a current one, which it checks first
    root = request.getfixturevalue("signed_root") if name in READ_SIGNOFF else ROOT
    result = run_study(name, [*POSITIONAL.get(name, []), "--spec", str(ROOT / spec), *out], root)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and "Traceback" not in result.stderr
    assert spec.split("/")[-1] in result.stderr
    assert not (tmp_path / "out").exists()


def earlier_results(tmp_path):
    out = tmp_path / "results"
    out.mkdir()
    (out / "earlier.txt").write_text("an earlier result\n")
    return out


@pytest.mark.parametrize("name", ["coupling", "faults", "match"])
@pytest.mark.parametrize("edit", [("[cg]\n", "[cg]\nm = 2\n"), ("w = 3.0", "w = [")])
def test_bad_sizes_keep_earlier_results(tmp_path, capsys, name, edit):
    module = {"coupling": coupling, "faults": faults, "match": match}[name]
    bad = tmp_path / "bad.sizes.toml"
    bad.write_text(SIZES.read_text().replace(*edit, 1))
    out = earlier_results(tmp_path)
    assert module.project.main(module.study, ["--sizes", str(bad), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "Traceback" not in error and len(error.strip().splitlines()) == 1
    assert (out / "earlier.txt").exists()


def test_bad_specification_keeps_earlier_results(tmp_path, capsys):
    out = earlier_results(tmp_path)
    assert coupling.project.main(coupling.study, ["--spec", str(CASES / "values_layout.csv"), "--out", str(out)]) == 2
    print(capsys.readouterr().err)
    assert (out / "earlier.txt").exists()


def test_faults_need_patch(tmp_path, capsys, monkeypatch):
    out = earlier_results(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert faults.project.main(faults.study, ["--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "needs the patch command" in error
    assert (out / "earlier.txt").exists()


def test_faults_open_every_unit_of_one_cascode_coupling(tmp_path):
    arguments = argparse.Namespace(sizes=SIZES, spec=ROOT / "signoff" / "lna.limits.toml", out=tmp_path)
    texts, _, _ = faults.netlists(arguments)
    clean, opened = texts["clean"]["lna.spice"], texts["coupling_cap_open"]["lna.spice"]
    print(f"{clean.count('XCCP')} XCCP units in the clean cell, {opened.count('XCCP')} after opening")
    assert clean.count("\nXCCP") >= 1 and "\nXCCP" not in opened
    assert opened.count("\nXCCN") == clean.count("\nXCCN") >= 1


def test_corner_table_missing_values(tmp_path, capsys):
    assert corner_table.project.main(corner_table.study, [str(tmp_path / "values.csv")]) == 2
    assert "values.csv" in capsys.readouterr().err


# Input match
def test_match_formula_by_hand():
    point = {"gm_cg": 5e-3, "gmbs_cg": 0.5e-3, "gds_cg": 0.5e-3, "gm_cascode": 5e-3, "id_cg": 250e-6,
             "input_ohm": 500.0}
    sizes = {"cg": {"w": 2.5, "nf": 40}}
    formula, gm_id, id_w = match.hand(point, sizes)
    # (1 + 0.5 / 5) / (10 + 0.5 + 2) mS = 1.1 / 12.5 mS = 88 ohm; 5 mS over 250 uA = 20 /V; 250 uA over 100 um
    assert formula == pytest.approx(88.0)
    assert gm_id == pytest.approx(20.0)
    assert id_w == pytest.approx(2.5)


def test_match_parallel_form():
    omega = 2 * math.pi * 1e9
    impedance = 100 / (1 + 1j * omega * 100 * 1e-12)
    shunt_ohm, shunt_farad = match.parallel(impedance, 1e9)
    assert shunt_ohm == pytest.approx(100.0)
    assert shunt_farad == pytest.approx(1e-12)


@pytest.mark.parametrize("loads, at", [([100.0, 50.0, 60 - 30j], 0.4e9), ([60 - 30j, 50.0, 100.0], 1.0e9)])
def test_match_worst_in_both_orders(loads, at):
    # 100 ohm reflects at -9.54 dB, 60 - 30j ohm at -11.14 dB, 50 ohm not at all
    loads = [complex(load) for load in loads]
    table = {"frequency": [0.4e9, 0.7e9, 1.0e9], "zb_re": [z.real for z in loads], "zb_im": [z.imag for z in loads],
             "zin_re": [z.real for z in loads], "zin_im": [z.imag for z in loads]}
    worst = match.worst(table)
    assert worst["frequency"] == at
    assert worst["s11"] == pytest.approx(20 * math.log10(1 / 3))
    assert worst["s11_real"] == pytest.approx(worst["s11"])


@pytest.mark.parametrize("loads, at", [([60 - 45j, 50.0, 100.0], 0.4e9), ([100.0, 50.0, 60 - 45j], 1.0e9)])
def test_match_worst_with_a_reactive_point(loads, at):
    # 60 - 45j ohm reflects at |10 - 45j| / |110 - 45j|, -8.23 dB, worse than 100 ohm; its real part alone at
    # 10/110, -20.83 dB
    loads = [complex(load) for load in loads]
    table = {"frequency": [0.4e9, 0.7e9, 1.0e9], "zb_re": [z.real for z in loads], "zb_im": [z.imag for z in loads],
             "zin_re": [z.real for z in loads], "zin_im": [z.imag for z in loads]}
    worst = match.worst(table)
    print(f"worst at {worst['frequency'] / 1e9:g} GHz: {worst['s11']:.3f} dB, real part alone {worst['s11_real']:.3f} dB")
    assert worst["frequency"] == at
    assert worst["s11"] == pytest.approx(20 * math.log10(abs(10 - 45j) / abs(110 - 45j)), abs=1e-6)
    assert worst["s11"] == pytest.approx(-8.2263, abs=1e-3)
    assert worst["s11_real"] == pytest.approx(20 * math.log10(10 / 110), abs=1e-6)
    assert worst["s11_real"] == pytest.approx(-20.8279, abs=1e-3)
    assert worst["zin_im"] == pytest.approx(-45.0)


# ITEST over IREF against the sign-off's Monte Carlo
def mirror_signoff(tmp_path, record="mirror_spread,\"tt, sigma/mean of 40 samples\",0.0282,1,schematic\n"):
    folder = tmp_path / "signoff"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + record)
    return folder


def test_mirror_spread_reads_the_signoff(tmp_path):
    mirror_spread = load_study("mirror_spread")
    assert mirror_spread.signed_spread(mirror_signoff(tmp_path)) == (0.0282, 40)


@pytest.mark.parametrize("record, message", [
    ("", "0 mirror_spread values"),
    ("mirror_spread,\"tt, sigma/mean of 16 samples\",0.0282,1,schematic\n", "at least 40"),
    ("mirror_spread,\"ss, sigma/mean of 40 samples\",0.0282,1,schematic\n", "at least 40"),
    ("mirror_spread,\"tt, sigma/mean of 40 samples\",wide,1,schematic\n", "cannot read"),
    ("mirror_spread,\"tt, sigma/mean of 40 samples\",0,1,schematic\n", "not a positive"),
])
def test_mirror_spread_refuses_missing_or_garbled_values(tmp_path, record, message):
    with pytest.raises(MisgmError, match=message):
        load_study("mirror_spread").signed_spread(mirror_signoff(tmp_path, record))


def test_mirror_spread_refuses_a_missing_signoff(tmp_path):
    with pytest.raises(MisgmError, match="no sign-off values"):
        load_study("mirror_spread").signed_spread(tmp_path)


@pytest.mark.parametrize("estimate, met", [(0.02 * 1.349, True), (0.02 * 1.351, False), (0.02 / 1.349, True),
                                           (0.02 / 1.351, False), (0.04, False), (0.01, False)])
def test_mirror_spread_just_past_its_tolerance(estimate, met):
    assert load_study("mirror_spread").compare(0.02, estimate)[1] is met
