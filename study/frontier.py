"""Worst NF against the supply budget"""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed

import project
from misgm import allowance, kit, sizes, sizing, spice

BUDGETS = tuple(range(600, 1001, 50))
BIASES = {"scaled": "T/R reference", "flat": "flat reference"}
TARGET_NF = 5.0
SIGNED_BUDGET = 800.0
RANKED = 5
CONFIRMED = (700, 800, 950)
COLUMNS = ("bias", "budget_ua", "picked", "nf_db", "nf_corner", "nf_temp", "cg_fingers", "cascode_fingers", "load_l",
           "replica_ua", "supply_ua", "supply_corner", "supply_temp", "guarded_ua", "rows_hold", "met", "within")


class FrontierError(project.StudyError):
    """A frontier that cannot be read or answered."""


def read_plan(path, design):
    """The frontier plan, refused unless it is the design plan with other search lists."""
    frontier, original = (kit.read_toml(name, "sizing plan") for name in (path, design))
    changed = sorted(key for key in set(frontier) | set(original)
                     if key != "search" and frontier.get(key) != original.get(key))
    if changed:
        raise FrontierError(f"{path} differs from {design} outside [search] in {', '.join(changed)}; copy the design "
                            f"plan again and widen its [search] lists")
    return sizing.read_plan(path)


def choice_of(prediction):
    return {key: prediction.sizes[section][field] for key, (section, field) in sizing.SEARCHED.items()}


def summary(prediction, results, plan, budget, bias, seconds):
    """One search's frontier point, ranking and model figures at the 15 points, as plain data."""
    corners = prediction.corners
    nf, worst = max((prediction.figures[corner]["nf"], corner) for corner in corners)
    supply, heavy = max((prediction.figures[corner]["current"], corner) for corner in corners)
    guards = plan["budget"]
    guarded = max(prediction.points[corner].supply * (1 + guards["current_guard"])
                  + guards["sigmas"] * prediction.sigmas[corner][0] * (1 + guards["sigma_guard"])
                  for corner in corners) * 1e6

    # Rank the choices as the search picks them
    met = sorted((result for result in results if not result.miss), key=lambda result: (result.over, result.nf))
    ranking = [{"choice": result.choice, "cg_ua": result.cg_ua, "over": result.over, "nf": result.nf}
               for result in met]
    choice = choice_of(prediction)
    return {
        "bias": bias, "budget_ua": budget, "seconds": round(seconds, 1), "picked": True, "tried": len(results),
        "met": len(met), "within": sum(1 for result in met if result.over == 0),
        "nf_db": nf, "nf_corner": worst.name, "nf_temp": worst.temp, **choice,
        "replica_ua": prediction.replica_ua, "supply_ua": supply, "supply_corner": heavy.name,
        "supply_temp": heavy.temp, "guarded_ua": guarded, "rows_hold": not prediction.misses and not prediction.budget,
        "misses": prediction.misses + prediction.budget, "ranking": ranking, "sizes": prediction.sizes,
        "points": [{"corner": corner.name, "temp": corner.temp, "vdd": corner.vdd,
                    "nf": prediction.figures[corner]["nf"], "current": prediction.figures[corner]["current"]}
                   for corner in corners]}


def search(job):
    """One search of the frontier plan at one budget and bias, on one core."""
    path, design, folder, spec, allowance_path, budget, bias = job
    plan = read_plan(path, design)
    wiring = allowance.read(allowance_path)
    start = time.perf_counter()
    try:
        prediction, results, _, _ = sizing.size_pair(plan, folder, spec, 1, wiring, project.TABLE_PLAN,
                                                     budget_ua=budget, flat=bias == "flat")
    except sizing.SizingError as error:
        return {"bias": bias, "budget_ua": budget, "seconds": round(time.perf_counter() - start, 1), "picked": False,
                "tried": math.prod(len(values) for values in plan["search"].values()), "misses": [str(error)]}
    return summary(prediction, results, plan, budget, bias, time.perf_counter() - start)


