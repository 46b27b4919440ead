"""Wiring capacitance of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

import project
from misgm import spice

SIGNOFF = project.ROOT / "build" / "signoff" / "lna"
TOP = 12

# A SPICE number with an optional scale suffix and an optional farad unit after it
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.IGNORECASE)
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def farads(text):
    """The value of a SPICE number such as 4.2f, 1.5e-15 or 2pF in F, or ValueError unless the whole word reads."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALES[match[2] and match[2].lower()]


def net(node):
    """The net of an extracted node."""
    # Magic names each node of a split net after the net, up to a double underscore
    return node.split("__")[0]


def capacitors(path):
    """(node, node, farads) of every C element of a netlist, which must hold at least one and read whole."""
    path = Path(path)
    if not path.is_file():
        raise project.StudyError(f"no netlist {path}")

    # Read each C element
    found = []
    for number, line in spice.statements(path.read_text()):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        try:
            if len(words) < 4:
                raise ValueError(line)
            value = farads(words[3])
        except ValueError:
            raise project.StudyError(f"{path}:{number}: cannot read the capacitor {line.strip()!r}") from None
        if not value > 0:
            raise project.StudyError(f"{path}:{number}: the capacitor {words[0]} is not positive")
        found.append((words[1], words[2], value))
    if not found:
        raise project.StudyError(f"{path} holds no C element; was it extracted with capacitance?")
    return found


def pairs(found):
    """{(net, net): farads} with both orders of a pair summed, largest first."""
    # Match nets without case, as SPICE does, and name each as it was first written
    names, sums = {}, {}
    for first, second, value in found:
        ends = [names.setdefault(net(node).lower(), net(node)) for node in (first, second)]
        key = tuple(sorted(ends, key=str.lower))
        sums[key] = sums.get(key, 0.0) + value
    return dict(sorted(sums.items(), key=lambda item: -item[1]))


def tabulate(netlist, top):
    """Print the total and the largest pairs of nets of an extracted netlist."""

    # Read and sum
    print(f"wiring_caps: reading {netlist}", flush=True)
    found = capacitors(netlist)
    total = sum(value for _, _, value in found)
    summed = pairs(found)

    # Tabulate the largest pairs
    print(f"wiring_caps: {len(found)} C elements between {len(summed)} pairs of nets, {total * 1e15:.1f} fF in all")
    print("| net | net | C (fF) | share |")
    print("|---|---|---|---|")
    for (first, second), value in list(summed.items())[:top]:
        print(f"| {first} | {second} | {value * 1e15:.2f} | {value / total:.1%} |")


def study(argv):
    parser = argparse.ArgumentParser(description="sum the C elements of the sign-off's extracted netlist by pair "
                                                 "of nets")
    project.add_provenance_arguments(parser, SIGNOFF)
    parser.add_argument("--top", type=int, default=TOP, help="pairs to list (default: %(default)s)")
    arguments = parser.parse_args(argv)
    if arguments.top < 1:
        parser.error("--top must be at least 1")
    project.check_signoff(arguments)
    tabulate(arguments.signoff / "netlists" / "lna.spice", arguments.top)


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
