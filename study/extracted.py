"""Sizing model against the sign-off of the extracted pair"""

import argparse
import csv
import re
import statistics
import sys

import project
from misgm import allowance, pair, sizes, sizing

SIGNOFF = project.ROOT / "build" / "signoff" / "lna"
PLAN = project.ROOT / "design" / "lna.plan.toml"
PENDING = project.ROOT / "signoff" / "pending"
ALLOWANCE = project.ROOT / "design" / "lna.allowance.toml"

# Largest model error at each point, relative for Re(Zin), the current and the spread, else in dB
# A factor of 2 moves Re(Zin) and the current by 100%, the voltage gain by 6 dB, NF near 6 dB by about 2.4 dB and
# 1.5 dB of flatness by 1.5 dB, so every tolerance catches it many times over.
TOLERANCES = {"s11": ("dB", 0.3), "gain": ("dB", 0.2), "flatness": ("dB", 0.2), "nf": ("dB", 0.15),
              "current": ("uA", 0.02), "zin": ("ohm", 0.03)}
SPREAD_TOLERANCE = 0.10
NAMES = {"s11": "S11", "gain": "gain at 0.9 GHz", "flatness": "flatness", "nf": "NF at 0.9 GHz",
         "current": "supply current", "zin": "Re(Zin) at 0.9 GHz", "spread": "supply spread"}
ROWS = ("s11", "gain", "flatness", "nf", "current")
MINIMUM_SAMPLES = 10


def points(library):
    """Every corner of the specification at every row temperature."""
    return [(name, temp) for name in library.corners for temp in library.temps]


def zin_of(log):
    found = re.findall(r"^zin_re_ohm\s*=\s*(\S+)", log.read_text(), re.M) if log.is_file() else []
    try:
        return float(found[0]) if len(found) == 1 else None
    except ValueError:
        return None


