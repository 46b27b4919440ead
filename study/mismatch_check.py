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

# Largest ratio error between a sample sigma and its estimate
# With 40 samples the sample sigma alone spreads by about 11 % (one sigma), so 30 % still catches a factor of 2.
# Note that the cards' drain current moves less for a delvto step than for the same step of VGS, mostly through
# the BSIM4 mobility degradation of these bins, which weakens as VT rises. A 1 mV delvto step puts sigma(ID)/ID
# 7 % below the estimate for nfet_01v8_lvt and 9 % below for pfet_01v8 at the points above, as runs of 1000
# samples confirm.
TOLERANCE = 0.3


def models(corner, temp, seed):
    """Title, model cards, seed and temperature of one run."""
    text = spice.header(corner, temp)
    if text.count(".option seed=1\n") != 1:
        raise project.StudyError("spice.header no longer writes the .option seed=1 line this study replaces")
    return text.replace(".option seed=1\n", f".option seed={seed}\n")


def deck(device, corner, temp, samples, seed, vds):
    """samples copies of one device on shared gate and drain sources, each drain with its own ammeter.

    The kit draws a new delvto for every instance once mc_mm_switch is 1, and each instance's draw is printed.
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

    # Print the drain currents and the draws, ten a line
    names = [f"id{index}" for index in range(samples)] + [f"dv{index}" for index in range(samples)]
    control = [".control", "op"] + [f"let id{index} = abs(i(v{index}))" for index in range(samples)]
    control += [f"let dv{index} = @m.x{index}.m{kit.PREFIX}{model}[delvto]" for index in range(samples)]
    control += [f"print {' '.join(names[start:start + 10])}" for start in range(0, len(names), 10)]
    text = models(corner, temp, seed) + "\n".join(lines + control + [".endc", ".end"]) + "\n"
    return text, names


def sample_sigma(currents, source):
    """Sample standard deviation of the drain current over its mean."""
    if len(currents) < 2 or min(currents) <= 0:
        raise spice.SpiceError(f"{source}: the drain currents {currents[:3]} ... are not all positive")
    return statistics.stdev(currents) / statistics.mean(currents)


def estimate(table, device, process, vds):
    """(gm/ID, sigma(VT), Pelgrom estimate of sigma(ID)/ID) of one device from the table and the kit's cards."""
    model, length, finger, fingers, vgs = DEVICES[device]
    gm_id = table.at("gm_id", length, vgs, vds, 0.0)
    found = kit.mismatch(model, length, finger * fingers, fingers, process)
    return gm_id, found.vth0, mismatch.current_sigma(gm_id, found)


def verdict(ratios):
    return f"within {TOLERANCE:.0%}" if all(abs(ratio - 1) <= TOLERANCE for ratio in ratios) else \
        f"outside {TOLERANCE:.0%}"


def study(argv):
    parser = argparse.ArgumentParser(description="sigma(VT) and sigma(ID)/ID of one device from ngspice Monte Carlo, "
                                                 "against the kit's cards and the Pelgrom estimate with the table's gm/ID")
    parser.add_argument("--device", choices=list(DEVICES), action="append", help="a device row (default: all)")
    parser.add_argument("--corner", default="tt", help="a corner name of the specification (default: %(default)s)")
    parser.add_argument("--temp", type=float, default=27, help="a row temperature, in C (default: %(default)s)")
    project.add_sample_arguments(parser)
    parser.add_argument("--vds", type=float, default=0.6, help="VDS, or VSD of a PMOS, in V (default: %(default)s)")
    project.add_table_arguments(parser, "mismatch_check")
    arguments = parser.parse_args(argv)
    project.check_samples(parser, arguments)
    corners, temps = project.specification(arguments.spec)
    corner = project.pick(corners, temps, arguments.corner, arguments.temp, parser)
    devices = list(dict.fromkeys(arguments.device or DEVICES))

    # Estimate before the runs, so a missing table or kit file fails first
    library = project.library(arguments)
    estimates = {device: estimate(library.table(DEVICES[device][0], arguments.corner, arguments.temp), device,
                                  corner["process"], arguments.vds) for device in devices}

    # Run every device with its own seed
    seeds = {device: arguments.seed + number for number, device in enumerate(devices)}
    print(f"mismatch_check: {arguments.samples} samples a run, {', '.join(devices)}, drain {arguments.vds:g} V from "
          f"the source, {arguments.corner} {arguments.temp:g} C, in {arguments.out}", flush=True)

    def run(device):
        folder = arguments.out / device
        shutil.rmtree(folder, ignore_errors=True)
        text, names = deck(device, corner, arguments.temp, arguments.samples, seeds[device], arguments.vds)
        figures = spice.run(text, folder, names)
        currents = [figures[f"id{index}"] for index in range(arguments.samples)]
        draws = [figures[f"dv{index}"] for index in range(arguments.samples)]
        return statistics.stdev(draws), sample_sigma(currents, folder / "run.log")

    sigmas = project.run_all(run, devices, "mismatch")

    # Tabulate each run against the kit's sigma(VT) and the estimate
    print("| device | seed | samples | gm/ID (1/V) | kit sigma(VT) | ngspice sigma(delvto) | ratio | "
          "ngspice sigma(ID)/ID | estimate | ratio | verdict |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    outside = []
    for device in devices:
        model, length, finger, fingers, vgs = DEVICES[device]
        bias = "VSG" if lut.is_pmos(model) else "VGS"
        gm_id, threshold, expected = estimates[device]
        sampled_threshold, sampled = sigmas[device]
        ratios = (sampled_threshold / threshold, sampled / expected)
        if verdict(ratios).startswith("outside"):
            outside.append(f"{device} ({ratios[0]:.2f}, {ratios[1]:.2f})")
        print(f"| {model} L {length:g} W {finger * fingers:g} nf {fingers}, {bias} {vgs:g} V | {seeds[device]} | "
              f"{arguments.samples} | {gm_id:.1f} | {threshold * 1e3:.2f} mV | {sampled_threshold * 1e3:.2f} mV | "
              f"{ratios[0]:.2f} | {sampled:.2%} | {expected:.2%} | {ratios[1]:.2f} | {verdict(ratios)} |")
    if outside:
        raise project.StudyError(f"Monte Carlo and the kit's sigma(VT) or the estimate differ by more than "
                                 f"{TOLERANCE:.0%}: {', '.join(outside)}")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
