"""Attempt 1 of the noise study: the present topology, searched wider"""

import argparse
import copy
import csv
import itertools
import json
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

import project
from misgm import allowance, kit, netlist, pair, provenance, sizes, sizing, spice

PLAN = project.ROOT / "study" / "attempt1.plan.toml"
FOLDER = project.ROOT / "study" / "attempt1"
SIZES = FOLDER / "lna.sizes.toml"
ALLOWANCE = project.ROOT / "design" / "lna.allowance.toml"
FAULT = project.ROOT / "tests" / "faults" / "boost_oversized.patch"
SIGNOFF = project.ROOT / "signoff" / "lna.toml"
RESULTS = project.ROOT / "build" / "study" / "attempt1"

# Plan fields that each axis of [variants] sets; a value holds one number a group, and each field of a group takes it
AXES = {
    "cg_length": (("cg.l", "cg_replica.l"),),
    "input_length": (("input.l",),),
    "ccc": (("ccc.w",), ("ccc.l",), ("ccc.units",)),
    "cc": (("cc.w",), ("cc.l",), ("cc.units",)),
    "boost": (("bias.boost_share",), ("boost.nf",)),
}

# Benches of the schematic with the figures each prints, and the printed name of each row's figure
BENCHES = {"sp": ("s11_max_db",), "ac": ("gain_db", "flatness_db"), "noise": ("nf_db",), "op": ("idd_ua",)}
FIGURES = {"s11": "s11_max_db", "gain": "gain_db", "flatness": "flatness_db", "nf": "nf_db", "current": "idd_ua"}
TITLES = {"s11": "S11 (dB)", "gain": "gain (dB)", "flatness": "flatness (dB)", "nf": "NF (dB)",
          "current": "current (uA)"}


def relative(path):
    """A path as the tree names it, or whole when it lies outside the tree."""
    path = project.Path(path).resolve()
    return path.relative_to(project.ROOT) if path.is_relative_to(project.ROOT) else path


# The study plan and its variants

def read_plan(path):
    """(the sizing plan without its [variants], checked as misgm size checks a plan, and {axis: values})."""
    try:
        plan = kit.read_design(path, "study plan")
    except kit.KitError as error:
        raise project.StudyError(f"{path}: {error}") from None
    axes = plan.pop("variants", None)
    if not isinstance(axes, dict) or not axes:
        raise project.StudyError(f"{path} has no [variants] table of axes")
    unknown = sorted(set(axes) - set(AXES))
    if unknown:
        raise project.StudyError(f"{path}: [variants] has no axis {', '.join(unknown)} (known: {', '.join(AXES)})")
    for axis, values in axes.items():
        if not isinstance(values, list) or not values:
            raise project.StudyError(f"{path}: [variants] {axis} must be a list of values")
        settings = [setting(axis, value) for value in values]
        if len({tuple(found) for found in settings}) != len(settings):
            raise project.StudyError(f"{path}: [variants] {axis} lists a value more than once")
    return sizing.check_plan(plan, path), axes


def setting(axis, value):
    """[(field, number)] that one value of an axis sets."""
    groups = AXES[axis]
    numbers = [value] if len(groups) == 1 else value
    if not isinstance(numbers, list) or len(numbers) != len(groups) or not all(
            kit.is_number(number) for number in numbers):
        shape = "a number" if len(groups) == 1 else f"a list of {len(groups)} numbers"
        raise project.StudyError(f"[variants] {axis}: {value!r} is not {shape} "
                                 f"({', '.join('/'.join(group) for group in groups)})")
    return [(field, number) for group, number in zip(groups, numbers) for field in group]


def label(chosen):
    """A variant's name from its axis values, such as cg_length=0.18 boost=0.12x8."""
    def shown(value):
        return "x".join(f"{number:g}" for number in value) if isinstance(value, list) else f"{value:g}"
    return " ".join(f"{axis}={shown(value)}" for axis, value in chosen.items())


