"""Bench arithmetic on passive stand-ins of the LNA"""

import math
import re
from pathlib import Path

import pytest
from conftest import BENCHES

from misgm import spice

CASES = Path(__file__).parent / "cases"

SOURCE_KELVIN = 290
PORT_OHM = 50
BOTTOM, TOP, SPOT = 0.4e9, 1.0e9, 0.9e9

TOLERANCE_DB = 0.01
TOLERANCE_NF_DB = 0.02
TOLERANCE_ZIN_RELATIVE = 0.001

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        return None
    return float(match[1]) * SCALE.get(match[2], 1)


def parts(path):
    """Values of the two-terminal R, L and C elements of a netlist, by name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() in "RLC":
            value = number(words[3])
            if value is not None:
                values[words[0].upper()] = value
    return values


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def db(value):
    return 20 * math.log10(abs(value))


# Closed forms of one half of each stand-in: the impedance at the input pin and the pin-to-pin gain
def highpass(frequency, case, bench):
    omega = 2j * math.pi * frequency
    output = parallel(case["ROP"], 1 / (omega * bench["CLP"]))
    branch = 1 / (omega * case["CSP"]) + output
    return parallel(case["RINP"], 1 / (omega * case["CINP"]), branch), output / branch


def lowpass(frequency, case, bench):
    omega = 2j * math.pi * frequency
    output = 1 / (omega * bench["CLP"])
    branch = case["RSP"] + output
    return parallel(case["RINP"], omega * case["LINP"], branch), output / branch


def divider(frequency, case, bench):
    omega = 2j * math.pi * frequency
    output = parallel(case["RBOTP"], 1 / (omega * bench["CLP"]))
    branch = case["RTOPP"] + output
    return parallel(case["RINP"], branch), output / branch


HALVES = {"highpass": highpass, "lowpass": lowpass, "divider": divider}


def reflection_db(frequency, case, bench, half):
    """Reflection at the 50 ohm port, whose balun shows the port exactly one half in differential drive."""
    impedance, _ = half(frequency, case, bench)
    impedance += 1 / (2j * math.pi * frequency * bench["CBP"])
    return db((impedance - PORT_OHM) / (impedance + PORT_OHM))


def matched_nf_db(temp, case, bench):
    """Noise figure of a resistive load across the balanced side at the circuit's temperature."""
    source_ohm = 2 * bench["RSRC"]
    load_ohm = case["RINP"] + case["RINN"]
    return 10 * math.log10(1 + (temp + 273.15) / SOURCE_KELVIN * source_ohm / load_ohm)


@pytest.fixture(scope="module")
def simulate(tmp_path_factory, rendered, typical):
    """Run a bench on a stand-in once, optionally with a change to the bench text."""
    results = {}

    # Stand in for the bench's copy of the bias block, whose kit devices need the kit's models
    text = (rendered / "dut.spice").read_text()
    start, end = text.index(".subckt bench_bias "), text.index(".ends bench_bias")
    stand_in = (CASES / "lna_bias_ideal.spice").read_text().replace("lna_bias", "bench_bias")
    ideal_dut = tmp_path_factory.mktemp("dut") / "dut.spice"
    ideal_dut.write_text(text[:start] + stand_in + text[end + len(".ends bench_bias"):])

    def run(bench, case, temp=27, change=None):
        key = (bench, case, temp, change)
        if key not in results:
            ideal = {"name": "ideal elements", "vdd": typical["vdd"]}
            deck = spice.deck(BENCHES / f"{bench}.sp", ideal, temp, [CASES / f"lna_{case}.spice"],
                              {"dut.spice": ideal_dut})
            if change:
                assert change[0] in deck, f"{bench}.sp no longer holds {change[0]!r}"
                deck = deck.replace(change[0], change[1])
            folder = tmp_path_factory.mktemp(f"{bench}_{case}")
            print(f"running {bench}.sp on lna_{case} at {temp} C in {folder}")
            results[key] = spice.run(deck, folder)
        return results[key]

    return run


@pytest.fixture(scope="module")
def bench_parts():
    values = {}
    for bench in ("ac", "sp", "noise"):
        values[bench] = parts(BENCHES / f"{bench}.sp")
    return values


def case_parts(case):
    return parts(CASES / f"lna_{case}.spice")


# Noise figure
@pytest.mark.parametrize("temp", [-40, 85])
def test_nf_of_matched_load(simulate, bench_parts, temp):
    value = simulate("noise", "matched", temp)["nf_db"]
    expected = matched_nf_db(temp, case_parts("matched"), bench_parts["noise"])
    print(f"nf_db at {temp} C: {value:.4f} dB, closed form {expected:.4f} dB")
    assert value == pytest.approx(expected, abs=TOLERANCE_NF_DB)


# Worst pick over the band
@pytest.mark.parametrize("case, worst", [("highpass", TOP), ("lowpass", BOTTOM)])
def test_s11_worst_edge(simulate, bench_parts, case, worst):
    value = simulate("sp", case)["s11_max_db"]
    expected = reflection_db(worst, case_parts(case), bench_parts["sp"], HALVES[case])
    print(f"s11_max_db of lna_{case}: {value:.4f} dB, closed form at {worst / 1e9:g} GHz {expected:.4f} dB")
    assert value == pytest.approx(expected, abs=TOLERANCE_DB)


@pytest.mark.parametrize("case, top, bottom", [("highpass", TOP, BOTTOM), ("lowpass", BOTTOM, TOP)])
def test_flatness_edges(simulate, bench_parts, case, top, bottom):
    value = simulate("ac", case)["flatness_db"]
    half = HALVES[case]
    expected = db(half(top, case_parts(case), bench_parts["ac"])[1]) \
        - db(half(bottom, case_parts(case), bench_parts["ac"])[1])
    print(f"flatness_db of lna_{case}: {value:.4f} dB, closed form {expected:.4f} dB")
    assert value == pytest.approx(expected, abs=TOLERANCE_DB)


