"""Input-path resistance of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# Import this clone's misgm ahead of any installed one, so that a copied tree runs its own code
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from misgm import MisgmError, provenance, spice  # noqa: E402

# Budget for the series resistance of each input, against which the path to the CG sources is always judged.
# The path to RIN is in series with the input resistor's few hundred ohms rather than with the source, so its miss
# may be listed open in signoff/pending, and it is then printed but not judged.
LIMIT_OHM = 2.0
PORTS = ("RFINP", "RFINN")
SIGNOFF = ROOT / "build" / "signoff" / "lna"
SIZES = ROOT / "design" / "lna.sizes.toml"
PENDING = ROOT / "signoff" / "pending"
RIN_ROW = "misgm:layout:input_path_rin"


class PathError(Exception):
    """The netlist or the pending list cannot be read, or the netlist cannot be measured."""


# Read the netlist
def read_netlist(path):
    """Return (ports, resistors, devices) of the first subcircuit.

    Resistors are (a, b, ohm) and devices (name, pins, model).
    """
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: no such netlist")

    resistors, devices, ports, inside = [], [], None, False
    for number, line in spice.statements(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                break
            ports, inside = words[2:], True
            continue
        if head == ".ends":
            break
        if not inside:
            continue
        if head.startswith("r"):
            if len(words) < 4:
                raise PathError(f"{path}:{number}: a resistor needs two nodes and a value: {line.strip()}")
            try:
                ohm = float(words[3])
            except ValueError:
                raise PathError(f"{path}:{number}: unreadable resistance {words[3]!r}") from None
            if not ohm > 0:
                raise PathError(f"{path}:{number}: resistance must be positive: {line.strip()}")
            resistors.append((words[1], words[2], ohm))
        elif head.startswith("x"):
            params = [i for i, w in enumerate(words) if "=" in w]
            end = params[0] if params else len(words)
            if end < 3:
                raise PathError(f"{path}:{number}: an instance needs pins and a model: {line.strip()}")
            devices.append((words[0], words[1:end - 1], words[end - 1]))
        elif head.startswith("c"):
            continue
        else:
            raise PathError(f"{path}:{number}: unknown line: {line.strip()}")
    if ports is None:
        raise PathError(f"{path}: no .subckt")
    return ports, resistors, devices


# Find a port's net
def net_of(port, resistors):
    """Return the nodes that resistors join to the port."""
    links = {}
    for a, b, _ in resistors:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    net, todo = {port}, [port]
    while todo:
        for other in links.get(todo.pop(), ()):
            if other not in net:
                net.add(other)
                todo.append(other)
    return net


# Find the terminals on a net
def terminals(net, devices):
    """Return (CG source terminals, input resistor terminals) on the net."""
    sources, resistor_ends = [], []
    for name, pins, model in devices:
        if "nfet" in model and len(pins) == 4:
            if pins[0] in net and pins[2] in net:
                raise PathError(f"{name} has both drain and source on the input net")
            sources += [p for p in (pins[0], pins[2]) if p in net]
        elif "res_" in model and len(pins) == 3:
            resistor_ends += [p for p in pins[:2] if p in net]
    return sources, resistor_ends


# Solve the resistor network
def path_resistance(port, sinks, resistors):
    """Return the power over 1 A squared when 1 A leaves the sinks in equal shares and the port is grounded."""
    if not sinks:
        raise PathError(f"{port}: no terminal to measure to")
    net = net_of(port, resistors)
    nodes = sorted(net)
    index = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        if a not in net:
            continue
        i, j = index[a], index[b]
        g[i, i] += 1 / ohm
        g[j, j] += 1 / ohm
        g[i, j] -= 1 / ohm
        g[j, i] -= 1 / ohm
    current = np.zeros(len(nodes))
    for s in sinks:
        if s not in net:
            raise PathError(f"{port}: terminal {s} is not joined to the port by resistors")
        current[index[s]] += 1.0 / len(sinks)
    keep = [i for i in range(len(nodes)) if i != index[port]]
    try:
        volts = np.linalg.solve(g[np.ix_(keep, keep)], current[keep])
    except np.linalg.LinAlgError:
        raise PathError(f"{port}: the resistor network cannot be solved") from None
    return float(volts @ current[keep])


# Measure one port
def measure(port, resistors, devices):
    """Return the figures of one port as a dict."""
    net = net_of(port, resistors)
    if len(net) == 1:
        raise PathError(f"{port}: no resistor touches the port; was the netlist extracted with resistance?")
    sources, resistor_ends = terminals(net, devices)
    if not sources:
        raise PathError(f"{port}: no NMOS source on the port's net")
    if len(resistor_ends) != 1:
        raise PathError(f"{port}: {len(resistor_ends)} resistor terminals on the port's net, expected 1")
    return {
        "cg": path_resistance(port, sources, resistors),
        "rin": path_resistance(port, resistor_ends, resistors),
        "sources": len(sources),
    }


# Measure the coupled gate feeds
def gate_feeds(resistors, devices):
    """{gate net: ohm} from each MIM capacitor terminal to the NMOS gates on its net, in equal shares.

    These are printed for information, with no limit: the CCC and CC feeds of the CG and cascode gates.
    """
    feeds = {}
    for name, pins, model in devices:
        if "cap_mim" not in model:
            continue
        for pin in pins[:2]:
            net = net_of(pin, resistors)
            gates = [p[1] for _, p, m in devices if "nfet" in m and len(p) == 4 and p[1] in net]
            if gates and len(net) > 1:
                # Magic names a net's nodes after the net, up to a double underscore
                feeds[f"{gates[0].split('__')[0]}, {len(gates)} gates"] = path_resistance(pin, gates, resistors)
    return feeds


# Judge the figures
def misses(figures, limit, key):
    """Return 'PORT ohm' of each port whose figure under key is over the limit."""
    return [f"{port} {f[key]:.3f} ohm" for port, f in figures.items() if f[key] > limit]


def listed(path):
    """Whether the pending list holds the row of the path to RIN."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PathError(f"no pending list {path}") from None
    return re.search(rf"^{re.escape(RIN_ROW)}\s", text, re.M) is not None