def variants(plan, axes, path):
    """[(label, {axis: value}, plan)] of every combination of the axes, each plan checked on its own."""
    found = []
    for values in itertools.product(*axes.values()):
        chosen = dict(zip(axes, values))
        variant = copy.deepcopy(plan)
        for axis, value in chosen.items():
            for field, number in setting(axis, value):
                section, key = field.split(".")
                variant[section][key] = number
        name = label(chosen)
        found.append((name, chosen, sizing.check_plan(variant, f"{path}, variant {name}")))
    return found


def mim_area(checked):
    """um2 of MIM of the pair's coupling capacitors, both halves: units of w x l of [ccc] and of [cc]."""
    total = 0.0
    for name in ("ccc", "cc"):
        section = checked.get(name)
        values = [section.get(key) for key in ("w", "l", "units")] if isinstance(section, dict) else []
        if len(values) != 3 or not all(kit.is_number(value) and value > 0 for value in values):
            raise project.StudyError(f"[{name}] needs a positive w, l and units to give its area, not {section!r}")
        width, length, units = values
        total += width * length * units
    return 2 * total


# The search

def worst_of(figures, corners):
    """(worst NF, its corner) over these corners; the first corner of equals."""
    if not corners:
        raise project.StudyError("no corners to take the worst NF over")
    return max(((figures[corner]["nf"], corner) for corner in corners), key=lambda item: item[0])


def summary(name, chosen, plan, prediction, results, rows):
    """What the study keeps of one variant's search, and whether its pick meets every signed-off row."""
    checked = prediction.sizes
    nf, corner = worst_of(prediction.figures, prediction.corners)
    crossing_nf, crossing = worst_of(prediction.figures, prediction.corners + prediction.crossings)
    misses = prediction.misses + prediction.budget
    figures = prediction.figures[corner]
    return {"label": name, "chosen": chosen, "tried": len(results),
            "met": sum(1 for result in results if not result.miss),
            "within": sum(1 for result in results if not result.miss and result.over == 0),
            "pick": {key: checked[section][field] for key, (section, field) in sizing.SEARCHED.items()},
            "cg_ua": prediction.replica_ua, "nf": nf, "corner": (corner.name, corner.temp, corner.vdd),
            "crossing_nf": crossing_nf, "crossing": (crossing.name, crossing.temp, crossing.vdd),
            "margin": prediction.current_margin, "misses": misses, "valid": not misses,
            "shares": {source: share / figures["excess"] for source, share in figures["shares"].items()},
            "area": mim_area(checked), "sizes": checked, "report": sizing.report(prediction, results, rows, plan)}


def search_one(job):
    """The summary of one variant's search on one core, or its refusal."""
    name, chosen, plan, options = job
    start = time.monotonic()
    wiring = allowance.read(options["allowance"])
    try:
        prediction, results, rows, _ = sizing.size_pair(plan, options["lut"], options["spec"], 1, wiring,
                                                        options["table_plan"])
        found = summary(name, chosen, plan, prediction, results, rows)
    except sizing.SizingError as error:
        found = {"label": name, "chosen": chosen, "valid": False, "misses": [str(error)], "refused": True}
    found["seconds"] = time.monotonic() - start
    return found


def best(summaries):
    """The variant whose pick meets every signed-off row with the least worst NF, the smaller MIM area of equals."""
    valid = [found for found in summaries if found.get("valid")]
    if not valid:
        raise project.StudyError(f"none of the {len(summaries)} variants meets the signed-off rows within the current "
                                 f"budget")
    return min(valid, key=lambda found: (found["nf"], found["area"]))


def variant_rows(summaries):
    """Table rows of every variant, the least worst NF first and the refused last."""
    def key(found):
        return (not found["valid"], "refused" in found, found.get("nf", 0.0), found["label"])

    rows = []
    for found in sorted(summaries, key=key):
        if "refused" in found:
            rows.append([found["label"], "-", "-", "-", "-", "-", "-", "-", found["misses"][0]])
            continue
        pick = found["pick"]
        rows.append([found["label"], f"{found['met']} of {found['tried']}", f"{found['within']}",
                     f"{pick['cg_fingers']}, {pick['cascode_fingers']}, {pick['load_lengths']:g}",
                     f"{found['cg_ua']:.2f}", f"{found['nf']:.2f} ({found['corner'][0]} {found['corner'][1]:g} C)",
                     f"{found['margin']:.1f}", f"{found['area']:.0f}",
                     "; ".join(found["misses"]) if found["misses"] else "none"])
    return rows


