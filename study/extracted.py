"""Sizing model against the sign-off of the extracted pair"""

import argparse
import csv
import re
import statistics
import sys

import project
from misgm import lut, pair, sizes, sizing

SIGNOFF = project.ROOT / "build" / "signoff" / "lna"
PLAN = project.ROOT / "design" / "lna.plan.toml"
CORNER, TEMP = "tt", 27

# Largest error each comparison may show: a factor of 2 in Re(Zin) or the current is 100% and in the voltage gain
# 6 dB, doubling F - 1 near 6 dB of NF moves it by about 2.4 dB, and doubling 1.5 dB of flatness adds 1.5 dB.
# The spread of 40 samples is itself uncertain by about 11%, so its error may reach 35%, which still catches half
# or twice the spread.
TOLERANCES = {"Re(Zin) at 0.9 GHz": ("ohm", 0.15), "gain at 0.9 GHz": ("dB", 1.5), "NF at 0.9 GHz": ("dB", 1.0),
              "flatness": ("dB", 0.5), "supply current": ("uA", 0.05), "current spread at the mismatch corner": ("uA", 0.35)}
MINIMUM_SAMPLES = 10
ROWS = {"gain": "gain at 0.9 GHz", "nf": "NF at 0.9 GHz", "flatness": "flatness", "current": "supply current"}


def signed_figures(folder):
    """{figure: value} of the sign-off at tt 27 C: its rows from values.csv, Re(Zin) from its ac run's log."""
    values, where, samples = {}, f"{CORNER} temp={TEMP}", []
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            for record in csv.DictReader(file):
                if record.get("row") == "current_mismatch":
                    samples.append(float(record["value"]))
                if record.get("where") == where and record.get("row") in ROWS:
                    if record.get("netlist") != "layout":
                        raise project.StudyError(f"{path}: the {record['row']} row at {where} is not of the layout")
                    values[record["row"]] = float(record["value"])
    except FileNotFoundError:
        raise project.StudyError(f"no sign-off values {path}; run make signoff first") from None
    except (ValueError, TypeError) as error:
        raise project.StudyError(f"{path}: cannot read a value: {error}") from None
    log = folder / "spec" / "ac" / f"{CORNER}_temp_{TEMP}" / "run.log"
    found = re.findall(r"^zin_re_ohm\s*=\s*(\S+)", log.read_text(), re.M) if log.is_file() else []
    try:
        zin = float(found[0]) if len(found) == 1 else None
    except ValueError:
        zin = None
    missing = [name for name in ROWS if name not in values] + (["Re(Zin)"] if zin is None else [])
    missing += [] if len(samples) >= MINIMUM_SAMPLES else ["current_mismatch samples"]
    if missing:
        raise project.StudyError(f"the sign-off in {folder} gives no {', '.join(missing)} at {where}")
    return {"Re(Zin) at 0.9 GHz": zin, **{ROWS[name]: value for name, value in values.items()},
            "current spread at the mismatch corner": statistics.stdev(samples)}


def modelled_figures(checked, plan, library, rows):
    """The same figures from the sizing's model of the pair fed by its bias block, with its wiring budget.

    The spread is the model's one sigma of the supply current at the mismatch row's corner, from the pair, its
    replicas and the bias block.
    """
    context = sizing.Context(library)
    corner = sizing.Corner(CORNER, TEMP, library.corners[CORNER]["vdd"])
    op = sizing.operating_point(checked, library, context, corner)
    figures = pair.figures(pair.half(checked, library, op, plan["budget"]["wiring_ohm"]))
    spread = sizing.mismatch_corner(library, rows)
    sigma, _ = sizing.supply_sigma(checked, library, context, spread)
    return {"Re(Zin) at 0.9 GHz": figures["zin"].real, "gain at 0.9 GHz": figures["gain"],
            "NF at 0.9 GHz": figures["nf"], "flatness": figures["flatness"], "supply current": op.supply * 1e6,
            "current spread at the mismatch corner": sigma * 1e6}


