"""Headroom of every transistor of the pair and its bias block"""

import argparse
import shutil
import sys

import project
from misgm import kit, spice

# Instances of the pair (xdut) and of its bias block (xbias), with the sizes entry that draws each
DEVICES = {"xdut.xm1p": "cg", "xdut.xm1n": "cg", "xdut.xm3p": "cascode", "xdut.xm3n": "cascode",
           "xdut.xm5p": "boost", "xdut.xm5n": "boost", "xdut.xmr1": "cg_replica", "xdut.xmr3": "cascode_replica",
           "xdut.xmr5": "boost_replica",
           "xbias.xmn1": "reference_unit", "xbias.xmn2": "reference_degenerated", "xbias.xmp1": "reference_mirror",
           "xbias.xmp2": "reference_mirror", "xbias.xmpcg": "cg_feed", "xbias.xmpd": "reference_mirror",
           "xbias.xmnd": "reference_unit", "xbias.xmncas": "cascode_sink", "xbias.xmnbst": "boost_sink"}
QUANTITIES = ("vds", "vdsat")

# Bias nodes of both halves; the bias inputs are ports, so the bench names them
NODES = {"cascode gate": ("xdut.gcasp", "xdut.gcasn", "ibcas"), "CG gate": ("xdut.gcgp", "xdut.gcgn", "ibcg"),
         "boost gate": ("ibbst",), "X node": ("xdut.xp", "xdut.xn")}


def vector(name, quantity):
    return f"{quantity}_{name.replace('.', '_')}"


def node_vector(node):
    return f"v_{node.split('.')[-1]}"


def control(checked):
    """Control lines of one .op that print each device's VDS and VDSAT, the bias nodes and the supply."""
    lines = ["op", "let v_supply = v(vdd)", "let v_ground = v(vss)"]
    for name, role in DEVICES.items():
        # The kit wraps each transistor in a subcircuit whose one device is named m plus the model
        device = f"@m.{name}.m{kit.PREFIX}{checked[role]['model']}"
        lines += [f"let {vector(name, quantity)} = {device}[{quantity}]" for quantity in QUANTITIES]
    nets = [net for group in NODES.values() for net in group]
    lines += [f"let {node_vector(net)} = v({net})" for net in nets]
    names = ["v_supply", "v_ground"] + [vector(name, quantity) for name in DEVICES for quantity in QUANTITIES]
    names += [node_vector(net) for net in nets]
    lines += [f"print {' '.join(names[start:start + 8])}" for start in range(0, len(names), 8)]
    return lines, names


def rows(figures):
    """Device rows (instance, role, VDS, VDSAT, margin) and node rows (group, net, V, above VSS, below VDD)."""
    devices = []
    for name, role in DEVICES.items():
        # A PMOS reports negative VDS and VDSAT, so magnitudes are compared
        vds, vdsat = (abs(figures[vector(name, quantity)]) for quantity in QUANTITIES)
        devices.append((name.split(".")[-1].upper(), role, vds, vdsat, vds - vdsat))
    supply, ground = figures["v_supply"], figures["v_ground"]
    nodes = [(group, net.split(".")[-1].upper(), figures[node_vector(net)], figures[node_vector(net)] - ground,
              supply - figures[node_vector(net)]) for group, nets in NODES.items() for net in nets]
    return devices, nodes


def run_one(checked, arguments, corner_name, corner):
    """(devices, nodes) of one .op at a corner, the supply forced to the study's."""
    # Force the supply through the corner's vdd, which the deck header writes as a parameter
    forced = dict(corner, vdd=arguments.vdd)
    folder = arguments.out / f"{corner_name}_{arguments.temp:g}_{arguments.vdd:g}"
    shutil.rmtree(folder, ignore_errors=True)
    cells, includes = project.write(project.render(checked, arguments.sizes), folder)
    lines, names = control(checked)
    deck = spice.deck(project.BENCHES / "op.sp", forced, arguments.temp, cells, includes, lines)
    figures = spice.run(deck, folder, names)
    if abs(figures["v_supply"] - arguments.vdd) > 1e-6:
        raise spice.SpiceError(f"the supply read {figures['v_supply']:g} V, not the forced {arguments.vdd:g} V")
    return rows(figures)


def least(results):
    """(device, role, margin, corner) of each device at its least VDS - VDSAT over the corners."""
    found = {}
    for corner_name, (devices, _) in results.items():
        for name, role, _, _, margin in devices:
            if name not in found or margin < found[name][2]:
                found[name] = (name, role, margin, corner_name)
    return list(found.values())


def study(argv):
    parser = argparse.ArgumentParser(description="VDS, VDSAT and bias-node headroom of the pair and its bias block "
                                                 "from one .op a corner")
    parser.add_argument("corner", nargs="?", default="all",
                        help="a corner name of the specification, or all (default: %(default)s)")
    parser.add_argument("temp", nargs="?", type=float, default=-40, help="a row temperature of the specification, in C")
    parser.add_argument("--vdd", type=float, default=1.08, help="supply forced on the bench in V (default: %(default)s)")
    project.add_arguments(parser, project.ROOT / "build" / "study" / "headroom")
    arguments = parser.parse_args(argv)
    if not 0 < arguments.vdd <= 2.0:
        parser.error(f"--vdd must be above 0 and at most 2 V, not {arguments.vdd:g}")
    checked, corners, temps = project.load(arguments)
    names = list(corners) if arguments.corner == "all" else [arguments.corner]
    picked = {name: project.pick(corners, temps, name, arguments.temp, parser) for name in names}

    # Run one .op a corner
    print(f"headroom: .op at {', '.join(names)}, {arguments.temp:g} C and {arguments.vdd:g} V in {arguments.out}",
          flush=True)
    results = project.run_all(lambda name: run_one(checked, arguments, name, picked[name]), names, "headroom")

    # Tabulate the devices and the bias nodes at each corner
    for name, (devices, nodes) in results.items():
        print(f"headroom: {name} {arguments.temp:g} C, VDD {arguments.vdd:g} V, magnitudes for a PMOS")
        print("| device | role | VDS (V) | VDSAT (V) | VDS - VDSAT (V) |")
        print("|---|---|---|---|---|")
        for device, role, vds, vdsat, margin in devices:
            print(f"| {device} | {role} | {vds:.3f} | {vdsat:.3f} | {margin:.3f} |")
        print("| node | net | V (V) | above VSS (V) | below VDD (V) |")
        print("|---|---|---|---|---|")
        for group, net, volts, above, below in nodes:
            print(f"| {group} | {net} | {volts:.3f} | {above:.3f} | {below:.3f} |")

    # Tabulate each device's least margin over the corners
    found = least(results)
    print(f"headroom: least VDS - VDSAT a device over {len(names)} corner(s) at {arguments.temp:g} C and "
          f"{arguments.vdd:g} V")
    print("| device | role | VDS - VDSAT (V) | corner |")
    print("|---|---|---|---|")
    for device, role, margin, corner_name in found:
        print(f"| {device} | {role} | {margin:.3f} | {corner_name} |")
    tightest = min(found, key=lambda row: row[2])
    print(f"headroom: least VDS - VDSAT is {tightest[2]:.3f} V, in {tightest[0]} at {tightest[3]}")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