# Gain and input resistance at the spot frequency
def test_gain_of_divider(simulate, bench_parts):
    value = simulate("ac", "divider")["gain_db"]
    expected = db(divider(SPOT, case_parts("divider"), bench_parts["ac"])[1])
    print(f"gain_db of lna_divider: {value:.4f} dB, closed form {expected:.4f} dB")
    assert value == pytest.approx(expected, abs=TOLERANCE_DB)


def test_zin_of_divider(simulate, bench_parts):
    value = simulate("ac", "divider")["zin_re_ohm"]
    expected = divider(SPOT, case_parts("divider"), bench_parts["ac"])[0].real
    print(f"zin_re_ohm of lna_divider: {value:.3f} ohm, closed form {expected:.3f} ohm")
    assert value == pytest.approx(expected, rel=TOLERANCE_ZIN_RELATIVE)


# Bench faults that the checks above must see
FAULTS = {
    "source at 317 K": ("noise", "matched", 85, "nf_db", ("* 290 *", "* 317 *")),
    "noise doubled": ("noise", "matched", -40, "nf_db", ("inoise_spectrum^2 /", "2 * inoise_spectrum^2 /")),
    "gain inverted": ("ac", "divider", 27, "gain_db",
                      ("db((v(outp) - v(outn)) / (v(inp) - v(inn)))", "db((v(inp) - v(inn)) / (v(outp) - v(outn)))")),
    "gain over one input": ("ac", "divider", 27, "gain_db", ("/ (v(inp) - v(inn)))", "/ v(inp))")),
    "zin across both inputs": ("ac", "divider", 27, "zin_re_ohm",
                               ("real(v(inp) / i(vip))", "real((v(inp) - v(inn)) / i(vip))")),
    "s11 best instead of worst": ("sp", "highpass", 27, "s11_max_db", ("vecmax(s11_db)", "vecmin(s11_db)")),
    "s11 at the top edge only": ("sp", "lowpass", 27, "s11_max_db", ("vecmax(s11_db)", "s11_db[60]")),
    "gain top at the top edge only": ("ac", "lowpass", 27, "flatness_db",
                                      ("meas ac gain_top max gain", "meas ac gain_top find gain at=1.0g")),
}


def expected_figure(bench, case, temp, figure, bench_parts):
    values = case_parts(case)
    if figure == "nf_db":
        return matched_nf_db(temp, values, bench_parts[bench])
    half = HALVES[case]
    if figure == "s11_max_db":
        worst = TOP if case == "highpass" else BOTTOM
        return reflection_db(worst, values, bench_parts[bench], half)
    if figure == "flatness_db":
        return abs(db(half(TOP, values, bench_parts[bench])[1]) - db(half(BOTTOM, values, bench_parts[bench])[1]))
    impedance, gain = half(SPOT, values, bench_parts[bench])
    return {"gain_db": db(gain), "zin_re_ohm": impedance.real}[figure]


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_is_seen(simulate, bench_parts, fault):
    bench, case, temp, figure, change = FAULTS[fault]
    value = simulate(bench, case, temp, change)[figure]
    expected = expected_figure(bench, case, temp, figure, bench_parts)
    tolerance = {"nf_db": TOLERANCE_NF_DB,
                 "zin_re_ohm": TOLERANCE_ZIN_RELATIVE * abs(expected)}.get(figure, TOLERANCE_DB)
    print(f"{fault}: {figure} {value:.4f}, closed form {expected:.4f}, tolerance {tolerance:.4f}")
    assert abs(value - expected) > tolerance


# Output that cannot be read
def test_nan_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="nf_db = nan"):
        spice.run((CASES / "garbled.sp").read_text(), tmp_path)


def test_missing_name_raises(tmp_path):
    deck = (CASES / "garbled.sp").read_text().replace('echo "nf_db = nan"\n', "")
    assert spice.run(deck, tmp_path / "clean") == {"gain_db": 3.0}
    with pytest.raises(spice.SpiceError, match="printed no nf_db"):
        spice.run(deck, tmp_path / "missing", names=["gain_db", "nf_db"])


@pytest.mark.parametrize("line", ["nf_db = -inf", "nf_db =", "nf_db = 3.1 dB", "s11 = 1.0e-01,2.0e-02"])
def test_garbled_lines_raise(line):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.parse(f"No. of Data Rows : 1\n{line}\n")


def test_extreme_measure_is_read():
    assert spice.parse("gain_top            =  1.561107e+01 at=  4.000000e+08\n") == {"gain_top": 15.61107}


def test_average_measure_is_read():
    line = "iref_fast           =  -1.985353e-06 from=  1.450000e-03 to=  1.500000e-03\n"
    assert spice.parse(line) == {"iref_fast": -1.985353e-06}
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.parse("iref_fast = -1.985353e-06 until=  1.5e-03\n")


def test_error_line_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run((CASES / "broken.sp").read_text(), tmp_path)


def test_timeout_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="within 2 s"):
        spice.run((CASES / "slow.sp").read_text(), tmp_path, timeout=2)


def test_reused_folder_raises(tmp_path):
    deck = (CASES / "garbled.sp").read_text().replace('echo "nf_db = nan"\n', "")
    spice.run(deck, tmp_path)
    with pytest.raises(spice.SpiceError, match="already holds a run"):
        spice.run(deck, tmp_path)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on the PATH"):
        spice.run((CASES / "garbled.sp").read_text(), tmp_path / "run")