def write_design(found, folder, plan_path):
    """Write the best variant's sizes file and its netlists into the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "lna.sizes.toml"
    sizes.write(path, found["sizes"], f"LNA pair sizes, attempt 1 of the noise study ({found['label']})",
                f"study/attempt1.py search from {relative(plan_path)}")
    checked = sizes.read(path, project.TEMPLATES.values())
    digest = provenance.digest(path)
    for name, template in project.TEMPLATES.items():
        (folder / name).write_text(netlist.render(template, checked, relative(path), digest))
    return path


def search(argv):
    parser = argparse.ArgumentParser(description="size the present pair over every variant of the study plan and "
                                                 "keep the least worst NF that meets the signed-off rows")
    parser.add_argument("--plan", type=project.Path, default=PLAN, help="study plan (default: %(default)s)")
    parser.add_argument("--lut", type=project.Path, default=project.ROOT / "build" / "lut", help="the table folder")
    parser.add_argument("--spec", type=project.Path, default=project.SPEC, help="specification (default: %(default)s)")
    parser.add_argument("--allowance", type=project.Path, default=ALLOWANCE,
                        help="layout allowance (default: %(default)s)")
    parser.add_argument("--folder", type=project.Path, default=FOLDER,
                        help="folder for the best sizes, its netlists and the search table (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="variants at once (default: the cores this process may use)")
    parser.add_argument("--list", action="store_true", help="list the variants and stop")
    arguments = parser.parse_args(argv)
    plan_path, folder = arguments.plan.resolve(), arguments.folder.resolve()
    plan, axes = read_plan(plan_path)
    found = variants(plan, axes, plan_path)
    choices = 1
    for values in plan["search"].values():
        choices *= len(values)
    print(f"attempt1: {len(found)} variants of {choices} choices each from {relative(plan_path)}",
          flush=True)
    if arguments.list:
        for name, _, _ in found:
            print(f"attempt1: {name}")
        return

    # Search the variants, one a core
    allowance.read(arguments.allowance)
    options = {"lut": arguments.lut, "spec": arguments.spec, "allowance": arguments.allowance,
               "table_plan": project.TABLE_PLAN}
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    start, summaries = time.monotonic(), []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(search_one, (name, chosen, variant, options)) for name, chosen, variant in found]
        for future in as_completed(futures):
            done = future.result()
            summaries.append(done)
            outcome = (f"NF {done['nf']:.2f} dB, {'meets' if done['valid'] else 'misses'} the rows"
                       if "nf" in done else f"refused: {done['misses'][0]}")
            print(f"attempt1: {len(summaries)}/{len(found)} {done['label']}: {outcome} ({done['seconds']:.0f} s)",
                  flush=True)
    seconds = time.monotonic() - start
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / "summaries.json").write_text(json.dumps(summaries, indent=1))

    # Tabulate the variants and keep the best
    header = ["variant", "choices that meet the rows", "within the budget", "pick: CG, cascode, load (um)",
              "CG replica (uA)", "worst NF of 15 points (dB)", "current margin (uA)", "MIM area (um2)", "misses"]
    lines = [f"attempt1: {len(found)} variants searched in {seconds / 60:.1f} min on {jobs} processes"]
    lines += sizing.table(header, variant_rows(summaries))
    chosen = best(summaries)
    lines += ["", f"attempt1: best {chosen['label']}, NF {chosen['nf']:.2f} dB at {chosen['corner'][0]} "
                  f"{chosen['corner'][1]:g} C, {chosen['crossing_nf']:.2f} dB at worst with the crossings "
                  f"({chosen['crossing'][0]} {chosen['crossing'][1]:g} C, {chosen['crossing'][2]:g} V), MIM area "
                  f"{chosen['area']:.0f} um2", ""]
    lines += chosen["report"]
    print("\n".join(lines))
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "search.md"
    record.write_text("\n".join([f"# Attempt 1 search, generated by study/attempt1.py search from "
                                 f"{relative(plan_path)}; do not edit", ""] + lines) + "\n")
    path = write_design(chosen, folder, plan_path)
    print(f"attempt1: wrote {record}, {path} and its netlists")


# The judgement on the schematic

def points(corners, temps, plan):
    """[(corner, temp, supply, crossing)]: every corner at every row temperature, then the plan's crossings."""
    found = [(name, temp, corner["vdd"], False) for name, corner in corners.items() for temp in temps]
    for name, temp, vdd in plan["crossings"]:
        if name not in corners:
            raise project.StudyError(f"the crossing's corner {name!r} is not in the specification")
        found.append((name, temp, vdd, True))
    return found


