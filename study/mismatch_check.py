"""Drain-current mismatch from Monte Carlo against the Pelgrom estimate"""

import argparse
import shutil
import statistics
import sys

import project
from misgm import kit, lut, mismatch, netlist, spice

# Devices: model, length and finger width in um, fingers, and VGS (VSG of a PMOS) in V
DEVICES = {
    "nfet_01v8_lvt": ("nfet_01v8_lvt", 0.15, 3.0, 1, 0.7),
    "pfet_01v8": ("pfet_01v8", 0.15, 2.0, 1, 0.75),
}

# Model sets: the continuous cards that misgm simulates with, and the binned cards that kit.mismatch reads
# Only the binned runs are judged, because the continuous cards vary VT alone with one slope a device, which
# differs from the binned slope in some bins (pfet_01v8 at L = 0.15 um: 5.856e-3 against 7.356e-3 V um).
LIBRARIES = ("combined", "binned")
JUDGED = "binned"

# Largest ratio error between the sample sigma and the estimate
# With 40 samples the sample sigma alone spreads by about 11 % (one sigma), so 30 % still catches a factor of 2.
# Note that the binned pfet_01v8 row sits close to the limit. Its toxe draw also moves VT through K1ox, which
# the estimate leaves out, and 1000 samples give a ratio of about 1.25.
TOLERANCE = 0.3


def models(corner, temp, library, seed):
    """Title, model cards, seed and temperature of one run."""
    if library == "combined":
        text = spice.header(corner, temp)
        if text.count(".option seed=1\n") != 1:
            raise project.StudyError("spice.header no longer writes the .option seed=1 line this study replaces")
        return text.replace(".option seed=1\n", f".option seed={seed}\n")
    path = kit.binned_library()
    if not path.is_file():
        raise kit.KitError(f"the kit has no binned model library {path}")
    return (f"* mismatch check at {corner['name']}, {temp:g} C, binned cards\n"
            f'.lib "{path}" {corner["process"]}\n.option seed={seed}\n.temp {temp:g}\n')


def deck(device, corner, temp, library, samples, seed, vds):
    """samples copies of one device on shared gate and drain sources, each drain with its own ammeter.

    The kit draws a new mismatch for every instance once mc_mm_switch is 1.
    """
    model, length, finger, fingers, vgs = DEVICES[device]
    geometry = netlist.fet({"model": model, "w": finger, "nf": fingers, "l": length})

    # A PMOS sits with its source and body at ground and its gate and drain below
    if lut.is_pmos(model):
        lines = [f"Vg 0 g dc {vgs:g}", f"Vd 0 d dc {vds:g}"]
    else:
        lines = [f"Vg g 0 dc {vgs:g}", f"Vd d 0 dc {vds:g}"]
    lines.insert(0, ".param mc_mm_switch=1")
    for index in range(samples):
        lines += [f"V{index} d d{index} 0", f"X{index} d{index} g 0 0 {geometry}"]

    names = [f"id{index}" for index in range(samples)]
    control = [".control", "op"] + [f"let id{index} = abs(i(v{index}))" for index in range(samples)]
    control += [f"print {' '.join(names[start:start + 10])}" for start in range(0, samples, 10)]
    text = models(corner, temp, library, seed) + "\n".join(lines + control + [".endc", ".end"]) + "\n"
    return text, names


def sample_sigma(currents, source):
    """Sample standard deviation of the drain current over its mean."""
    if len(currents) < 2 or min(currents) <= 0:
        raise spice.SpiceError(f"{source}: the drain currents {currents[:3]} ... are not all positive")
    return statistics.stdev(currents) / statistics.mean(currents)


def estimate(table, device, process, vds):
    """(gm/ID, Pelgrom estimate of sigma(ID)/ID) of one device from the table and the kit's slopes."""
    model, length, finger, fingers, vgs = DEVICES[device]
    gm_id = table.at("gm_id", length, vgs, vds, 0.0)
    return gm_id, mismatch.current_sigma(gm_id, kit.mismatch(model, length, finger * fingers, fingers, process))