def corner_rows(folder, checked, plan, library):
    """(corner, temp, [(sign-off, model) of S11, gain, flatness, NF]) at every corner the sign-off ran, for information."""
    path, found = folder / "spec" / "values.csv", {}
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            match = re.fullmatch(r"(\w+) temp=(-?[\d.]+)", record.get("where") or "")
            if match and record.get("row") in ("s11", "gain", "flatness", "nf") and match[1] in library.corners:
                found[match[1], float(match[2]), record["row"]] = float(record["value"])
    rows, context = [], sizing.Context(library)
    for name, corner in library.corners.items():
        for temp in library.temps:
            if not all((name, temp, row) in found for row in ("s11", "gain", "flatness", "nf")):
                continue
            op = sizing.operating_point(checked, library, context, sizing.Corner(name, temp, corner["vdd"]))
            figures = pair.figures(pair.half(checked, library, op, plan["budget"]["wiring_ohm"]))
            rows.append((name, temp, [(found[name, temp, row], figures[row]) for row in ("s11", "gain", "flatness", "nf")]))
    return rows


def compare(signed, modelled):
    """Rows of (figure, sign-off, model, error, tolerance, met): relative for Re(Zin) and the current, else in dB."""
    rows = []
    for name, (unit, tolerance) in TOLERANCES.items():
        if name not in signed or name not in modelled:
            raise project.StudyError(f"no {name} to compare")
        error = modelled[name] - signed[name]
        if unit != "dB":
            if not signed[name] > 0:
                raise project.StudyError(f"the sign-off's {name} is {signed[name]:g} {unit}, not positive")
            error /= signed[name]
        rows.append((name, signed[name], modelled[name], error, tolerance, abs(error) <= tolerance))
    return rows


def study(argv):
    parser = argparse.ArgumentParser(description="compare the sizing model with the extracted pair's sign-off at tt 27 C")
    project.add_signoff_arguments(parser, SIGNOFF)
    parser.add_argument("--plan", type=project.Path, default=PLAN, help="sizing plan (default: %(default)s)")
    arguments = parser.parse_args(argv)
    checked = sizes.read(arguments.sizes, project.TEMPLATES.values())
    plan = sizing.read_plan(arguments.plan)
    library = lut.Library(arguments.lut, arguments.spec)

    # Compare and tabulate
    print(f"extracted: sizing model against the sign-off in {arguments.signoff} at {CORNER} {TEMP} C", flush=True)
    modelled = modelled_figures(checked, plan, library, sizing.specification_rows(arguments.spec))
    rows = compare(signed_figures(arguments.signoff), modelled)
    print("| figure | sign-off | model | error | largest error | verdict |")
    print("|---|---|---|---|---|---|")
    for name, signed, modelled, error, tolerance, met in rows:
        unit = TOLERANCES[name][0]
        shown = (f"{error:+.1%}", f"{tolerance:.0%}") if unit != "dB" else (f"{error:+.2f} dB", f"{tolerance:g} dB")
        print(f"| {name} | {signed:.2f} {unit} | {modelled:.2f} {unit} | {shown[0]} | {shown[1]} | "
              f"{'met' if met else 'MISS'} |")

    # Tabulate every corner, unjudged
    print("\nAt every corner, sign-off / model, in dB:")
    print("| corner | temp (C) | S11 | gain | flatness | NF |")
    print("|---|---|---|---|---|---|")
    for name, temp, pairs in corner_rows(arguments.signoff, checked, plan, library):
        print(f"| {name} | {temp:g} | " + " | ".join(f"{signed:.2f} / {modelled:.2f}" for signed, modelled in pairs) + " |")
    missed = [name for name, *_, met in rows if not met]
    if missed:
        raise project.StudyError(f"the model misses the sign-off by more than its tolerance in {', '.join(missed)}")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
