"""Cascode-gate coupling in and opened"""

import argparse
import re
import shutil
import sys

import project
from misgm import spice

POINTS = [("tt", 27), ("ss", 85)]
FIGURES = {"sp": "s11_max_db", "ac": "gain_db", "noise": "nf_db"}


def decks(arguments):
    """{(state, corner, temp, bench): (netlists, deck builder)}, every input checked before anything is written."""
    checked, corners, temps = project.load(arguments)
    clean = project.render(checked, arguments.sizes)
    cell, removed = re.subn(r"(?m)^XCC[PN]\d+ .*\n", "", clean["lna.spice"])
    opened = dict(clean, **{"lna.spice": cell})
    if removed != 2:
        raise project.StudyError("the cell has no cascode-gate coupling capacitors XCCP and XCCN to open")
    for name, temp in POINTS:
        project.pick(corners, temps, name, temp)
    return {(state, name, temp, bench): (texts, corners[name])
            for state, texts in (("in", clean), ("opened", opened))
            for name, temp in POINTS for bench in FIGURES}


def study(argv):
    parser = argparse.ArgumentParser(description="NF, gain and S11 with the cascode-gate coupling in and opened")
    project.add_arguments(parser, project.ROOT / "build" / "study" / "coupling")
    arguments = parser.parse_args(argv)
    cases = decks(arguments)

    # Replace the earlier results only now that every input reads
    shutil.rmtree(arguments.out, ignore_errors=True)

    def run(key):
        state, name, temp, bench = key
        texts, corner = cases[key]
        folder = arguments.out / f"{state}_{name}_{temp}_{bench}"
        cells, includes = project.write(texts, folder)
        deck = spice.deck(project.BENCHES / f"{bench}.sp", corner, temp, cells, includes)
        return spice.run(deck, folder, [FIGURES[bench]])[FIGURES[bench]]

    results = project.run_all(run, list(cases), "coupling")

    # Tabulate
    print("| coupling capacitors | corner | NF (dB) | gain (dB) | S11 worst (dB) |")
    print("|---|---|---|---|---|")
    for state in ("in", "opened"):
        for name, temp in POINTS:
            figure = {bench: results[state, name, temp, bench] for bench in FIGURES}
            print(f"| {state} | {name} {temp} C | {figure['noise']:.2f} | {figure['ac']:.2f} | {figure['sp']:.2f} |")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
