"""Planted faults simulated on the schematic"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import project
from misgm import spice

SIZE_FAULTS = ("cg_width_halved", "boost_oversized")
FIGURES = {"sp": "s11_max_db", "ac": "gain_db", "noise": "nf_db", "op": "idd_ua"}
WORST = {"s11_max_db": max, "gain_db": min, "nf_db": max, "idd_ua": max}


def worst(points, name):
    """The corner where a figure is worst: the highest S11, NF and current, the lowest gain."""
    if not points:
        raise project.StudyError(f"no points of {name}")
    return WORST[name](points, key=points.get)


def patched(arguments, fault):
    """The sizes file with a fault patch applied in a scratch copy, read and checked."""
    if not shutil.which("patch"):
        raise project.StudyError("the faults study needs the patch command")
    with tempfile.TemporaryDirectory() as scratch:
        copy = Path(scratch) / "design" / "lna.sizes.toml"
        copy.parent.mkdir()
        shutil.copy(arguments.sizes, copy)
        patch = project.ROOT / "tests" / "faults" / f"{fault}.patch"
        result = subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=scratch, capture_output=True, text=True)
        if result.returncode:
            raise project.StudyError(f"{patch.name} does not apply to {arguments.sizes}: {result.stdout.strip()}")
        return project.load(argparse.Namespace(sizes=copy, spec=arguments.spec))[0]


def netlists(arguments):
    """{fault: netlists}; coupling_cap_open takes the units of XCCP out of the netlist, as the layout patch does."""
    checked, corners, temps = project.load(arguments)
    texts = {"clean": project.render(checked, arguments.sizes)}
    for fault in SIZE_FAULTS:
        texts[fault] = project.render(patched(arguments, fault), f"{arguments.sizes} with {fault}.patch")
    cell, removed = re.subn(r"(?m)^XCCP\d+ .*\n", "", texts["clean"]["lna.spice"])
    if not removed:
        raise project.StudyError("the cell has no XCCP to open")
    texts["coupling_cap_open"] = dict(texts["clean"], **{"lna.spice": cell})
    return texts, corners, temps


def study(argv):
    parser = argparse.ArgumentParser(description="every planted fault on the schematic at every corner")
    project.add_arguments(parser, project.ROOT / "build" / "study" / "faults")
    arguments = parser.parse_args(argv)
    texts, corners, temps = netlists(arguments)
    cases = [(fault, name, temp, bench) for fault in texts for name in corners for temp in temps for bench in FIGURES]

    # Replace the earlier results only now that every input reads
    shutil.rmtree(arguments.out, ignore_errors=True)

    def run(case):
        fault, name, temp, bench = case
        folder = arguments.out / f"{fault}_{name}_{temp}_{bench}"
        cells, includes = project.write(texts[fault], folder)
        deck = spice.deck(project.BENCHES / f"{bench}.sp", corners[name], temp, cells, includes)
        return spice.run(deck, folder, [FIGURES[bench]])[FIGURES[bench]]

    results = project.run_all(run, cases, "faults")

    # Tabulate the worst of each figure and where it falls
    print("| fault | S11 worst (dB) | gain least (dB) | NF worst (dB) | current most (uA) |")
    print("|---|---|---|---|---|")
    for fault in texts:
        columns = []
        for bench, name in FIGURES.items():
            points = {(corner, temp): results[fault, corner, temp, bench] for corner in corners for temp in temps}
            where = worst(points, name)
            columns.append(f"{points[where]:.2f} ({where[0]} {where[1]:g} C)")
        print(f"| {fault} | " + " | ".join(columns) + " |")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
