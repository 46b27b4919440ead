"""Planted faults simulated on the schematic"""

import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from misgm import kit, netlist, spice

ROOT = kit.ROOT
RUNS = ROOT / "build" / "study" / "faults"
CORNERS = [(process, passives, temp) for process, passives in (("tt", "typ"), ("ss", "high"), ("ff", "low"))
           for temp in (-40, 27, 85)]
FIGURES = {"sp": "s11_max_db", "ac": "gain_db", "noise": "nf_db", "op": "idd_ua"}
WORST = {"s11_max_db": max, "gain_db": min, "nf_db": max, "idd_ua": max}


def worst(points, name):
    """The corner where a figure is worst: the highest S11, NF and current, the lowest gain."""
    if not points:
        raise ValueError(f"no points of {name}")
    return WORST[name](points, key=points.get)


def patched_sizes(patch):
    """The sizes file with a fault patch applied in a scratch copy."""
    with tempfile.TemporaryDirectory() as scratch:
        (Path(scratch) / "design").mkdir()
        shutil.copy(netlist.SIZES, Path(scratch) / "design")
        subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / patch)], cwd=scratch, check=True)
        return netlist.read_sizes(Path(scratch) / "design" / netlist.SIZES.name)


def netlists():
    """{fault: (cell text, bias text)}; coupling_cap_open takes XCCP out of the netlist, as the layout patch does."""
    clean = netlist.read_sizes()
    found = {"clean": clean}
    for name in ("cg_width_halved", "boost_oversized"):
        found[name] = patched_sizes(f"tests/faults/{name}.patch")
    texts = {name: (netlist.render("lna.spice.j2", sizes), netlist.bias_params(sizes)) for name, sizes in found.items()}
    cell, bias = texts["clean"]
    texts["coupling_cap_open"] = (re.sub(r"(?m)^XCCP .*\n", "", cell), bias)
    return texts


def run(case):
    fault, texts, (process, passives, temp), bench = case
    folder = RUNS / f"{fault}_{process}_{temp}_{bench}"
    folder.mkdir(parents=True)
    (folder / "lna.spice").write_text(texts[0])
    (folder / "bias.spice").write_text(texts[1])
    deck = spice.header(process, temp, 1.2, passives) + f".include {folder / 'lna.spice'}\n"
    deck += spice.bench(ROOT / "benches" / f"{bench}.sp", {"bias.spice": folder / "bias.spice"})
    return (fault, process, temp, bench), spice.run(deck, folder, [FIGURES[bench]])[FIGURES[bench]]


def main():
    shutil.rmtree(RUNS, ignore_errors=True)
    texts = netlists()
    cases = [(fault, text, corner, bench) for fault, text in texts.items() for corner in CORNERS for bench in FIGURES]
    print(f"faults: {len(cases)} runs in {RUNS}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(run, cases))

    # Tabulate the worst of each figure and where it falls
    print("| fault | S11 worst (dB) | gain least (dB) | NF worst (dB) | current most (uA) |")
    print("|---|---|---|---|---|")
    for fault in texts:
        columns = []
        for bench, name in FIGURES.items():
            points = {(process, temp): results[fault, process, temp, bench] for process, _, temp in CORNERS}
            where = worst(points, name)
            columns.append(f"{points[where]:.2f} ({where[0]} {where[1]} C)")
        print(f"| {fault} | " + " | ".join(columns) + " |")


if __name__ == "__main__":
    main()
