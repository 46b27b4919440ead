"""Input match and the hand figures of the first-cut sizing"""

import argparse
import shutil
import sys

import numpy as np

import project
from misgm import kit, rf, spice

TYPICAL = ("tt", 27)
FLAT = ("ss", 85)
PORT_OHM = 50
HALF = "p"
POINTS = "lin 61 0.4g 1.0g"
SPOTS = {"zin_50m": 50e6, "zin_900m": 0.9e9, "zin_1g": 1.0e9}
DIVIDER_AT = 0.4e9


# Load resistance of half P: its DC drop over the current in its body
LOAD = ["let v_supply = v(vdd)", "let v_out = v(outp)", f"let i_load = @r.xdut.xrl{HALF}.x0.rbody[i]",
        "print v_supply v_out i_load"]


def readout(checked):
    """Control lines of the typical run: the operating point of half P, then Zin and the CCC divider."""
    boost = f"@m.xdut.xm5{HALF}.m{kit.PREFIX}{checked['boost']['model']}"
    lines = ["op"] + LOAD + [f"let id_boost = {boost}[id]", "print id_boost"]
    for role, name in (("cg", f"xm1{HALF}"), ("cascode", f"xm3{HALF}")):
        device = f"@m.xdut.{name}.m{kit.PREFIX}{checked[role]['model']}"
        quantities = ("gm", "gmbs", "gds", "id") if role == "cg" else ("gm",)
        lines += [f"let {quantity}_{role} = {device}[{quantity}]" for quantity in quantities]
    lines += ["let v_in = v(inp)", "print gm_cg gmbs_cg gds_cg id_cg gm_cascode v_in"]
    for name, frequency in SPOTS.items():
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", "let z = v(inp) / i(vip)",
                  f"let {name}_re = real(z)", f"let {name}_im = imag(z)", f"print {name}_re {name}_im"]
    lines += [f"ac lin 1 {DIVIDER_AT:g} {DIVIDER_AT:g}", f"let divider = abs(v(xdut.gcg{HALF}) / v(inn))",
              "print divider"]
    return lines


# Impedance at the balun port and at the pin of half P, over the band
SWEEP = [f"ac {POINTS}", "let zb = v(bal) / ((v(src) - v(bal)) / 50)", "let zin = v(inp) / i(vip)",
         "let zb_re = real(zb)", "let zb_im = imag(zb)", "let zin_re = real(zin)", "let zin_im = imag(zin)",
         "set wr_singlescale", "set wr_vecnames", "wrdata zin.txt zb_re zb_im zin_re zin_im"]


def hand(point, checked):
    """Re(Zin) from the conductance formula, gm/ID and ID/W of the CG device."""
    resistor = point["input_ohm"]
    formula = (1 + point["gds_cg"] / point["gm_cascode"]) / (2 * point["gm_cg"] + point["gmbs_cg"] + 1 / resistor)
    width = checked["cg"]["w"] * checked["cg"]["nf"]
    return formula, point["gm_cg"] / point["id_cg"], point["id_cg"] * 1e6 / width


def parallel(impedance, frequency):
    """The resistance and capacitance in parallel that make the impedance at the frequency."""
    admittance = 1 / impedance
    return 1 / admittance.real, admittance.imag / (2 * np.pi * frequency)


def worst(table):
    """Worst S11 over the band with the complex impedance and with its real part alone."""
    frequency = np.array(table["frequency"])
    port = np.array(table["zb_re"]) + 1j * np.array(table["zb_im"])
    complex_db = rf.reflection_db(frequency, port, PORT_OHM)
    real_db = rf.reflection_db(frequency, port.real, PORT_OHM)
    i = int(np.argmax(complex_db))
    return {"frequency": frequency[i], "s11": complex_db[i], "s11_real": real_db[i],
            "zin_re": table["zin_re"][i], "zin_im": table["zin_im"][i]}