def reason(point):
    """The search's refusal, cut to its first listed miss."""
    message = point["misses"][0]
    listed = re.match(r"(no choice of the plan meets the signed-off rows) \((\d+) tried; \{[^}]*\}: ([^;]*)", message)
    if listed:
        return f"{listed[1]}; the first of the {listed[2]} choices misses with {listed[3]}"
    return message


def outcome(point):
    if not point["picked"]:
        return f"no pick ({reason(point)})"
    return (f"NF {point['nf_db']:.3f} dB at {point['nf_corner']} {point['nf_temp']:g} C, CG {point['cg_fingers']}, "
            f"cascode {point['cascode_fingers']}, load {point['load_lengths']:g} um")


def run_searches(arguments, digest):
    """Every search of the budgets and biases, spread over the jobs, kept as JSON in the results folder."""
    jobs = [(arguments.plan, arguments.design, arguments.lut, arguments.spec, arguments.allowance, float(budget), bias)
            for bias in BIASES for budget in arguments.budgets]
    found = []
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(search, job) for job in jobs]
        for future in as_completed(futures):
            point = future.result()
            found.append(point)
            print(f"frontier: {BIASES[point['bias']]} at {point['budget_ua']:g} uA: {outcome(point)}, "
                  f"{point['seconds']:.0f} s ({len(found)} of {len(jobs)})", flush=True)
    found.sort(key=lambda point: (list(BIASES).index(point["bias"]), point["budget_ua"]))
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "searches.json").write_text(json.dumps({"plan": digest, "searches": found}, indent=1))
    return found


def reuse_searches(arguments, digest):
    """The searches of an earlier run in the results folder, refused unless they cover this plan and budgets."""
    path = arguments.out / "searches.json"
    try:
        stored = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FrontierError(f"cannot reuse {path}: {error}") from None
    if stored.get("plan") != digest:
        raise FrontierError(f"{path} was searched from another frontier plan")
    found = {(point["bias"], point["budget_ua"]): point for point in stored.get("searches", [])}
    wanted = [(bias, float(budget)) for bias in BIASES for budget in arguments.budgets]
    missing = [f"{bias} {budget:g} uA" for bias, budget in wanted if (bias, budget) not in found]
    if missing:
        raise FrontierError(f"{path} holds no search at {', '.join(missing)}")
    print(f"frontier: reusing the {len(wanted)} searches of {path}", flush=True)
    return [found[key] for key in wanted]


# The current for the NF row

def number(value, what):
    """A finite float, or FrontierError."""
    if isinstance(value, bool):
        raise FrontierError(f"{what} must be a number, not {value!r}")
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise FrontierError(f"{what} must be a number, not {value!r}") from None
    if not math.isfinite(found):
        raise FrontierError(f"{what} must be finite, not {value!r}")
    return found


def current_for(points, target=TARGET_NF):
    """(budget in uA at which the least worst NF first reaches the target, NF at the greatest budget).

    points are (budget, NF) pairs in any order. The budget is interpolated linearly between the budgets either side,
    and is None when no budget reaches the target.
    """
    if not points:
        raise FrontierError("the frontier holds no points")
    frontier = {}
    for pair in points:
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise FrontierError(f"a frontier point must be (budget, NF), not {pair!r}")
        budget, nf = number(pair[0], "a budget"), number(pair[1], "an NF")
        if budget <= 0:
            raise FrontierError(f"a budget must be positive, not {budget:g} uA")
        if budget in frontier:
            raise FrontierError(f"the frontier lists {budget:g} uA twice")
        frontier[budget] = nf
    budgets = sorted(frontier)
    last = frontier[budgets[-1]]
    if frontier[budgets[0]] <= target:
        raise FrontierError(f"the NF is already {frontier[budgets[0]]:.3f} dB at the least budget "
                            f"({budgets[0]:g} uA); start the budgets lower")
    for low, high in zip(budgets, budgets[1:]):
        if frontier[high] <= target:
            share = (frontier[low] - target) / (frontier[low] - frontier[high])
            return low + share * (high - low), last
    return None, last