def study(argv):
    parser = argparse.ArgumentParser(description="sigma(ID)/ID of one device from ngspice Monte Carlo and from the "
                                                 "kit's Pelgrom slopes with the table's gm/ID")
    parser.add_argument("--device", choices=list(DEVICES), action="append", help="a device row (default: all)")
    parser.add_argument("--library", choices=LIBRARIES, action="append", help="a model set (default: both)")
    parser.add_argument("--corner", default="tt", help="a corner name of the specification (default: %(default)s)")
    parser.add_argument("--temp", type=float, default=27, help="a row temperature, in C (default: %(default)s)")
    parser.add_argument("--samples", type=int, default=40, help="Monte Carlo samples (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first run (default: %(default)s)")
    parser.add_argument("--vds", type=float, default=0.6, help="VDS, or VSD of a PMOS, in V (default: %(default)s)")
    parser.add_argument("--lut", type=project.Path, default=project.ROOT / "build" / "lut", help="the table folder")
    parser.add_argument("--spec", type=project.Path, default=project.SPEC, help="specification (default: %(default)s)")
    parser.add_argument("--out", type=project.Path, default=project.ROOT / "build" / "study" / "mismatch_check",
                        help="results folder (default: %(default)s)")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2 or arguments.seed < 1:
        parser.error("the samples must be at least 2 and the seed at least 1")
    corners, temps = project.specification(arguments.spec)
    corner = project.pick(corners, temps, arguments.corner, arguments.temp, parser)
    devices = list(dict.fromkeys(arguments.device or DEVICES))
    libraries = list(dict.fromkeys(arguments.library or LIBRARIES))

    # Estimate before the runs, so a missing table or kit file fails first
    library = lut.Library(arguments.lut, arguments.spec)
    estimates = {device: estimate(library.table(DEVICES[device][0], arguments.corner, arguments.temp), device,
                                  corner["process"], arguments.vds) for device in devices}

    # Run every device and model set with its own seed
    cases = [(device, name) for device in devices for name in libraries]
    seeds = {case: arguments.seed + number for number, case in enumerate(cases)}
    print(f"mismatch_check: {arguments.samples} samples a run, {', '.join(devices)} in {', '.join(libraries)} cards, "
          f"drain {arguments.vds:g} V from the source, {arguments.corner} {arguments.temp:g} C, in {arguments.out}",
          flush=True)

    def run(case):
        device, name = case
        folder = arguments.out / f"{device}_{name}"
        shutil.rmtree(folder, ignore_errors=True)
        text, names = deck(device, corner, arguments.temp, name, arguments.samples, seeds[case], arguments.vds)
        figures = spice.run(text, folder, names)
        return sample_sigma([figures[key] for key in names], folder / "run.log")

    sigmas = project.run_all(run, cases, "mismatch")

    # Tabulate each run against its estimate
    print("| device | cards | seed | samples | gm/ID (1/V) | ngspice sigma(ID)/ID | estimate | ratio | verdict |")
    print("|---|---|---|---|---|---|---|---|---|")
    outside = []
    for device, name in cases:
        model, length, finger, fingers, vgs = DEVICES[device]
        bias = "VSG" if lut.is_pmos(model) else "VGS"
        gm_id, expected = estimates[device]
        ratio = sigmas[device, name] / expected
        verdict = "not judged"
        if name == JUDGED:
            verdict = f"within {TOLERANCE:.0%}" if abs(ratio - 1) <= TOLERANCE else f"outside {TOLERANCE:.0%}"
            if abs(ratio - 1) > TOLERANCE:
                outside.append(f"{device} ({ratio:.2f})")
        print(f"| {model} L {length:g} W {finger * fingers:g} nf {fingers}, {bias} {vgs:g} V | {name} | "
              f"{seeds[device, name]} | {arguments.samples} | {gm_id:.1f} | {sigmas[device, name]:.2%} | "
              f"{expected:.2%} | {ratio:.2f} | {verdict} |")
    if outside:
        raise project.StudyError(f"Monte Carlo on the {JUDGED} cards and the estimate differ by more than "
                                 f"{TOLERANCE:.0%}: {', '.join(outside)}")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
