"""Design equations against ngspice on the pair's schematic"""

import argparse
import math
import shutil
import sys

import numpy as np

import project
from misgm import equations, sizing, spice

FREQUENCY = 0.9e9
BAND = np.linspace(0.4e9, 1.0e9, 61)
HALF = "p"

# Nodes of half P that the operating point reads
NODES = {"vdd": "vdd", "rfin": "inp", "gcg": f"xdut.gcg{HALF}", "x": f"xdut.x{HALF}", "gcas": f"xdut.gcas{HALF}",
         "out": "outp", "ibbst": "ibbst"}
FIGURES = [f"op_{name}" for name in NODES] + ["zin_re", "zin_im", "yin_re", "yin_im"]


def control(nodes):
    """Operating point at these nodes, then Zin, the parallel resistance and the gain over the band."""
    return (["op"] + [f"let op_{name} = v({node})" for name, node in nodes.items()]
            + [f"print op_{name}" for name in nodes]
            + ["ac lin 1 0.9g 0.9g", "let zin = v(inp) / i(vip)", "let zin_re = real(zin)", "let zin_im = imag(zin)",
               "let yin_re = real(1 / zin)", "let yin_im = imag(1 / zin)", "print zin_re zin_im yin_re yin_im",
               "ac lin 61 0.4g 1.0g", "let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
               "set wr_singlescale", "set wr_vecnames", "wrdata gain.txt gain"])


def simulate(checked, source, corner, temp, folder, layout=None):
    """ngspice figures of the schematic: operating point, Zin at 0.9 GHz, gain over the band and NF.

    With a Layout the pair holds its wiring, and the operating point takes the CG source and the gates behind it.
    """
    texts = project.render(checked, source, layout)
    nodes = dict(NODES)
    if layout is not None:
        inner = project.wiring_nodes(layout, HALF)
        nodes |= {"rfin": inner["source"], "gcg": inner["gcg"], "gcas": inner["gcas"]}
    figures = {}
    for bench, lines in (("ac", control(nodes)), ("noise", None)):
        run = folder / bench
        shutil.rmtree(run, ignore_errors=True)
        cells, includes = project.write(texts, run)
        deck = spice.deck(project.BENCHES / f"{bench}.sp", corner, temp, cells, includes, lines)
        figures |= spice.run(deck, run, FIGURES if lines else ["nf_db"])
    gains = spice.columns(folder / "ac" / "gain.txt", ["frequency", "gain"])
    figures["gain_band"] = np.array(gains["gain"])
    if len(gains["frequency"]) != len(BAND):
        raise spice.SpiceError(f"{folder / 'ac' / 'gain.txt'} holds {len(gains['frequency'])} points, not {len(BAND)}")
    return figures


def model(checked, library, corner_name, temp, figures, layout=None):
    """The equation model's figures at the operating point ngspice found, with a Layout's wiring when given."""
    op = {name: figures[f"op_{name}"] for name in NODES}
    half = sizing.half_from_op(checked, library, corner_name, temp, op, 0.0 if layout is None else layout)
    pair = equations.Pair(half)
    omega = 2 * math.pi * FREQUENCY
    admittance, terms = equations.input_admittance(half, omega)
    excess, shares = pair.noise(FREQUENCY)

    # Give the wiring to the input resistor its own share
    # The model folds that wiring into the input resistor, and two resistors in series at one temperature share
    # their noise in proportion to their resistance.
    if layout is not None and layout.r_input:
        wiring = shares["input resistor"] * layout.r_input / half.r_in
        shares["input resistor"] -= wiring
        shares["input wiring"] = shares.get("input wiring", 0.0) + wiring
    gains = [20 * math.log10(abs(pair.gain(frequency))) for frequency in BAND]
    m1, m3 = half.cg, half.cascode
    paper = equations.zin_paper(2 * m1.gm + m1.gmb, 1 / m1.gds, equations.zeq_paper(m3.gm, 0.0))
    return {"half": half, "zin": pair.zin(FREQUENCY), "series_form": equations.series_form(half, omega),
            "parallel_form": equations.conductance_form(half, omega), "admittance": admittance, "terms": terms,
            "paper": paper, "gain": 20 * math.log10(abs(pair.gain(FREQUENCY))),
            "gain_form": 20 * math.log10(abs(equations.gain_form(half, omega))),
            "flatness": equations.flatness_db(gains), "nf": equations.noise_figure_db(excess), "excess": excess,
            "shares": shares, "residual": equations.cancelling_residual(half, omega, pair.source_ohm),
            "beta_cancel": equations.cancelling_beta(half, omega, pair.source_ohm)}


def compare(figures, result):
    """Rows of (figure, ngspice, model, error) at 0.9 GHz, each like with like."""
    zin = complex(figures["zin_re"], figures["zin_im"])
    parallel = 1 / figures["yin_re"]
    gain_sim = float(np.interp(FREQUENCY, BAND, figures["gain_band"]))
    flat_sim = float(figures["gain_band"].max() - figures["gain_band"].min())
    return [("Re(Zin), nodal model, ohm", zin.real, result["zin"].real),
            ("Re(Zin), series form with C_in, ohm", zin.real, result["series_form"]),
            ("parallel R, conductance form, ohm", parallel, result["parallel_form"]),
            ("Zin, paper's plain form, ohm", zin.real, result["paper"].real),
            ("gain at 0.9 GHz, nodal model, dB", gain_sim, result["gain"]),
            ("gain at 0.9 GHz, closed form, dB", gain_sim, result["gain_form"]),
            ("flatness, dB", flat_sim, result["flatness"]),
            ("NF, hand noise sum, dB", figures["nf_db"], result["nf"])]


def study(argv):
    parser = argparse.ArgumentParser(description="compare the design equations with ngspice on the pair")
    parser.add_argument("corner", nargs="?", default="tt", help="a corner name of the specification")
    parser.add_argument("temp", nargs="?", type=float, default=27, help="a row temperature of the specification, in C")
    parser.add_argument("--lut", type=project.Path, default=project.ROOT / "build" / "lut", help="the table folder")
    project.add_arguments(parser, project.ROOT / "build" / "study" / "equations_lna")
    arguments = parser.parse_args(argv)
    checked, corners, temps = project.load(arguments)
    corner = project.pick(corners, temps, arguments.corner, arguments.temp, parser)
    library = project.library(arguments)
    folder = arguments.out / f"{arguments.corner}_{arguments.temp:g}"
    figures = simulate(checked, arguments.sizes, corner, arguments.temp, folder)
    result = model(checked, library, arguments.corner, arguments.temp, figures)

    # Tabulate
    print(f"equations_lna: {arguments.corner} {arguments.temp:g} C, half {HALF.upper()}")
    print("| figure | ngspice | equations | error |")
    print("|---|---|---|---|")
    for name, simulated, modelled in compare(figures, result):
        error = f"{modelled - simulated:+.2f} dB" if "dB" in name else f"{(modelled - simulated) / simulated:+.1%}"
        print(f"| {name} | {simulated:.2f} | {modelled:.2f} | {error} |")
    terms = result["terms"]
    print(f"alpha {terms['alpha']:.3f}, beta {terms['beta']:.3f}, Zeq {terms['zeq']:.1f} ohm, "
          f"cancelling beta {result['beta_cancel']:.2f}, residual {abs(result['residual']):.3f}")
    print("| contributor | share of F - 1 |")
    print("|---|---|")
    for label, share in sorted(result["shares"].items(), key=lambda item: -item[1]):
        print(f"| {label} | {share:.3f} |")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