def simulate(texts, corners, point, bench, folder):
    """The figures that one bench prints at one point, the supply forced to the point's."""
    name, temp, vdd, _ = point
    run = folder / f"{name}_{temp:g}_{vdd:g}_{bench}"
    shutil.rmtree(run, ignore_errors=True)
    cells, includes = project.write(texts, run)
    deck = spice.deck(project.BENCHES / f"{bench}.sp", dict(corners[name], vdd=vdd), temp, cells, includes)
    return spice.run(deck, run, BENCHES[bench])


def schematic(texts, corners, wanted, folder, label):
    """{point: {figure: value}} of every bench at every point."""
    cases = [(point, bench) for point in wanted for bench in BENCHES]
    results = project.run_all(lambda case: simulate(texts, corners, *case, folder), cases, label)
    found = {point: {} for point in wanted}
    for (point, _), printed in results.items():
        for figure, name in FIGURES.items():
            if name in printed:
                found[point][figure] = printed[name]
    return found


def modelled(checked, library, wanted, wiring):
    """{point: {figure: value}} of the sizing's model fed by its bias block, with the given wiring."""
    context, found = sizing.Context(library, wiring), {}
    for point in wanted:
        name, temp, vdd, _ = point
        op = sizing.operating_point(checked, library, context, sizing.Corner(name, temp, vdd))
        figures = pair.figures(pair.half(checked, library, op, context.wiring(checked)))
        found[point] = {"s11": figures["s11"], "gain": figures["gain"], "flatness": figures["flatness"],
                        "nf": figures["nf"], "current": op.supply * 1e6}
    return found


def misses(values, rows, judged=("s11", "gain", "flatness", "nf", "current")):
    """The rows that a point's figures miss against the specification's limits, without guards."""
    missed = []
    for figure in judged:
        row = rows[figure]
        value = values[figure]
        if (value > row["limit"]) if row["sense"] == "max" else (value < row["limit"]):
            missed.append(figure)
    return missed


def worst(found, figure, sense):
    """(value, point) of the worst figure over the points: the greatest for a max row, the least for a min row."""
    if not found:
        raise project.StudyError(f"no points of {figure}")
    pick = max if sense == "max" else min
    return pick(((values[figure], point) for point, values in found.items()), key=lambda item: item[0])


def boost_factor(text, source="the patch"):
    """The factor by which a patch of the sizes file multiplies the boost's fingers."""
    removed = re.findall(r"^-nf = (\d+)\s*$", text, re.M)
    added = re.findall(r"^\+nf = (\d+)\s*$", text, re.M)
    if len(removed) != 1 or len(added) != 1 or int(removed[0]) < 1:
        raise project.StudyError(f"{source} changes no single boost finger count")
    factor, rest = divmod(int(added[0]), int(removed[0]))
    if rest or factor < 2:
        raise project.StudyError(f"{source} takes {removed[0]} fingers to {added[0]}, not a whole multiple")
    return factor


def with_fault(checked, factor):
    """A copy of the sizes with the boost fingers multiplied, its replica unchanged."""
    faulty = copy.deepcopy(checked)
    faulty["boost"]["nf"] = checked["boost"]["nf"] * factor
    sizes.check_device("boost", faulty["boost"])
    return faulty


