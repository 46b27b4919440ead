"""Study scripts: corner table, worst corner and noise shares"""

import importlib.util
import math

import pytest

from misgm import kit, spice

CASES = kit.ROOT / "tests" / "cases" / "studies"


def study(name):
    specification = importlib.util.spec_from_file_location(name, kit.ROOT / "study" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


corner_table, faults, noise_rank = study("corner_table"), study("faults"), study("noise_rank")


def test_corner_table_reads_the_layout_runs():
    figures = corner_table.read(CASES / "values_layout.csv")
    print(f"corner table: {figures}")
    assert figures == {("s11", "tt", 27.0): -12.5, ("gain", "tt", 27.0): 17.25, ("s11", "ss", -40.0): -15.0}


@pytest.mark.parametrize("case", ["values_schematic.csv", "values_garbled.csv"])
def test_corner_table_refuses_other_lines(case):
    with pytest.raises(ValueError):
        corner_table.read(CASES / case)


def test_corner_table_refuses_a_missing_file():
    with pytest.raises(OSError):
        corner_table.read(CASES / "values_missing.csv")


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


def test_noise_shares_that_miss_a_device_fail():
    with pytest.raises(spice.SpiceError):
        noise_rank.shares_of(spectra([(CG, 0.75e-16)]))


def test_noise_shares_without_a_figure_fail():
    with pytest.raises(spice.SpiceError):
        noise_rank.shares_of(spectra([(CG, 1e-16)]).replace("nf_db", "nf_garbled"))
