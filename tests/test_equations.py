"""Design equations: hand values, closed forms against the nodal model, and both against ngspice"""

import math
from dataclasses import replace

import pytest
from conftest import ROOT, SIZES, load_study

from misgm import equations, sizes, sizing

OMEGA = 2 * math.pi * 0.9e9


def device(gm=0.0, gmb=0.0, gds=0.0, cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0, sid=0.0):
    return equations.Mos(gm=gm, gmb=gmb, gds=gds, cgs=cgs, cgd=cgd, cgb=cgb, cdb=cdb, csb=csb, sid=sid)


def half(**changes):
    """A half with the first pair's values at tt 27 C, rounded."""
    values = dict(cg=device(5.7e-3, 0.62e-3, 0.63e-3, 95e-15, 28e-15, 12e-15, 35e-15, 62e-15, 3.9e-22),
                  cascode=device(4.4e-3, 0.6e-3, 0.4e-3, 40e-15, 10e-15, 5e-15, 12e-15, 20e-15, 3e-22),
                  boost=device(0.3e-3, 0.0, 0.05e-3, 6e-15, 2e-15, 1e-15, 4e-15, 4e-15, 0.2e-22),
                  r_in=417.0, r_load=830.0, c_load=100e-15, c_ccc=2e-12, c_cc=0.97e-12, r_gate_cg=20e3,
                  r_gate_cascode=20e3, kelvin=300.15)
    values.update(changes)
    return equations.Half(**values)


# Paper's forms against hand values
def test_paper_forms():
    assert equations.zin_paper(0.02, 1000, 2000) == pytest.approx(150)
    assert equations.zeq_paper(0.01, equations.q_paper(1e9, 2e-7, 0.01)) == pytest.approx(100 * (1 + 4))
    assert equations.boosting_factor(2000, 1000) == pytest.approx(3)
    assert equations.gm_for_x(3, 50) == pytest.approx(0.06)


def test_lossy_l_match_against_the_whole_network():
    # At the capacitance that resonates the L branch, the network's Zeq is the L-match's real value
    inductance, gm3 = 50e-9, 0.01
    resistance = equations.inductor_resistance(OMEGA, inductance, 10)
    assert resistance == pytest.approx(OMEGA * 50e-9 / 10)
    capacitance = equations.resonant_capacitance(OMEGA, inductance, gm3, resistance)
    network = equations.zeq_network(OMEGA, 1j * OMEGA * capacitance, inductance, resistance, gm3)
    lmatch = equations.zeq_lmatch(OMEGA, inductance, gm3, resistance)
    print(f"Zeq: network {network:.1f} ohm, L-match {lmatch:.1f} ohm")
    assert network.real == pytest.approx(lmatch, rel=1e-6)
    assert abs(network.imag) < 1e-6 * lmatch
    assert equations.q_lossy(OMEGA, inductance, gm3, 0) == pytest.approx(equations.q_paper(OMEGA, inductance, gm3))


# Nodal model against hand values
def test_nodal_zin_of_a_bare_cg_stage():
    # No capacitance but a huge CCC and gate resistor (alpha = 1) and an ideal cascode: Zin = 1/(1/R_in + 2 gm1 + gmb1)
    bare = half(cg=device(5e-3, 0.5e-3), cascode=device(1e3), boost=device(), c_ccc=1e-6, c_cc=1e-18, r_gate_cg=1e12,
                c_load=0.0)
    expected = 1 / (1 / 417 + 2 * 5e-3 + 0.5e-3)
    zin = equations.Pair(bare).zin(0.9e9)
    print(f"bare CG: nodal {zin:.3f} ohm, hand {expected:.3f} ohm")
    assert zin.real == pytest.approx(expected, rel=1e-3)
    assert abs(zin.imag) < 1e-3 * expected

    # Its gain over the pins is R_L (2 gm1 + gmb1), and the input resistor's F - 1 is R_s/R_in at T/290
    assert abs(equations.Pair(bare).gain(0.9e9)) == pytest.approx(830 * (2 * 5e-3 + 0.5e-3), rel=1e-3)
    quiet = replace(bare, r_load=1e-3, r_gate_cg=1e12)
    _, shares = equations.Pair(quiet).noise(0.9e9)
    assert shares["input resistor"] == pytest.approx(50 / 417 * 300.15 / 290, rel=1e-3)

    # Wiring in series with the source adds r/R_s at T/290 to a plain CG stage (no CCC, which takes the pin's voltage)
    wired = replace(quiet, r_in=1e12, r_series=2.0, c_ccc=1e-18, r_gate_cg=1.0)
    _, shares = equations.Pair(wired).noise(0.9e9)
    assert shares["input wiring"] == pytest.approx(2 / 50 * 300.15 / 290, rel=1e-3)


