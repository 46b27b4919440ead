"""Cascode-gate coupling in and opened"""

import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from misgm import kit, netlist, spice

ROOT = kit.ROOT
RUNS = ROOT / "build" / "study" / "coupling"
CORNERS = [("tt", "typ", 27), ("ss", "high", 85)]
FIGURES = {"sp": ["s11_max_db"], "ac": ["gain_db"], "noise": ["nf_db"]}


def cell(opened):
    text = netlist.render("lna.spice.j2", netlist.read_sizes())
    if opened:
        text = re.sub(r"(?m)^XCC[PN] .*\n", "", text)
    return text


def run(case):
    opened, (process, passives, temp), bench = case
    folder = RUNS / f"{'opened' if opened else 'in'}_{process}_{temp}_{bench}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lna.spice").write_text(cell(opened))
    (folder / "bias.spice").write_text(netlist.bias_params(netlist.read_sizes()))
    body = spice.bench(ROOT / "benches" / f"{bench}.sp", {"bias.spice": folder / "bias.spice"})
    deck = spice.header(process, temp, 1.2, passives) + f".include {folder / 'lna.spice'}\n" + body
    return case, spice.run(deck, folder, FIGURES[bench])


def main():
    cases = [(opened, corner, bench) for opened in (False, True) for corner in CORNERS for bench in FIGURES]
    shutil.rmtree(RUNS, ignore_errors=True)
    print(f"coupling: {len(cases)} runs in {RUNS}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(run, cases))

    # Tabulate
    print("| coupling capacitors | corner | NF (dB) | gain (dB) | S11 worst (dB) |")
    print("|---|---|---|---|---|")
    for opened in (False, True):
        for process, passives, temp in CORNERS:
            corner = (process, passives, temp)
            figures = {name: results[(opened, corner, bench)][name] for bench, names in FIGURES.items() for name in names}
            print(f"| {'opened' if opened else 'in'} | {process} {temp} C | {figures['nf_db']:.2f} | "
                  f"{figures['gain_db']:.2f} | {figures['s11_max_db']:.2f} |")


if __name__ == "__main__":
    main()