def current_text(points, target=TARGET_NF):
    budget, last = current_for(points, target)
    greatest = max(number(pair[0], "a budget") for pair in points)
    if budget is None:
        return f"not reached by {greatest:g} uA ({last:.2f} dB at {greatest:g} uA)"
    return f"reached at {budget:.0f} uA"


def read_frontier(path):
    """{bias: [(budget, NF)]} of the searches with a pick in a frontier CSV.

    A missing column, an unknown bias, a pick without a number or an unread value is an error.
    """
    found = {}
    with open(path, newline="") as file:
        lines = [line for line in file if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if not reader.fieldnames or not {"bias", "budget_ua", "picked", "nf_db"} <= set(reader.fieldnames):
        raise FrontierError(f"{path} has no bias, budget_ua, picked and nf_db columns")
    for row, record in enumerate(reader, 1):
        where = f"{path}: row {row}"
        if record.get("bias") not in BIASES:
            raise FrontierError(f"{where} has the unknown bias {record.get('bias')!r}")
        budget = number(record["budget_ua"], f"{where} budget")
        if record["picked"] == "no" and not record["nf_db"]:
            continue
        if record["picked"] != "yes":
            raise FrontierError(f"{where}: picked must be yes, or no with no NF, not {record['picked']!r}")
        found.setdefault(record["bias"], []).append((budget, number(record["nf_db"], f"{where} NF")))
    if not found:
        raise FrontierError(f"{path} holds no frontier points")
    return found


# Tables and plot

def label(arguments):
    return f"run {arguments.run} of Noise study, tree {arguments.tree}"


def tree():
    """The commit of this clone, marked when the working tree differs from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=project.ROOT, capture_output=True, text=True, check=True).stdout

    try:
        commit = git("rev-parse", "--short", "HEAD").strip()
        changed = git("status", "--porcelain", "--untracked-files=no").strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return f"{commit}{' with changes' if changed else ''}"


def write_csv(path, found, arguments):
    with open(path, "w", newline="") as file:
        file.write(f"# generated by study/frontier.py, {label(arguments)}; do not edit\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(COLUMNS)
        for point in found:
            row = dict(point, picked="yes" if point["picked"] else "no", load_l=point.get("load_lengths"),
                       rows_hold=("yes" if point.get("rows_hold") else "no"))
            writer.writerow(["" if row.get(key) is None
                             else f"{row[key]:.4f}" if isinstance(row[key], float) and key.endswith(("_db", "_ua"))
                             else row[key] for key in COLUMNS])


def pick_text(choice):
    return f"{choice['cg_fingers']} / {choice['cascode_fingers']} / {choice['load_lengths']:g}"


def frontier_table(found, bias):
    lines = ["| budget (uA) | worst NF (dB) | at | CG / cascode fingers / load L (um) | CG replica (uA) | "
             "supply at its worst (uA) | at | guarded (uA) | rows hold | meet rows / within budget |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for point in found:
        if point["bias"] != bias:
            continue
        if not point["picked"]:
            lines.append(f"| {point['budget_ua']:g} | no pick | | | | | | | no | 0 / 0 of {point['tried']} |")
            continue
        lines.append(f"| {point['budget_ua']:g} | {point['nf_db']:.3f} | {point['nf_corner']} {point['nf_temp']:g} C | "
                     f"{pick_text(point)} | {point['replica_ua']:.2f} | {point['supply_ua']:.1f} | "
                     f"{point['supply_corner']} {point['supply_temp']:g} C | {point['guarded_ua']:.1f} | "
                     f"{'yes' if point['rows_hold'] else 'no'} | {point['met']} / {point['within']} of "
                     f"{point['tried']} |")
    return lines


def ranking_table(found, bias):
    lines = ["| budget (uA) | " + " | ".join(f"choice {rank}" for rank in range(1, RANKED + 1)) + " |",
             "|---|" + "---|" * RANKED]
    for point in found:
        if point["bias"] != bias or not point["picked"]:
            continue
        cells = [f"{pick_text(entry['choice'])}: {entry['nf']:.3f} dB at {entry['cg_ua']:.2f} uA"
                 + (f", {entry['over']:g} uA over" if entry["over"] else "") for entry in point["ranking"][:RANKED]]
        lines.append(f"| {point['budget_ua']:g} | " + " | ".join(cells + ["none"] * (RANKED - len(cells))) + " |")
    return lines


def best_values(point, key):
    """{value: least worst NF} of the choices within the budget that hold this value of a searched list."""
    best = {}
    for entry in point["ranking"]:
        if entry["over"] == 0:
            value = entry["choice"][key]
            best[value] = min(best.get(value, math.inf), entry["nf"])
    return best


def value_table(found, bias, key, values):
    points = [point for point in found if point["bias"] == bias and point["picked"]]
    lines = [f"| {key} | " + " | ".join(f"{point['budget_ua']:g} uA" for point in points) + " |",
             "|---|" + "---|" * len(points)]
    bests = [best_values(point, key) for point in points]
    for value in values:
        cells = [f"{best[value]:.3f}" if value in best else "-" for best in bests]
        lines.append(f"| {value:g} | " + " | ".join(cells) + " |")
    return lines


def edges(point, plan):
    """The searched lists whose end the pick sits on."""
    return [key for key, values in plan["search"].items() if point[key] in (min(values), max(values))]


def plot(path, found, currents, arguments):
    import matplotlib

    matplotlib.use("Agg")
    matplotlib.rcParams["svg.fonttype"] = "none"
    matplotlib.rcParams["svg.hashsalt"] = "frontier"
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for bias, style in (("scaled", "o-"), ("flat", "s--")):
        points = [point for point in found if point["bias"] == bias and point["picked"]]
        if not points:
            continue
        budgets = [point["budget_ua"] for point in points]
        axes.plot(budgets, [point["nf_db"] for point in points], style, label=BIASES[bias])
        short = [point for point in points if not point["rows_hold"]]
        if short:
            axes.plot([point["budget_ua"] for point in short], [point["nf_db"] for point in short], "x", color="black",
                      label="rows miss within the budget" if bias == "scaled" else None)
    axes.axhline(TARGET_NF, color="red", linewidth=1, label=f"NF row, {TARGET_NF:g} dB")
    axes.axvline(SIGNED_BUDGET, color="grey", linewidth=1, linestyle=":", label=f"{SIGNED_BUDGET:g} uA current row")
    axes.set_xlabel("supply budget, both current rows (uA)")
    axes.set_ylabel("least worst-point NF over 15 points (dB)")
    axes.set_title(f"Worst NF against budget: study/frontier.py, {label(arguments)}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    text = "; ".join(f"{BIASES[bias]}: {TARGET_NF:g} dB {current}" for bias, current in currents.items())
    figure.text(0.01, 0.01, text, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, format="svg", metadata={"Date": None, "Creator": f"study/frontier.py, {label(arguments)}"})
    pyplot.close(figure)
    size = path.stat().st_size
    if size > 200_000:
        raise FrontierError(f"{path} is {size / 1e3:.0f} kB, over 200 kB")
    print(f"frontier: wrote {path} ({size / 1e3:.1f} kB)", flush=True)


# Schematic confirmation

def confirm_point(job):
    """ngspice NF and supply current of one sized pair at one point, with the layout allowance."""
    folder, texts, corner, temp = job
    figures = {}
    for bench, names in (("noise", ["nf_db"]), ("op", ["idd_ua"])):
        run = folder / f"{corner['name']}_{temp:g}" / bench
        cells, includes = project.write(texts, run)
        deck = spice.deck(project.BENCHES / f"{bench}.sp", corner, temp, cells, includes)
        figures |= spice.run(deck, run, names)
    return figures


def confirm(arguments, found):
    """Rows of model against ngspice NF and supply at the 15 points of the T/R frontier's picks at the budgets."""
    corners, temps = project.specification(arguments.spec)
    wiring = allowance.read(arguments.allowance)
    picks = {point["budget_ua"]: point for point in found if point["bias"] == "scaled"}
    rows = []
    for budget in arguments.confirm:
        if float(budget) not in picks:
            raise FrontierError(f"no search of the T/R frontier at {budget:g} uA to confirm")
        point = picks[float(budget)]

        # Write the pick's sizes and its netlists with the wiring
        folder = arguments.out / "confirm" / f"{budget:g}"
        shutil.rmtree(folder, ignore_errors=True)
        path = folder / "lna.sizes.toml"
        sizes.write(path, point["sizes"], f"LNA pair sizes of the frontier at {budget:g} uA",
                    f"study/frontier.py from {arguments.plan.name} at {budget:g} uA")
        checked = sizes.read(path, project.TEMPLATES.values())
        texts = project.render(checked, path, wiring.for_sizes(checked))
        project.write(texts, folder / "netlists")
        print(f"frontier: confirming {pick_text(point)} at {budget:g} uA in {folder}", flush=True)

        # Run the noise and op benches at every point
        model = {(entry["corner"], entry["temp"]): entry for entry in point["points"]}
        cases = [(name, temp) for name in corners for temp in temps]
        missing = [case for case in cases if case not in model]
        if missing:
            raise FrontierError(f"the search at {budget:g} uA has no model figures at {missing}")
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            simulated = list(pool.map(confirm_point, [(folder, texts, corners[name], temp) for name, temp in cases]))
        for (name, temp), figures in zip(cases, simulated):
            entry = model[name, temp]
            rows.append({"budget_ua": budget, "corner": name, "temp": temp, "model_nf": entry["nf"],
                         "spice_nf": figures["nf_db"], "model_ua": entry["current"], "spice_ua": figures["idd_ua"]})
        worst = max((row for row in rows if row["budget_ua"] == budget), key=lambda row: row["spice_nf"])
        print(f"frontier: {budget:g} uA: ngspice worst NF {worst['spice_nf']:.3f} dB at {worst['corner']} "
              f"{worst['temp']:g} C, model {point['nf_db']:.3f} dB", flush=True)
    return rows


def confirm_table(rows):
    lines = ["| budget (uA) | corner | temp (C) | model NF (dB) | ngspice NF (dB) | error (dB) | model supply (uA) | "
             "ngspice supply (uA) | error |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['budget_ua']:g} | {row['corner']} | {row['temp']:g} | {row['model_nf']:.3f} | "
                     f"{row['spice_nf']:.3f} | {row['model_nf'] - row['spice_nf']:+.3f} | {row['model_ua']:.1f} | "
                     f"{row['spice_ua']:.1f} | {(row['model_ua'] / row['spice_ua'] - 1):+.2%} |")
    return lines


def confirm_summary(rows):
    lines = ["| budget (uA) | model worst NF (dB) | ngspice worst NF (dB) | at | largest NF error (dB) | "
             "largest supply error | model most supply (uA) | ngspice most supply (uA) |",
             "|---|---|---|---|---|---|---|---|"]
    for budget in sorted({row["budget_ua"] for row in rows}):
        group = [row for row in rows if row["budget_ua"] == budget]
        worst = max(group, key=lambda row: row["spice_nf"])
        nf_error = max((row["model_nf"] - row["spice_nf"] for row in group), key=abs)
        supply_error = max((row["model_ua"] / row["spice_ua"] - 1 for row in group), key=abs)
        lines.append(f"| {budget:g} | {max(row['model_nf'] for row in group):.3f} | {worst['spice_nf']:.3f} | "
                     f"{worst['corner']} {worst['temp']:g} C | {nf_error:+.3f} | {supply_error:+.2%} | "
                     f"{max(row['model_ua'] for row in group):.1f} | {max(row['spice_ua'] for row in group):.1f} |")
    return lines


def study(argv):
    parser = argparse.ArgumentParser(description="least worst NF of the pair against the supply budget")
    parser.add_argument("--plan", type=project.Path, default=project.ROOT / "study" / "frontier.plan.toml",
                        help="the frontier plan (default: %(default)s)")
    parser.add_argument("--design", type=project.Path, default=project.ROOT / "design" / "lna.plan.toml",
                        help="the design plan that the frontier plan must follow (default: %(default)s)")
    parser.add_argument("--allowance", type=project.Path, default=project.ROOT / "design" / "lna.allowance.toml",
                        help="the layout allowance (default: %(default)s)")
    project.add_table_arguments(parser, "frontier")
    parser.add_argument("--budgets", type=float, nargs="+", default=BUDGETS, help="supply budgets in uA")
    parser.add_argument("--confirm", type=float, nargs="*", default=CONFIRMED,
                        help="budgets of the T/R frontier to run on the schematic (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="searches or ngspice runs at once (default: the cores this process may use)")
    parser.add_argument("--run", default="F1", help="the run name that the outputs carry (default: %(default)s)")
    parser.add_argument("--reuse", action="store_true", help="reuse the searches kept in the results folder")
    parser.add_argument("--results", type=project.Path, default=project.ROOT / "study" / "frontier",
                        help="stem of the committed CSV and markdown (default: %(default)s)")
    parser.add_argument("--figure", type=project.Path, default=project.ROOT / "doc" / "frontier.svg",
                        help="the plot (default: %(default)s)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    arguments.tree = tree()
    plan = read_plan(arguments.plan, arguments.design)
    digest = hashlib.sha256(arguments.plan.read_bytes()).hexdigest()
    count = math.prod(len(values) for values in plan["search"].values())
    print(f"frontier: {count} choices a search, {len(arguments.budgets)} budgets, {len(BIASES)} biases, "
          f"{arguments.jobs} at once, {label(arguments)}", flush=True)

    # Search every budget at both biases
    found = reuse_searches(arguments, digest) if arguments.reuse else run_searches(arguments, digest)
    currents = {}
    for bias in BIASES:
        points = [(point["budget_ua"], point["nf_db"]) for point in found if point["bias"] == bias and point["picked"]]
        currents[bias] = current_text(points) if points else "no pick at any budget"
    for point in found:
        cut = edges(point, plan) if point["picked"] else []
        if cut:
            print(f"frontier: the {BIASES[point['bias']]} pick at {point['budget_ua']:g} uA sits on the end of "
                  f"{', '.join(cut)}", flush=True)

    # Write the frontier before the confirmation
    csv_path, markdown = arguments.results.with_suffix(".csv"), arguments.results.with_suffix(".md")
    write_csv(csv_path, found, arguments)
    lines = [f"<!-- generated by study/frontier.py, {label(arguments)}; do not edit -->", "", "# Current frontier", ""]
    for bias, title in BIASES.items():
        group = [point for point in found if point["bias"] == bias]
        lines += [f"## {title}", "", f"NF of {TARGET_NF:g} dB: {currents[bias]}.", "", *frontier_table(found, bias), ""]
        refused = [f"- {point['budget_ua']:g} uA: {reason(point)}" for point in group if not point["picked"]]
        lines += ["Searches without a pick:", "", *refused, ""] if refused else []
        lines += ["Best choices by the search's order (CG / cascode fingers / load L: worst NF at the CG replica "
                  "current):", "", *ranking_table(found, bias), ""]
        if not any(point["picked"] and point["within"] for point in group):
            lines += ["No choice holds the rows within the budget at any budget.", ""]
            continue
        for key, values in plan["search"].items():
            lines += [f"Least worst NF (dB) within the budget at each value of {key}:", "",
                      *value_table(found, bias, key, values), ""]
    markdown.write_text("\n".join(lines))
    print(f"frontier: wrote {csv_path} and {markdown}", flush=True)
    for bias, current in currents.items():
        print(f"frontier: {BIASES[bias]}: {TARGET_NF:g} dB {current}", flush=True)
    plot(arguments.figure, found, currents, arguments)

    # Confirm picks of the T/R frontier on the schematic
    if arguments.confirm:
        rows = confirm(arguments, found)
        lines += ["## Schematic confirmation of the T/R frontier", "",
                  "ngspice noise and op benches at the 15 points, with the layout allowance's wiring in the pair:", "",
                  *confirm_summary(rows), "", *confirm_table(rows), ""]
        markdown.write_text("\n".join(lines))
        print("\n".join(confirm_summary(rows)))
        print(f"frontier: wrote the confirmation into {markdown}", flush=True)


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
