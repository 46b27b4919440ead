"""Speed of misgm size against ngspice on the schematic"""

import argparse
import os
import shutil
import sys
import time
from pathlib import Path

import project

from misgm import allowance, sizes, sizing, spice

BENCHES = ("ac", "op", "sp", "noise")
FIGURES = {"ac": ["gain_db", "flatness_db"], "op": ["idd_ua"], "sp": ["s11_max_db"], "noise": ["nf_db"]}

# Candidate points judged per second times ngspice seconds a point that the search must reach
LEAST_RATIO = 500.0


def ratio(points, search_seconds, spice_seconds):
    """(points judged per second, their ratio to one ngspice point) of a search against the benches."""
    for name, value in (("points", points), ("search seconds", search_seconds), ("ngspice seconds", spice_seconds)):
        if not isinstance(value, (int, float)) or not value > 0:
            raise project.StudyError(f"{name} must be a positive number, not {value!r}")
    rate = points / search_seconds
    return rate, rate * spice_seconds


def verdict(found):
    return "met" if found >= LEAST_RATIO else "missed"


def search(arguments):
    """(points judged, points with figures, seconds) of one search of the plan on one core."""
    plan = sizing.read_plan(arguments.plan)
    wiring = allowance.read(arguments.allowance) if arguments.allowance else None
    start = time.perf_counter()
    prediction, results, _, context = sizing.size_pair(plan, arguments.lut, arguments.spec, 1, wiring,
                                                       project.TABLE_PLAN)
    seconds = time.perf_counter() - start
    choice = {key: prediction.sizes[section][field] for key, (section, field) in sizing.SEARCHED.items()}
    print(f"bench-size: searched {len(results)} choices in {seconds:.1f} s, picked {choice} at "
          f"{prediction.replica_ua:g} uA", flush=True)
    return context.judged, context.figured, seconds


def benches(arguments):
    """ngspice seconds of the four benches of one point on the schematic, one after the other on one thread."""
    checked = sizes.read(arguments.sizes, project.TEMPLATES.values())
    corners, _ = project.specification(arguments.spec)
    texts = project.render(checked, arguments.sizes)
    start = time.perf_counter()
    for bench in BENCHES:
        run = arguments.out / bench
        shutil.rmtree(run, ignore_errors=True)
        cells, includes = project.write(texts, run)
        deck = spice.deck(project.BENCHES / f"{bench}.sp", corners["tt"], 27, cells, includes)
        found = spice.run(deck, run, FIGURES[bench])
        print(f"bench-size: {bench} at tt 27 C: " + ", ".join(f"{name} {value:.3f}" for name, value in found.items()),
              flush=True)
    return time.perf_counter() - start


def study(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plan", type=Path, default=project.ROOT / "design" / "lna.plan.toml")
    parser.add_argument("--lut", type=Path, default=project.ROOT / "build" / "lut")
    parser.add_argument("--spec", type=Path, default=project.SPEC)
    parser.add_argument("--sizes", type=Path, default=project.SIZES)
    parser.add_argument("--allowance", type=Path, default=project.ROOT / "design" / "lna.allowance.toml")
    parser.add_argument("--out", type=Path, default=project.ROOT / "build" / "bench_size")
    arguments = parser.parse_args(argv)

    # Hold the whole run to one core
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    print(f"bench-size: on core {core}", flush=True)

    # Time the benches, then the search
    spice_seconds = benches(arguments)
    points, figured, search_seconds = search(arguments)
    rate, found = ratio(points, search_seconds, spice_seconds)
    print("| figure | value |")
    print("|---|---|")
    print(f"| candidate points judged | {points} |")
    print(f"| of them with S11, gain, flatness and NF | {figured} |")
    print(f"| search time, one core | {search_seconds:.1f} s |")
    print(f"| points judged per second | {rate:.1f} |")
    print(f"| ngspice, four benches of one point | {spice_seconds:.3f} s |")
    print(f"| ratio | {found:.0f} |")
    print(f"bench-size: ratio {found:.0f} against the least {LEAST_RATIO:g}: {verdict(found)}")
    if found < LEAST_RATIO:
        raise project.StudyError(f"the search judges {found:.0f} points in the time ngspice runs one, under "
                                 f"{LEAST_RATIO:g}")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