def rin_verdict(figures, limit, pending, name):
    """(line on the path to RIN, PASS, FAIL or None when the pending row leaves it unjudged)."""
    values = ", ".join(f"{port} {f['rin']:.3f} ohm" for port, f in figures.items())
    over = any(f["rin"] > limit for f in figures.values())
    if over and pending:
        return f"{values}, over the {limit} ohm budget and listed in {name} as {RIN_ROW}, so not judged here", None
    if over:
        return f"{values}, over the {limit} ohm budget and not listed in {name} as {RIN_ROW}", "FAIL"
    if pending:
        return f"{values}, within the {limit} ohm budget, yet {name} still lists {RIN_ROW}; remove the row", "FAIL"
    return f"{values}, within the {limit} ohm budget", "PASS"


def table(figures):
    rows = ["| port | to the CG sources | to RIN | CG source terminals |", "|---|---|---|---|"]
    for port, f in figures.items():
        rows.append(f"| {port} | {f['cg']:.3f} | {f['rin']:.3f} | {f['sources']} |")
    return "\n".join(rows)


def judge(netlist, ports=PORTS, limit=LIMIT_OHM, pending=True, name="signoff/pending"):
    """Measure and judge a netlist; return the exit status. pending tells whether name lists the path to RIN."""
    pins, resistors, devices = read_netlist(netlist)
    figures = {}
    for port in ports:
        if port not in pins:
            raise PathError(f"{port} is not a port of the subcircuit")
        figures[port] = measure(port, resistors, devices)

    # Print the figures
    print(f"input path of {netlist} (ohm)")
    print(table(figures))
    feeds = gate_feeds(resistors, devices)
    if feeds:
        print("coupled gate feeds, for information (ohm)")
        print("| gate net | from the capacitor to its gates |\n|---|---|")
        for gate, ohm in sorted(feeds.items()):
            print(f"| {gate} | {ohm:.3f} |")

    # Judge both paths
    failed = misses(figures, limit, "cg")
    if failed:
        print(f"input path to the CG sources: {', '.join(failed)}, over the {limit} ohm budget")
    line, verdict = rin_verdict(figures, limit, pending, name)
    print(f"input path to RIN: {line}")
    print("input path to the CG sources: " + ("FAIL" if failed else "PASS"))
    if verdict:
        print(f"input path to RIN: {verdict}")
    return 1 if failed or verdict == "FAIL" else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the input-path resistance of the netlist that a sign-off "
                                                 "extracted")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="sign-off folder (default: %(default)s)")
    parser.add_argument("--sizes", type=Path, default=SIZES, help="sizes file (default: %(default)s)")
    parser.add_argument("--pending", type=Path, default=PENDING, help="pending list (default: %(default)s)")
    parser.add_argument("--ports", nargs="+", default=list(PORTS))
    parser.add_argument("--limit", type=float, default=LIMIT_OHM)
    args = parser.parse_args(argv)
    try:
        # The sign-off ran in this clone's root, so the files that its report names are looked up there
        provenance.check(args.signoff, args.sizes, ROOT)
        pending = listed(args.pending)
        return judge(args.signoff / "netlists" / "lna.spice", args.ports, args.limit, pending,
                     provenance.shown(args.pending, ROOT))
    except (PathError, MisgmError) as e:
        print(f"input path: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