def test_closed_forms_follow_the_nodal_model():
    pair = equations.Pair(half())
    zin = pair.zin(0.9e9)
    admittance, terms = equations.input_admittance(pair.half, OMEGA)
    print(f"Zin nodal {zin:.2f}, closed {1 / admittance:.2f}; alpha {terms['alpha']:.3f}, beta {terms['beta']:.3f}")
    # The closed form takes Cgd1 to ground in alpha and leaves out the bootstrap of Cgd3
    assert (1 / admittance).real == pytest.approx(zin.real, rel=0.05)
    assert (1 / admittance).imag == pytest.approx(zin.imag, rel=0.1)
    assert equations.series_form(pair.half, OMEGA) == pytest.approx((1 / admittance).real, rel=1e-9)
    assert abs(equations.gain_form(pair.half, OMEGA)) == pytest.approx(abs(pair.gain(0.9e9)), rel=0.05)


def test_cancelling_condition():
    # The residual vanishes at the cancelling beta, and at the design's own beta it matches the nodal model
    this = half()
    beta = equations.cancelling_beta(this, OMEGA, 50)
    assert abs(equations.cancelling_residual(this, OMEGA, 50, beta)) < 1e-9

    pair = equations.Pair(this)
    voltages, _ = pair.solve(OMEGA, (pair.node("x", "p"), pair.node("s", "p")))
    t3, g3 = equations.cascode_terms(this, OMEGA)
    d = g3 + equations.node_x_admittance(this, OMEGA) + this.cg.gds
    held = abs(equations.load_impedance(this, OMEGA) * g3 / d)
    nodal = abs(pair.output(voltages)) / held
    closed = abs(equations.cancelling_residual(this, OMEGA, 50))
    print(f"CG noise reaching the output: nodal {nodal:.3f}, closed form {closed:.3f} of the held-input value")
    # The closed form gives the noise's own swing at X, Y and the output no path back through Cgd1, Cgs3 and Cgd3
    assert closed == pytest.approx(nodal, rel=0.1)


def test_the_sense_of_the_coupling_moves_the_residual():
    # Swap the sense of the cascode-gate coupling: the residual must move, so a sign error shows
    this = half()
    natural = equations.cancelling_residual(this, OMEGA, 50)
    swapped = equations.cancelling_residual(this, OMEGA, 50, -equations.input_admittance(this, OMEGA)[1]["beta"])
    print(f"residual {abs(natural):.3f}, with the coupling's sign swapped {abs(swapped):.3f}")
    assert abs(swapped) != pytest.approx(abs(natural), rel=0.01)


def test_output_pole_and_flatness():
    this = half()
    assert equations.output_pole(this) == pytest.approx(1 / (2 * math.pi * 830 * 122e-15))
    assert equations.flatness_db([17.0, 16.2, 15.5]) == pytest.approx(1.5)
    assert equations.flatness_db([15.5, 16.2, 17.0]) == pytest.approx(1.5)
    with pytest.raises(equations.EquationError):
        equations.flatness_db([17.0])


def test_refusals():
    with pytest.raises(equations.EquationError, match="F - 1"):
        equations.noise_figure_db(-0.01)
    assert equations.noise_figure_db(0) == 0
    with pytest.raises(equations.EquationError, match="r_in"):
        half(r_in=0.0)
    with pytest.raises(equations.EquationError, match="negative"):
        half(r_series=-1.0)
    with pytest.raises(sizing.SizingError, match="no ibbst"):
        sizing.half_from_op({}, None, "tt", 27, {"vdd": 1.2, "rfin": 0.1, "gcg": 0.7, "x": 0.4, "gcas": 1.1, "out": 0.9})
    with pytest.raises(sizes.SizesError, match="cannot write"):
        sizes.write("/dev/null", {"kit": "sky130", "cg": {"w": [1, 2]}}, "case")


# Against ngspice on the first pair and on the x = 3 study point
def test_equations_match_ngspice_on_the_pair(library, typical, tmp_path):
    equations_lna = load_study("equations_lna")
    checked = sizes.read(SIZES, equations_lna.project.TEMPLATES.values())
    figures = equations_lna.simulate(checked, SIZES, typical, 27, tmp_path)
    result = equations_lna.model(checked, library, "tt", 27, figures)
    rows = {name: (simulated, modelled) for name, simulated, modelled in equations_lna.compare(figures, result)}
    for name, (simulated, modelled) in rows.items():
        print(f"{name}: ngspice {simulated:.2f}, equations {modelled:.2f}")
    for name in ("Re(Zin), nodal model, ohm", "Re(Zin), series form with C_in, ohm",
                 "parallel R, conductance form, ohm"):
        assert rows[name][1] == pytest.approx(rows[name][0], rel=0.15)
    for name, allowed in (("gain at 0.9 GHz, nodal model, dB", 1.0), ("gain at 0.9 GHz, closed form, dB", 1.0),
                          ("flatness, dB", 0.5), ("NF, hand noise sum, dB", 0.5)):
        assert rows[name][1] == pytest.approx(rows[name][0], abs=allowed)