def signed_figures(folder, wanted):
    """({(corner, temp): {figure: value}} of the extracted sign-off at the wanted points, its mismatch samples)."""
    found, samples = {}, []
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            for record in csv.DictReader(file):
                if record.get("row") == "current_mismatch":
                    samples.append(float(record["value"]))
                    continue
                match = re.fullmatch(r"(\w+) temp=(-?[\d.]+)", record.get("where") or "")
                if not match or record.get("row") not in ROWS:
                    continue
                if record.get("netlist") != "layout":
                    raise project.StudyError(f"{path}: the {record['row']} row at {record['where']} is not of the layout")
                found.setdefault((match[1], float(match[2])), {})[record["row"]] = float(record["value"])
    except FileNotFoundError:
        raise project.StudyError(f"no sign-off values {path}; run make signoff first") from None
    except (ValueError, TypeError) as error:
        raise project.StudyError(f"{path}: cannot read a value: {error}") from None

    # Take Re(Zin) from each ac run's log
    missing = []
    for name, temp in wanted:
        values = found.setdefault((name, temp), {})
        zin = zin_of(folder / "spec" / "ac" / f"{name}_temp_{temp:g}" / "run.log")
        if zin is not None:
            values["zin"] = zin
        missing += [f"{row} at {name} {temp:g} C" for row in (*ROWS, "zin") if row not in values]
    if len(samples) < MINIMUM_SAMPLES:
        missing.append("current_mismatch samples")
    if missing:
        raise project.StudyError(f"the sign-off in {folder} gives no {', '.join(missing[:4])}"
                                 + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return {point: found[point] for point in wanted}, samples


def modelled_figures(checked, library, wanted, wiring):
    """{(corner, temp): {figure: value}} of the sizing's model of the pair fed by its bias block, with the allowance."""
    context, modelled = sizing.Context(library, wiring), {}
    for name, temp in wanted:
        corner = sizing.Corner(name, temp, library.corners[name]["vdd"])
        op = sizing.operating_point(checked, library, context, corner)
        figures = pair.figures(pair.half(checked, library, op, context.wiring(checked)))
        modelled[name, temp] = {"s11": figures["s11"], "gain": figures["gain"], "flatness": figures["flatness"],
                                "nf": figures["nf"], "current": op.supply * 1e6, "zin": figures["zin"].real}
    return modelled


def modelled_spread(checked, library, rows, wiring):
    corner = sizing.mismatch_corner(library, rows)
    sigma, _ = sizing.supply_sigma(checked, library, sizing.Context(library, wiring), corner)
    return sigma * 1e6


def error_of(figure, signed, modelled):
    """Model less sign-off: relative for a positive figure in ohm or uA, else in dB."""
    unit = TOLERANCES[figure][0] if figure in TOLERANCES else "uA"
    if unit == "dB":
        return modelled - signed
    if not signed > 0:
        raise project.StudyError(f"the sign-off's {NAMES[figure]} is {signed:g} {unit}, not positive")
    return (modelled - signed) / signed


def compare(signed, modelled):
    """Rows of (point, figure, sign-off, model, error, tolerance, met) at every point, in the order of the points."""
    rows = []
    for point, values in signed.items():
        if point not in modelled:
            raise project.StudyError(f"no model figures at {point[0]} {point[1]:g} C")
        for figure, (_, tolerance) in TOLERANCES.items():
            if figure not in values or figure not in modelled[point]:
                raise project.StudyError(f"no {NAMES[figure]} to compare at {point[0]} {point[1]:g} C")
            error = error_of(figure, values[figure], modelled[point][figure])
            rows.append((point, figure, values[figure], modelled[point][figure], error, tolerance,
                         abs(error) <= tolerance))
    return rows


def compare_spread(samples, modelled):
    """(sign-off sigma, model sigma, relative error, met) of the supply's mismatch spread."""
    if len(samples) < MINIMUM_SAMPLES:
        raise project.StudyError(f"{len(samples)} mismatch samples, under the {MINIMUM_SAMPLES} needed")
    signed = statistics.stdev(samples)
    error = error_of("spread", signed, modelled)
    return signed, modelled, error, abs(error) <= SPREAD_TOLERANCE


def listed(path):
    """The figures whose misses signoff/pending lists, from its misgm:extracted:FIGURE rows."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise project.StudyError(f"no pending list {path}") from None
    found = set(re.findall(r"^misgm:extracted:(\w+)\s", text, re.M))
    unknown = sorted(found - set(NAMES))
    if unknown:
        raise project.StudyError(f"{path}: misgm:extracted: names no figure {', '.join(unknown)}")
    return found


def verdict(rows, spread, pending):
    """(unlisted misses, listed figures that no longer miss), each by figure."""
    missed = {figure for _, figure, *_, met in rows if not met} | (set() if spread[3] else {"spread"})
    return sorted(missed - pending), sorted(pending - missed)


def shown(figure, value):
    return f"{value:+.1%}" if TOLERANCES.get(figure, ("uA",))[0] != "dB" else f"{value:+.2f}"


def study(argv):
    parser = argparse.ArgumentParser(description="compare the sizing model with the extracted pair's sign-off at "
                                                 "every corner and temperature")
    project.add_signoff_arguments(parser, SIGNOFF)
    parser.add_argument("--plan", type=project.Path, default=PLAN, help="sizing plan (default: %(default)s)")
    parser.add_argument("--allowance", type=project.Path, default=ALLOWANCE,
                        help="layout allowance (default: %(default)s)")
    parser.add_argument("--pending", type=project.Path, default=PENDING, help="pending list (default: %(default)s)")
    arguments = parser.parse_args(argv)
    project.check_signoff(arguments)
    checked = sizes.read(arguments.sizes, project.TEMPLATES.values())
    sizing.read_plan(arguments.plan)
    library = project.library(arguments)
    wiring = allowance.read(arguments.allowance)
    pending = listed(arguments.pending)

    # Read both sides
    wanted = points(library)
    print(f"extracted: sizing model against the sign-off in {arguments.signoff} at {len(wanted)} points", flush=True)
    signed, samples = signed_figures(arguments.signoff, wanted)
    rows = compare(signed, modelled_figures(checked, library, wanted, wiring))
    spread = compare_spread(samples, modelled_spread(checked, library, sizing.specification_rows(arguments.spec),
                                                     wiring))
    print(f"extracted: layout allowance of {arguments.allowance.name}, fitted from {wiring.source}")

    # Tabulate every point
    print("Sign-off / model, with the model's error; a star marks an error past its tolerance")
    print("| corner | temp (C) | " + " | ".join(NAMES[figure] for figure in TOLERANCES) + " |")
    print("|---|---|" + "---|" * len(TOLERANCES))
    by_point = {}
    for point, figure, value, model, error, _, met in rows:
        by_point.setdefault(point, []).append(f"{value:.2f} / {model:.2f} ({shown(figure, error)}{'' if met else '*'})")
    for (name, temp), cells in by_point.items():
        print(f"| {name} | {temp:g} | " + " | ".join(cells) + " |")
    print("Tolerances: " + ", ".join(f"{NAMES[figure]} {tolerance:g} dB" if unit == "dB" else
                                     f"{NAMES[figure]} {tolerance:.0%}" for figure, (unit, tolerance) in
                                     TOLERANCES.items()))
    worst = {}
    for point, figure, _, _, error, _, _ in rows:
        if abs(error) > abs(worst.get(figure, (0.0, None))[0]):
            worst[figure] = (error, point)
    for figure, (error, point) in worst.items():
        count = sum(1 for _, name, *_, met in rows if name == figure and not met)
        print(f"extracted: {NAMES[figure]}: worst error {shown(figure, error)} at {point[0]} {point[1]:g} C, "
              f"{count} of {len(by_point)} points past {TOLERANCES[figure][1]:g}")
    signed_sigma, model_sigma, error, met = spread
    print(f"extracted: supply spread at the mismatch corner: sign-off {signed_sigma:.2f} uA over {len(samples)} "
          f"samples, model {model_sigma:.2f} uA, error {error:+.1%} against {SPREAD_TOLERANCE:.0%}: "
          f"{'met' if met else 'MISS'}")

    # Judge against the pending list
    unlisted, stale = verdict(rows, spread, pending)
    for figure in sorted(pending - set(unlisted) - set(stale)):
        print(f"extracted: {NAMES[figure]} misses at some points and is listed open in {arguments.pending.name}")
    if stale:
        raise project.StudyError(f"{arguments.pending.name} lists misgm:extracted:{', '.join(stale)}, which no "
                                 f"longer misses; remove the row")
    if unlisted:
        raise project.StudyError(f"the model misses the sign-off past its tolerance in "
                                 f"{', '.join(NAMES[figure] for figure in unlisted)}")
    print("extracted: every comparison is met or listed open")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
