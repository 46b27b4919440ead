"""The x = 3 study point: sized by misgm, Re(Zin) against ngspice"""

import argparse
import math
import shutil
import sys

import project
from misgm import equations, netlist, sizes, sizing, spice

CORNER, TEMP = "tt", 27
TEMPLATES = {"lna_x3.spice": project.ROOT / "study" / "templates" / "lna_x3.spice.j2",
             "dut.spice": project.ROOT / "study" / "templates" / "lna_x3_dut.spice.j2"}
TOLERANCE = 0.15

# Operating point of half P and Zin at 0.9 GHz
NODES = {"rfin": "inp", "x": "xdut.xp", "y": "xdut.yp", "out": "outp"}
CONTROL = (["op"] + [f"let op_{name} = v({node})" for name, node in NODES.items()]
           + [f"print op_{name}" for name in NODES]
           + ["ac lin 1 0.9g 0.9g", "let zin = v(inp) / i(vip)", "let zin_re = real(zin)", "let zin_im = imag(zin)",
              "let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))", "print zin_re zin_im gain"])
FIGURES = [f"op_{name}" for name in NODES] + ["zin_re", "zin_im", "gain"]


def design(library, corner, temp, folder):
    """Size the study point and write its sizes file; the checked sizes, misgm's operating point and model."""
    values, op, half, currents = sizing.size_x3(library, corner, temp)
    plan = sizing.X3Plan()
    values = {"kit": "sky130", **values,
              "inductor": {"henry": half.l_int, "ohm": half.r_int, "quality": plan.q_inductor},
              "bias": {"cg": round(op["gcg"], 6), "cascode": round(op["gcas"], 6), "boost": round(op["ibbst"], 6)}}
    path = folder / "lna_x3.sizes.toml"
    sizes.write(path, values, "x = 3 study point of the pair, sized by study/lna_x3.py")
    return sizes.read(path, TEMPLATES.values()), path, op, half, currents


def simulate(checked, path, corner, temp, folder):
    """ngspice .op and .ac of the study circuit through the ac bench."""
    for name, template in TEMPLATES.items():
        (folder / name).write_text(netlist.render(template, checked, path))
    run = folder / "ac"
    shutil.rmtree(run, ignore_errors=True)
    deck = spice.deck(project.BENCHES / "ac.sp", corner, temp, [folder / "lna_x3.spice"],
                      {"dut.spice": folder / "dut.spice"}, CONTROL)
    return spice.run(deck, run, FIGURES)


def paper_form(half, frequency):
    """The paper's plain form: (1/gm)(1 + Zeq/rds), gm = 2 gm1 + gmb1, Zeq = (1 + (w L gm3)^2)/gm3."""
    m1, m3 = half.cg, half.cascode
    q = equations.q_paper(2 * math.pi * frequency, half.l_int, m3.gm)
    return equations.zin_paper(2 * m1.gm + m1.gmb, 1 / m1.gds, equations.zeq_paper(m3.gm, q))


def lmatch_form(half, frequency):
    """The paper's form with the lossy Q of the inductor: (1/gm)(1 + Zeq/rds), Zeq = (1/gm3 + R)(1 + Q^2)."""
    m1, m3 = half.cg, half.cascode
    zeq = equations.zeq_lmatch(2 * math.pi * frequency, half.l_int, m3.gm, half.r_int)
    return equations.zin_paper(2 * m1.gm + m1.gmb, 1 / m1.gds, zeq)


def compare(figures, half, frequency):
    """Rows of (form, Re(Zin) from the form, error against ngspice)."""
    simulated = figures["zin_re"]
    omega = 2 * math.pi * frequency
    forms = [("circuit form, nodal", equations.Pair(half).zin(frequency).real),
             ("circuit form, closed", equations.series_form(half, omega)),
             ("paper's form with the lossy Q", lmatch_form(half, frequency)),
             ("paper's plain form", paper_form(half, frequency))]
    return [(name, value, (value - simulated) / simulated) for name, value in forms]


def judge(error):
    """The acceptance test: the circuit form within the tolerance of ngspice, either way."""
    return abs(error) <= TOLERANCE


def study(argv):
    parser = argparse.ArgumentParser(description="size the x = 3 study point and compare Re(Zin) with ngspice")
    parser.add_argument("--lut", type=project.Path, default=project.ROOT / "build" / "lut", help="the table folder")
    parser.add_argument("--spec", type=project.Path, default=project.SPEC, help="specification (default: %(default)s)")
    parser.add_argument("--out", type=project.Path, default=project.ROOT / "build" / "study" / "lna_x3",
                        help="results folder (default: %(default)s)")
    arguments = parser.parse_args(argv)
    corners, temps = project.specification(arguments.spec)
    corner = project.pick(corners, temps, CORNER, TEMP)
    library = project.library(arguments)
    arguments.out.mkdir(parents=True, exist_ok=True)
    checked, path, op, half, currents = design(library, CORNER, TEMP, arguments.out)
    figures = simulate(checked, path, corner, TEMP, arguments.out)
    omega = 2 * math.pi * 0.9e9
    terms = equations.input_admittance(half, omega)[1]

    # Report the design and the comparison
    print(f"lna_x3: {CORNER} {TEMP} C, sizes in {path}")
    print(f"CG {checked['cg']['nf']} x {checked['cg']['w']:g} um at {currents['cg'] * 1e6:.0f} uA, "
          f"cascode {checked['cascode']['nf']} x {checked['cascode']['w']:g} um at {currents['cascode'] * 1e6:.0f} uA, "
          f"boost {checked['boost']['nf']} x {checked['boost']['w']:g} um; L = {half.l_int * 1e9:.1f} nH, "
          f"R = {half.r_int:.1f} ohm (Q_L {sizing.X3Plan().q_inductor:g})")
    print(f"gm1 {half.cg.gm * 1e3:.2f} mS, rds1 {1 / half.cg.gds:.0f} ohm, gm3 {half.cascode.gm * 1e3:.2f} mS, "
          f"Zeq {terms['zeq']:.0f} ohm, 1 + Re(Zeq)/rds1 = {1 + terms['zeq'].real * half.cg.gds:.2f}")
    print("| node | misgm | ngspice |")
    print("|---|---|---|")
    for name in NODES:
        print(f"| {name} | {op[name]:.3f} V | {figures[f'op_{name}']:.3f} V |")
    print(f"ngspice: Re(Zin) {figures['zin_re']:.2f} ohm, Im(Zin) {figures['zin_im']:.2f} ohm, gain {figures['gain']:.2f} dB")
    print("| form | Re(Zin) | error |")
    print("|---|---|---|")
    misses = 0
    for name, value, error in compare(figures, half, 0.9e9):
        print(f"| {name} | {value:.2f} ohm | {error:+.1%} |")
    error = compare(figures, half, 0.9e9)[0][2]
    if not judge(error):
        print(f"lna_x3: FAIL, the circuit form is {error:+.1%} from ngspice, over {TOLERANCE:.0%}")
        raise SystemExit(1)
    print(f"lna_x3: PASS, the circuit form is within {TOLERANCE:.0%} of ngspice")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