def test_x3_acceptance(library, typical, tmp_path):
    lna_x3 = load_study("lna_x3")
    checked, path, op, half, currents = lna_x3.design(library, "tt", 27, tmp_path)
    figures = lna_x3.simulate(checked, path, typical, 27, tmp_path)
    rows = lna_x3.compare(figures, half, 0.9e9)
    for name, value, error in rows:
        print(f"x = 3, {name}: Re(Zin) {value:.2f} ohm, {error:+.1%} from ngspice's {figures['zin_re']:.2f} ohm")
    assert lna_x3.judge(rows[0][2])
    # The sizing meets the matching condition 1 + Zeq/rds = x at x = 3
    zeq = equations.input_admittance(half, OMEGA)[1]["zeq"]
    assert equations.boosting_factor(zeq.real, 1 / half.cg.gds) == pytest.approx(3, abs=0.3)


def test_capacitor_units(library):
    # One unit of 30 x 30 um holds 2 fF/um2 x (30 + 0.15)^2 um2 = 1818.0 fF at tt 27 C
    largest = library.capacitance("cap_mim_m3_1", 30.0, 30.0, "tt", 27)
    assert largest == pytest.approx(2e-15 * 30.15 ** 2, rel=1e-3)
    assert sizing.capacitor_units(library, "cap_mim_m3_1", largest, "tt", 27)["units"] == 1
    two = sizing.capacitor_units(library, "cap_mim_m3_1", 1.001 * largest, "tt", 27)
    assert two["units"] == 2 and two["w"] == 30.0
    # The first pair's CCC, 1998.9 fF, is two units of 30 x 16.425 um, rounded to 0.01 um
    ccc = sizing.capacitor_units(library, "cap_mim_m3_1", 2e-15 * 30.15 * 33.15, "tt", 27)
    print(f"CCC: {ccc}")
    assert (ccc["units"], ccc["w"], ccc["l"]) == (2, 30.0, pytest.approx(16.425, abs=0.006))
    with pytest.raises(sizing.SizingError, match="needs 23 MIM units"):
        sizing.capacitor_units(library, "cap_mim_m3_1", 22.5 * largest, "tt", 27)
    with pytest.raises(sizing.SizingError, match="under the 2 um side"):
        sizing.capacitor_units(library, "cap_mim_m3_1", 0.05 * largest, "tt", 27)


def test_x3_sizing_refuses(library):
    # A supply too low for the stack, and x = 1, whose CG branch alone is already above the source
    with pytest.raises(sizing.SizingError, match="supply|across it"):
        sizing.size_x3(library, "tt", 27, sizing.X3Plan(vdd=1.0))
    with pytest.raises(sizing.SizingError, match="no inductor"):
        sizing.size_x3(library, "tt", 27, sizing.X3Plan(x=1.0))


def test_x3_judge_holds_fifteen_percent_either_way():
    lna_x3 = load_study("lna_x3")
    for error, verdict in ((0.149, True), (0.151, False), (-0.149, True), (-0.151, False)):
        assert lna_x3.judge(error) is verdict


# Settling loops
def test_a_loop_that_cannot_settle_fails():
    # A huge Cgd1 over a starved cascode gives the X-node loop a gain near gm1/D, about 500, so the passes diverge
    runaway = half(cg=device(5e-3, 0.0, 1e-5, 1e-15, 10e-12), cascode=device(1e-5), boost=device(), c_ccc=1e-15)
    with pytest.raises(equations.EquationError, match="did not settle"):
        equations.input_admittance(runaway, OMEGA)
    with pytest.raises(equations.EquationError, match="did not settle"):
        equations.cancelling_beta(runaway, OMEGA, 50.0)


def test_settled_loops_meet_their_tolerance():
    admittance, terms = equations.input_admittance(half(), OMEGA)
    again, _ = equations.input_admittance(half(), OMEGA, beta=terms["beta"])
    print(f"Y_in {admittance * 1e3:.6f} mS, with beta held {again * 1e3:.6f} mS")
    assert abs(again - admittance) <= 1e-8 * abs(admittance)
    assert equations.settled((1.0, 2.0), (1.0 + 0.5e-10, 2.0))
    assert not equations.settled((1.0, 2.0), (1.0 + 2e-10, 2.0))


def test_x3_sizing_that_cannot_settle_fails(library, monkeypatch):
    monkeypatch.setattr(equations, "settled", lambda before, after: False)
    with pytest.raises(equations.EquationError, match="CG width and source voltage did not settle"):
        sizing.size_x3(library, "tt", 27)