def mismatch_samples(path, count):
    """(nominal, samples) of the supply current from a signoff sim values.csv; exactly count samples are needed."""
    nominal, samples = [], []
    try:
        with open(path, newline="") as file:
            for record in csv.DictReader(file):
                if record.get("row") == "current":
                    nominal.append(float(record["value"]))
                elif record.get("row") == "current_mismatch":
                    samples.append(float(record["value"]))
                else:
                    raise project.StudyError(f"{path}: cannot use the line {record}")
    except FileNotFoundError:
        raise project.StudyError(f"signoff sim wrote no {path}") from None
    except (TypeError, ValueError) as error:
        raise project.StudyError(f"{path}: cannot read a value: {error}") from None
    if len(nominal) != 1 or len(samples) != count:
        raise project.StudyError(f"{path} holds {len(nominal)} nominal currents and {len(samples)} samples, not 1 "
                                 f"and {count}")
    return nominal[0], samples


def sample_count(spec):
    """The samples of the specification's current_mismatch row."""
    found = [row.get("samples") for row in kit.read_toml(spec, "specification").get("spec", [])
             if row.get("name") == "current_mismatch"]
    if len(found) != 1 or not isinstance(found[0], int) or isinstance(found[0], bool) or found[0] < 2:
        raise project.StudyError(f"{spec} gives no sample count of at least 2 for one current_mismatch row")
    return found[0]


