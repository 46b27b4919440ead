"""Reference and supply currents over corners for the weak-inversion core and a strong-inversion one"""

import argparse
import shutil
import sys

import project
from misgm import kit, netlist, reference, sizing, spice

NAMES = ["idd_ua", "iref_ua"]

# The strong-inversion core of the planning probes: one 1 um finger at L = 2 um, 1:4
STRONG = {"unit_fingers": 1, "core_finger": 1.0, "ratio": 4}


def core_sizes(checked, plan, library, changes):
    """The sizes with the reference core replaced, its resistor set for the same current at tt 27 C.

    The distribution diode, the sinks and the start-up detector are units of the core, so they follow it.
    """
    choice = reference.Reference(**dict(plan["reference"], **changes))
    length = reference.resistor_length(library, choice)
    unit = {"model": choice.core_model, "w": choice.core_finger, "l": choice.core_length, "nf": choice.unit_fingers}
    old = checked["reference_unit"]
    scale = unit["w"] * unit["nf"] / (old["w"] * old["nf"])
    moved = dict(checked, reference_unit=unit, reference_degenerated=dict(unit, nf=choice.degenerated_fingers),
                 reference_resistor=dict(checked["reference_resistor"], l=length))
    for name in ("cascode_sink", "boost_sink", "startup_detector"):
        copies = checked[name]["w"] * checked[name]["nf"] / (old["w"] * old["nf"])
        moved[name] = dict(unit, nf=max(1, round(copies * unit["nf"])), w=round(copies * unit["w"] * unit["nf"]
                                                                            / max(1, round(copies * unit["nf"])), 2))
    return moved, scale


def control(checked):
    device = f"@m.xbias.xmn1.m{kit.PREFIX}{checked['reference_unit']['model']}[id]"
    return ["op", "let idd_ua = -i(vdd) * 1e6", f"let iref_ua = {device} * 1e6", "print idd_ua iref_ua"]


def study(argv):
    parser = argparse.ArgumentParser(description="reference and supply current over corners, weak and strong core")
    parser.add_argument("--lut", type=project.Path, default=project.ROOT / "build" / "lut", help="the table folder")
    parser.add_argument("--plan", type=project.Path, default=project.ROOT / "design" / "lna.plan.toml",
                        help="the sizing plan whose [reference] the sizes hold (default: %(default)s)")
    project.add_arguments(parser, project.ROOT / "build" / "study" / "bias_cores")
    arguments = parser.parse_args(argv)
    checked, corners, temps = project.load(arguments)
    plan = sizing.read_plan(arguments.plan)
    library = project.library(arguments)
    strong, _ = core_sizes(checked, plan, library, STRONG)
    variants = {"weak (sizes file)": checked, "strong (1 x 1 um, 1:4)": strong}

    # Run the op bench on each core at every corner
    shutil.rmtree(arguments.out, ignore_errors=True)
    cases = [(label, name, temp) for label in variants for name in corners for temp in temps]

    def run(case):
        label, name, temp = case
        folder = arguments.out / f"{'weak' if label.startswith('weak') else 'strong'}_{name}_{temp:g}"
        texts = {file: netlist.render(template, variants[label], arguments.sizes)
                 for file, template in project.TEMPLATES.items()}
        cells, includes = project.write(texts, folder)
        deck = spice.deck(project.BENCHES / "op.sp", corners[name], temp, cells, includes, control(variants[label]))
        return spice.run(deck, folder, NAMES)

    results = project.run_all(run, cases, "bias_cores")

    # Tabulate against tt 27 C
    for label in variants:
        typical = results[label, "tt", 27]
        print(f"\n{label}: reference and supply current, and each over its value at tt 27 C\n")
        print("| corner | temp (C) | reference (uA) | ratio | supply (uA) | ratio |")
        print("|---|---|---|---|---|---|")
        for name in corners:
            for temp in temps:
                found = results[label, name, temp]
                print(f"| {name} | {temp:g} | {found['iref_ua']:.3f} | {found['iref_ua'] / typical['iref_ua']:.3f} | "
                      f"{found['idd_ua']:.1f} | {found['idd_ua'] / typical['idd_ua']:.3f} |")
        low = min(results[label, name, temp]["idd_ua"] for name in corners for temp in temps)
        high = max(results[label, name, temp]["idd_ua"] for name in corners for temp in temps)
        print(f"\nbias_cores: {label}: supply {low:.1f} to {high:.1f} uA, {high / low:.2f} times")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
