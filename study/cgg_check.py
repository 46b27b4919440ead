"""Gate capacitance of one device three ways"""

import argparse
import shutil
import sys

import project
from misgm import kit, netlist, spice

MODEL = "nfet_01v8_lvt"
FIGURES = ["cgg_op", "cgso", "cgdo", "cgbo", "cgg_ac"]


def deck(arguments, corner):
    """One device with every terminal on a DC source; the gate source alone carries the AC drive."""
    device = f"@m.x1.m{kit.PREFIX}{MODEL}"
    geometry = netlist.fet({"model": MODEL, "w": arguments.w / arguments.nf, "nf": arguments.nf, "l": arguments.l})
    lines = [f"Vg g 0 dc {arguments.vgs:g} ac 1", f"Vd d 0 dc {arguments.vds:g}", f"Vb b 0 dc {-arguments.vsb:g}",
             f"X1 d g 0 b {geometry}", ".control", "op",
             f"let cgg_op = {device}[cgg]", f"let cgso = {device}[cgso]", f"let cgdo = {device}[cgdo]",
             f"let cgbo = {device}[cgbo]", "print cgg_op cgso cgdo cgbo",
             f"ac lin 1 {arguments.frequency:g} {arguments.frequency:g}",
             # The source current flows into its positive node, so the gate current is its negative
             f"let cgg_ac = -imag(i(vg)) / (2 * pi * {arguments.frequency:g})", "print cgg_ac", ".endc", ".end"]
    return spice.header(corner, arguments.temp) + "\n".join(lines) + "\n"


def study(argv):
    parser = argparse.ArgumentParser(description=f"Cgg of one {MODEL} from @m[cgg], from .ac and from the table")
    parser.add_argument("--corner", default="tt", help="a corner name of the specification (default: %(default)s)")
    parser.add_argument("--temp", type=float, default=27, help="a row temperature, in C (default: %(default)s)")
    parser.add_argument("--l", type=float, default=0.15, help="length in um (default: %(default)s)")
    parser.add_argument("--w", type=float, default=10.0, help="total width in um (default: %(default)s)")
    parser.add_argument("--nf", type=int, default=1, help="fingers sharing the width (default: %(default)s)")
    parser.add_argument("--vgs", type=float, default=0.6, help="in V (default: %(default)s)")
    parser.add_argument("--vds", type=float, default=0.6, help="in V (default: %(default)s)")
    parser.add_argument("--vsb", type=float, default=0.0, help="in V (default: %(default)s)")
    parser.add_argument("--frequency", type=float, default=1e6, help="of the .ac point, in Hz (default: %(default)g)")
    project.add_table_arguments(parser, "cgg_check")
    arguments = parser.parse_args(argv)
    if arguments.w <= 0 or arguments.nf < 1 or arguments.frequency <= 0:
        parser.error("the width and frequency must be positive and the fingers at least 1")
    try:
        kit.check_device(MODEL, arguments.l)
    except kit.KitError as error:
        parser.error(str(error))
    corners, temps = project.specification(arguments.spec)
    corner = project.pick(corners, temps, arguments.corner, arguments.temp, parser)

    # Look up the table before the run, so a missing table fails first
    table = project.library(arguments).table(MODEL, arguments.corner, arguments.temp)
    looked_up = table.at("cgg", arguments.l, arguments.vgs, arguments.vds, arguments.vsb) * arguments.w

    # Run .op and .ac of the device
    folder = arguments.out / f"{arguments.corner}_{arguments.temp:g}"
    shutil.rmtree(folder, ignore_errors=True)
    print(f"cgg_check: {MODEL} L = {arguments.l:g} um, W = {arguments.w:g} um in {arguments.nf} finger(s), "
          f"VGS {arguments.vgs:g} V, VDS {arguments.vds:g} V, VSB {arguments.vsb:g} V, "
          f"{arguments.corner} {arguments.temp:g} C, .ac at {arguments.frequency:g} Hz in {folder}", flush=True)
    figures = spice.run(deck(arguments, corner), folder, FIGURES)
    if figures["cgg_ac"] <= 0 or figures["cgg_op"] <= 0:
        raise spice.SpiceError(f"a gate capacitance read zero or negative in {folder / 'run.log'}")
    overlap = figures["cgso"] + figures["cgdo"] + figures["cgbo"]

    # Tabulate the three values with the overlap that @m[cgg] leaves out
    print("| source | Cgg (fF) | over .ac |")
    print("|---|---|---|")
    rows = [("@m[cgg] from .op", figures["cgg_op"]),
            ("@m[cgg] plus overlaps cgso, cgdo, cgbo", figures["cgg_op"] + overlap),
            ("Im(Ig) / (omega Vac) from .ac", figures["cgg_ac"]),
            (f"table, {table.meta['nf']} fingers of {table.meta['w']:g} um, times W", looked_up)]
    for name, farads in rows:
        print(f"| {name} | {farads * 1e15:.2f} | {farads / figures['cgg_ac'] - 1:+.1%} |")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