def study(argv):
    parser = argparse.ArgumentParser(description="input match and the hand figures of the first-cut sizing")
    project.add_arguments(parser, project.ROOT / "build" / "study" / "match")
    arguments = parser.parse_args(argv)
    checked, corners, temps = project.load(arguments)
    texts = project.render(checked, arguments.sizes)
    project.pick(corners, temps, *TYPICAL)
    project.pick(corners, temps, *FLAT)
    points = [(name, temp) for name in corners for temp in temps]

    # Replace the earlier results only now that every input reads
    shutil.rmtree(arguments.out, ignore_errors=True)

    def run(key):
        kind, name, temp = key
        folder = arguments.out / f"{kind}_{name}_{temp:g}"
        cells, includes = project.write(texts, folder)
        control = {"typical": readout(checked), "load": ["op"] + LOAD, "sweep": SWEEP}[kind]
        deck = spice.deck(project.BENCHES / "ac.sp", corners[name], temp, cells, includes, control=control)
        figures = spice.run(deck, folder)
        if kind != "sweep":
            return figures
        return worst(spice.columns(folder / "zin.txt", ["frequency", "zb_re", "zb_im", "zin_re", "zin_im"]))

    cases = [("typical", *TYPICAL), ("load", *FLAT)] + [("sweep", name, temp) for name, temp in points]
    results = project.run_all(run, cases, "match")

    # Tabulate the typical point
    point = results["typical", *TYPICAL]
    needed = ["gm_cg", "gmbs_cg", "gds_cg", "id_cg", "gm_cascode", "v_in", "divider", "v_supply", "v_out",
              "i_load", "id_boost"] + [
        f"{name}_{part}" for name in SPOTS for part in ("re", "im")]
    missing = [name for name in needed if name not in point]
    if missing:
        raise project.StudyError(f"the typical run printed no {', '.join(missing)}")
    # The input resistor carries the whole CG current, so its DC drop over that current is R_in
    point["input_ohm"] = point["v_in"] / point["id_cg"]
    formula, gm_id, id_w = hand(point, checked)
    print(f"Half P at {TYPICAL[0]} {TYPICAL[1]} C on the schematic (RL also at {FLAT[0]} {FLAT[1]} C), "
          "from `.op` and `.ac` of benches/ac.sp:\n")
    print("| figure | value |")
    print("|---|---|")
    print(f"| gm1, gmb1, gds1 (mS) | {point['gm_cg'] * 1e3:.2f}, {point['gmbs_cg'] * 1e3:.2f}, {point['gds_cg'] * 1e3:.2f} |")
    print(f"| gm3 (mS) | {point['gm_cascode'] * 1e3:.2f} |")
    print(f"| ID1 (uA), gm1/ID1 (1/V), ID1/W1 (uA/um) | {point['id_cg'] * 1e6:.1f}, {gm_id:.1f}, {id_w:.2f} |")
    print(f"| R_in, DC drop over ID1 (V, ohm) | {point['v_in']:.3f}, {point['input_ohm']:.1f} |")
    print(f"| Re(Zin) from the conductance formula (ohm) | {formula:.1f} |")
    for name, frequency in SPOTS.items():
        z = complex(point[f"{name}_re"], point[f"{name}_im"])
        shunt_ohm, shunt_farad = parallel(z, frequency)
        print(f"| Zin at {frequency / 1e9:g} GHz: series (ohm); R parallel C (ohm, pF) | {z.real:.1f} {z.imag:+.1f}j; "
              f"{shunt_ohm:.1f}, {shunt_farad * 1e12:.2f} |")
    print(f"| CCC divider, v(GCGP) over v(RFINN) at {DIVIDER_AT / 1e9:g} GHz | {point['divider']:.3f} |")
    boost_width = checked["boost"]["w"] * checked["boost"]["nf"]
    boost_ua = abs(point["id_boost"]) * 1e6
    print(f"| boost M5: ID (uA), ID/W (uA/um), share of ID1 | {boost_ua:.1f}, {boost_ua / boost_width:.2f}, "
          f"{boost_ua / (point['id_cg'] * 1e6):.3f} |")
    for (name, temp), load in ((TYPICAL, point), (FLAT, results["load", *FLAT])):
        if not {"v_supply", "v_out", "i_load"} <= set(load):
            raise project.StudyError(f"the run at {name} {temp} C printed no load figures")
        drop = load["v_supply"] - load["v_out"]
        print(f"| RL at {name} {temp} C: drop (V) over current (uA) | {drop:.3f} V / {load['i_load'] * 1e6:.1f} uA "
              f"= {drop / load['i_load']:.0f} ohm |")

    # Tabulate the worst S11 of each corner
    print("\nWorst S11 over 0.4 to 1.0 GHz at the balun port, with the complex Zin and with its real part alone:\n")
    print("| corner | temp (C) | at (GHz) | Re(Zin) (ohm) | Im(Zin) (ohm) | S11 (dB) | S11 of Re(Zin) alone (dB) | cost of Im(Zin) (dB) |")
    print("|---|---|---|---|---|---|---|---|")
    for name, temp in points:
        w = results["sweep", name, temp]
        print(f"| {name} | {temp:g} | {w['frequency'] / 1e9:.2f} | {w['zin_re']:.1f} | {w['zin_im']:.1f} | "
              f"{w['s11']:.2f} | {w['s11_real']:.2f} | {w['s11'] - w['s11_real']:.2f} |")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