def run_mismatch(texts, corner, temp, count, folder, jobs):
    """(nominal, samples) of signoff sim's current_mismatch row on these netlists, in a copy of the tree."""
    tree = folder / "tree"
    shutil.rmtree(tree, ignore_errors=True)
    shutil.copytree(project.ROOT / "signoff", tree / "signoff")
    shutil.copytree(project.ROOT / "benches", tree / "benches")
    (tree / "cells").mkdir()
    for name in ("lna.spice", "lna_bias.spice"):
        (tree / "cells" / name).write_text(texts[name])
    (tree / "benches" / "dut.spice").write_text(texts["dut.spice"])
    command = ["signoff", "sim", str(SIGNOFF.relative_to(project.ROOT)), "op", "--corner", corner, "--schematic",
               "--samples", str(count), "--at", f"temp={temp:g}", "-j", str(jobs), "--out", "build/mismatch"]
    print(f"attempt1: {' '.join(command)} in {tree}", flush=True)
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    (folder / "mismatch.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise project.StudyError(f"signoff sim failed with status {result.returncode}; see {folder / 'mismatch.log'}")
    return mismatch_samples(tree / "build" / "mismatch" / "spec" / "values.csv", count)


def shown_point(point):
    name, temp, vdd, _ = point
    return f"{name} {temp:g} C {vdd:g} V"


def judge(argv):
    parser = argparse.ArgumentParser(description="the attempt's sizes on the schematic at every point and supply "
                                                 "crossing, beside the model, with the spread and the boost fault")
    parser.add_argument("--sizes", type=project.Path, default=SIZES, help="sizes file (default: %(default)s)")
    parser.add_argument("--plan", type=project.Path, default=PLAN, help="study plan (default: %(default)s)")
    parser.add_argument("--lut", type=project.Path, default=project.ROOT / "build" / "lut", help="the table folder")
    parser.add_argument("--spec", type=project.Path, default=project.SPEC, help="specification (default: %(default)s)")
    parser.add_argument("--allowance", type=project.Path, default=ALLOWANCE,
                        help="layout allowance (default: %(default)s)")
    parser.add_argument("--out", type=project.Path, default=RESULTS, help="results folder (default: %(default)s)")
    arguments = parser.parse_args(argv)
    checked, corners, temps = project.load(arguments)
    plan, _ = read_plan(arguments.plan)
    rows = sizing.specification_rows(arguments.spec)
    library = project.library(arguments)
    wiring = allowance.read(arguments.allowance)
    factor = boost_factor(FAULT.read_text(), FAULT.name)
    faulty = with_fault(checked, factor)
    wanted = points(corners, temps, plan)
    corner_points = [point for point in wanted if not point[3]]

    # Simulate the schematic and the fault
    texts = project.render(checked, arguments.sizes)
    fault_texts = project.render(faulty, f"{arguments.sizes} with {FAULT.name} ({factor} times the boost fingers)")
    print(f"attempt1: {arguments.sizes} on the schematic at {len(wanted)} points in {arguments.out}", flush=True)
    simulated = schematic(texts, corners, wanted, arguments.out / "schematic", "schematic")
    fault_cases = [(point, "op") for point in corner_points]
    fault_runs = project.run_all(lambda case: simulate(fault_texts, corners, *case, arguments.out / "fault"),
                                 fault_cases, "fault")
    fault_current = {point: {"current": printed["idd_ua"]} for (point, _), printed in fault_runs.items()}

    # Model the same points, on the schematic and with the layout allowance
    print("attempt1: the model at the same points", flush=True)
    model = modelled(checked, library, wanted, 0.0)
    laid = modelled(checked, library, wanted, wiring)

    # Tabulate every point, schematic / model
    print("Schematic / model without wiring (model less schematic); NF with the layout allowance last")
    header = ["corner", "temp (C)", "VDD (V)"] + [TITLES[figure] for figure in FIGURES] + ["NF, allowance (dB)",
                                                                                             "misses"]
    body = []
    for point in wanted:
        name, temp, vdd, crossing = point
        cells = [name, f"{temp:g}", f"{vdd:g}"]
        for figure in FIGURES:
            value, predicted = simulated[point][figure], model[point][figure]
            error = f"{predicted - value:+.2f}" if figure != "current" else f"{(predicted - value) / value:+.1%}"
            cells.append(f"{value:.2f} / {predicted:.2f} ({error})")
        judged = ("s11", "gain", "flatness", "nf") if crossing else tuple(FIGURES)
        cells += [f"{laid[point]['nf']:.2f}", ", ".join(misses(simulated[point], rows, judged)) or "none"]
        body.append(cells)
    print("\n".join(sizing.table(header, body)))

    # Give the worst of each figure over the points and over the crossings
    corner_figures = {point: simulated[point] for point in corner_points}
    crossing_figures = {point: simulated[point] for point in wanted if point[3]}
    for figure in FIGURES:
        sense = rows[figure]["sense"]
        value, point = worst(corner_figures, figure, sense)
        text = f"attempt1: {figure}: worst {value:.2f} at {shown_point(point)}, model {model[point][figure]:.2f}"
        if figure != "current":
            value, point = worst(crossing_figures, figure, sense)
            text += f"; over the crossings {value:.2f} at {shown_point(point)}"
        print(text + f" ({sense} {rows[figure]['limit']:g})")
    value, point = worst(laid, "nf", "max")
    print(f"attempt1: NF with the layout allowance in the model: worst {value:.2f} dB at {shown_point(point)}")

    # Spread the supply current over the mismatch samples at the row's corner and at the worst current corner
    mismatch = rows["current_mismatch"]
    count = sample_count(arguments.spec)
    most, heaviest = worst(corner_figures, "current", "max")
    spread_points = [((mismatch["corners"] or ["ss_lowrc"])[0], max(mismatch["temps"]))]
    if (heaviest[0], heaviest[1]) not in spread_points:
        spread_points.append((heaviest[0], heaviest[1]))
    for name, temp in spread_points:
        nominal, samples = run_mismatch(texts, name, temp, count, arguments.out / f"mismatch_{name}_{temp:g}",
                                        len(os.sched_getaffinity(0)))
        print(f"attempt1: supply current at {name} {temp:g} C: {nominal:.2f} uA nominal, {len(samples)} samples from "
              f"{min(samples):.2f} to {max(samples):.2f} uA, mean {statistics.mean(samples):.2f} uA, sigma "
              f"{statistics.stdev(samples):.2f} uA (at most {mismatch['limit']:g} uA)")

    # Give the fault's current
    value, point = worst(fault_current, "current", "max")
    print(f"attempt1: {FAULT.stem} ({factor} times the boost's {checked['boost']['nf']} fingers): most current "
          f"{value:.2f} uA at {shown_point(point)}, {fault_current[heaviest]['current']:.2f} uA at "
          f"{shown_point(heaviest)}, where the clean pair draws {most:.2f} uA (at most {rows['current']['limit']:g} uA)")
    print(f"attempt1: MIM area of the coupling capacitors, both halves: {mim_area(checked):.0f} um2")


def study(argv):
    commands = {"search": search, "judge": judge}
    if not argv or argv[0] not in commands:
        print(f"usage: attempt1.py {{{','.join(commands)}}} [options]; -h after a command for its options",
              file=sys.stderr)
        raise SystemExit(2)
    commands[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
