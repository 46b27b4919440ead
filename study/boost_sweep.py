"""Supply current against the boost finger count"""

import argparse
import csv
import difflib
import os
import re
import shutil
import subprocess
import sys
import tempfile

import project
from misgm import kit

ROW = "current"
BENCH = "op"
MARGIN = 0.02
TOOLS = ("make", "magic", "ngspice", "signoff", "patch")
NETLISTS = {"schematic": "schematic", "extracted": "layout"}
SIZES_PATH = "design/lna.sizes.toml"
OVERSIZED = 8

# Searches stop at this many times the sizes file's count
MOST = 64

OVERSIZED_HEADER = """Deliberate test bug: both boost PMOS devices eight times wider, their replica unchanged.
Each boost source then carries several times its planned current, which the cascode no longer gets.
Written by study/boost_sweep.py at {count} fingers, eight times the sizes file's {old}.
"""
RESIZED_HEADER = """Deliberate test bug: both boost PMOS devices at {count} fingers in place of {old}, their replica unchanged.
Written by study/boost_sweep.py as the least count at which the extracted supply current reaches {target:g} uA,
2% over the current row, at its corner of most current ({value:.2f} uA at {corner} {temp:g} C).
"""


def boost_count(text):
    """The span and the value of the finger count in the [boost] section of a sizes file's text."""
    section = re.search(r"(?m)^\[boost\]\n((?:(?!\[).*\n?)*)", text)
    if not section:
        raise project.StudyError("the sizes file has no [boost] section")
    counts = list(re.finditer(r"(?m)^nf\s*=\s*(\S+)\s*$", section[1]))
    if len(counts) != 1 or not re.fullmatch(r"[1-9]\d*", counts[0][1]):
        raise project.StudyError("the [boost] section of the sizes file needs exactly one whole nf")
    start = section.start(1) + counts[0].start(1)
    return (start, start + len(counts[0][1])), int(counts[0][1])


def resized(text, count):
    """The sizes file's text with the boost devices at count fingers; [boost_replica] is left alone."""
    (start, end), _ = boost_count(text)
    return text[:start] + str(count) + text[end:]


def current_row(path):
    """The current row's limit and temperatures from the specification."""
    limits = kit.read_toml(path, "specification")
    rows = [row for row in limits.get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or not rows[0].get("at", {}).get("temp"):
        raise project.StudyError(f"{path} needs one {ROW} row with a max and its temperatures")
    if rows[0].get("figure") != f"{BENCH}.idd_ua":
        raise project.StudyError(f"{path}: the {ROW} row is not read from {BENCH}.idd_ua")
    return rows[0]["max"], [float(temp) for temp in rows[0]["at"]["temp"]]


def read_points(path, netlist, corners, temps):
    """{(corner, temp): uA} of the current row in a values.csv of signoff sim, which must hold every point."""
    points = {}
    try:
        with open(path, newline="") as file:
            for record in csv.DictReader(file):
                if record.get("row") != ROW:
                    continue
                match = re.fullmatch(r"(\w+) temp=(-?[\d.]+)", record.get("where") or "")
                if not match or match[1] not in corners or record.get("netlist") != netlist:
                    raise project.StudyError(f"{path}: unexpected {ROW} line {record}")
                where = match[1], float(match[2])
                if where in points:
                    raise project.StudyError(f"{path}: two {ROW} values at {where[0]} {where[1]:g} C")
                points[where] = float(record["value"])
    except FileNotFoundError:
        raise project.StudyError(f"no values {path}") from None
    except (ValueError, TypeError) as error:
        raise project.StudyError(f"{path}: cannot read a value: {error}") from None
    missing = [f"{corner} {temp:g} C" for corner in corners for temp in temps if (corner, temp) not in points]
    if missing:
        raise project.StudyError(f"{path} gives no {ROW} value at {', '.join(missing)}")
    return points


def most(points):
    """The point of most current."""
    if not points:
        raise project.StudyError("no supply current points")
    return max(points, key=points.get)


def double(evaluate, floor, target, limit):
    """(below, reaching): counts from floor, doubled each step, until one reaches the target."""
    if evaluate(floor) >= target:
        raise project.StudyError(f"the boost at its own {floor} fingers already reaches {target:g} uA")
    below = floor
    while True:
        count = min(2 * below, limit)
        if evaluate(count) >= target:
            return below, count
        if count == limit:
            raise project.StudyError(f"no count up to {limit} fingers reaches {target:g} uA")
        below = count


def gallop(evaluate, start, floor, target, limit):
    """(below, reaching) around start, stepping 1, 2, 4 and on fingers toward the target."""
    if evaluate(floor) >= target:
        raise project.StudyError(f"the boost at its own {floor} fingers already reaches {target:g} uA")
    step = 1
    if evaluate(start) >= target:
        reaching = start
        while evaluate(max(floor, reaching - step)) >= target:
            reaching = max(floor, reaching - step)
            step *= 2
        return max(floor, reaching - step), reaching
    below = start
    while evaluate(min(limit, below + step)) < target:
        if below + step >= limit:
            raise project.StudyError(f"no count up to {limit} fingers reaches {target:g} uA")
        below += step
        step *= 2
    return below, min(limit, below + step)


def bisect(evaluate, below, reaching, target):
    """The least count above below that reaches the target, given that reaching does."""
    while reaching - below > 1:
        middle = (below + reaching) // 2
        if evaluate(middle) >= target:
            reaching = middle
        else:
            below = middle
    return reaching


def check_rising(figures, view):
    """Refuse a sweep whose current falls as the count rises, where a bisection would not hold."""
    counts = sorted(figures)
    for low, high in zip(counts, counts[1:]):
        if figures[high] < figures[low]:
            raise project.StudyError(f"the {view} current falls from {figures[low]:.2f} uA at {low} fingers "
                                     f"to {figures[high]:.2f} uA at {high}, so the search cannot be trusted")


def patch_text(text, count, header):
    """A patch of the sizes file to the boost at count fingers, with its header lines."""
    lines = difflib.unified_diff(text.splitlines(True), resized(text, count).splitlines(True),
                                 f"a/{SIZES_PATH}", f"b/{SIZES_PATH}", n=3)
    return header + "\n" + "".join(lines)


def check_patch(patch, text, count):
    """Apply a written patch to a scratch copy of the sizes file, which must then hold the boost at count fingers."""
    with tempfile.TemporaryDirectory() as scratch:
        copy = project.Path(scratch) / SIZES_PATH
        copy.parent.mkdir(parents=True)
        copy.write_text(text)
        result = subprocess.run(["patch", "-s", "-p1", "--forward", "--batch", "-i", str(patch.resolve())],
                                cwd=scratch, capture_output=True, text=True)
        if result.returncode or copy.read_text() != resized(text, count):
            raise project.StudyError(f"{patch} does not give {count} boost fingers: {result.stdout.strip()}")


class Sweep:
    """Supply currents of the pair at boost finger counts, each count on its own copy of the tree."""

    def __init__(self, arguments, text, corners, temps):
        self.arguments, self.text, self.corners, self.temps = arguments, text, corners, temps
        self.points = {view: {} for view in NETLISTS}
        self.built = set()
        self.cores = str(max(1, len(os.sched_getaffinity(0))))

    def run(self, command, folder, label):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "build" / f"{label}.log").write_text(result.stdout + result.stderr)
        return result

    def tree(self, count):
        """A copy of the tree with the boost at count fingers and its netlists rendered."""
        folder = self.arguments.out / f"nf_{count}"
        if count in self.built:
            return folder
        shutil.copytree(project.ROOT, folder, ignore=shutil.ignore_patterns(
            "build", ".git", "__pycache__", ".pytest_cache", "*.egg-info"))
        (folder / SIZES_PATH).write_text(resized(self.text, count))
        shutil.copy(self.arguments.spec, folder / "signoff" / "lna.limits.toml")

        # Share this clone's environment, which make must not rebuild in the copy
        (folder / "build").mkdir()
        (folder / "build" / "venv").symlink_to(project.ROOT / "build" / "venv")
        result = self.run(["make", "--no-print-directory", "-o", "build/venv/.installed", "netlists"], folder, "netlists")
        if result.returncode:
            raise project.StudyError(f"make netlists failed at {count} fingers; see {folder}/build/netlists.log")
        self.built.add(count)
        return folder

    def evaluate(self, view, count):
        """The most supply current over the row's corners and temperatures on one view at one count."""
        if count in self.points[view]:
            return self.points[view][count][most(self.points[view][count])]
        folder = self.tree(count)
        command = ["signoff", "sim", "signoff/lna.toml", BENCH, "-j", self.cores, "--samples", "0",
                   "--out", f"build/sweep/{view}"]
        if view == "schematic":
            command.append("--schematic")
        else:
            result = self.run(["make", "--no-print-directory", "-o", "build/venv/.installed", "layout"], folder, "layout")
            if result.returncode:
                raise project.StudyError(f"make layout failed at {count} fingers; see {folder}/build/layout.log")

        # A missed row exits 1 and is a result here; anything else that is not 0 is a failure
        result = self.run(command, folder, f"sim_{view}")
        missed = result.returncode == 1 and re.search(rf"(?m)^row {ROW}, missed", result.stdout)
        if result.returncode and not missed:
            raise project.StudyError(f"signoff sim failed on the {view} at {count} fingers; "
                                     f"see {folder}/build/sim_{view}.log")
        points = read_points(folder / "build" / "sweep" / view / "spec" / "values.csv", NETLISTS[view],
                             self.corners, self.temps)
        self.points[view][count] = points
        where = most(points)
        print(f"boost_sweep: {count} fingers, {view}: {points[where]:.2f} uA at {where[0]} {where[1]:g} C", flush=True)
        check_rising({number: found[most(found)] for number, found in self.points[view].items()}, view)
        return points[where]

    def record(self, path):
        with open(path, "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(["view", "nf", "corner", "temp", "idd_ua"])
            for view, counts in self.points.items():
                for count in sorted(counts):
                    for (corner, temp), value in counts[count].items():
                        writer.writerow([view, count, corner, f"{temp:g}", f"{value:.2f}"])


def write_patches(folder, text, old, chosen, target, where, value):
    written = {"boost_oversized": (OVERSIZED * old, OVERSIZED_HEADER.format(count=OVERSIZED * old, old=old)),
               "boost_resized": (chosen, RESIZED_HEADER.format(count=chosen, old=old, target=target,
                                                               corner=where[0], temp=where[1], value=value))}
    for name, (count, header) in written.items():
        path = folder / f"{name}.patch"
        path.write_text(patch_text(text, count, header))
        check_patch(path, text, count)
        print(f"boost_sweep: wrote {path} ({count} fingers)", flush=True)


def study(argv):
    parser = argparse.ArgumentParser(description="least boost finger count that takes the extracted supply "
                                                 "current 2% over the current row")
    project.add_arguments(parser, project.ROOT / "build" / "boost_sweep")
    parser.add_argument("--patches", type=project.Path, help="write boost_oversized.patch and boost_resized.patch here")
    arguments = parser.parse_args(argv)

    # Read every input before the earlier results go
    _, corners, _ = project.load(arguments)
    limit, temps = current_row(arguments.spec)
    target = limit * (1 + MARGIN)
    text = arguments.sizes.read_text()
    _, old = boost_count(text)
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        raise project.StudyError(f"the boost sweep needs {', '.join(missing)}")
    if not (project.ROOT / "build" / "venv" / ".installed").is_file():
        raise project.StudyError("the boost sweep needs this clone's environment; run make build/venv/.installed")
    if arguments.patches and not arguments.patches.is_dir():
        raise project.StudyError(f"no patch folder {arguments.patches}")
    shutil.rmtree(arguments.out, ignore_errors=True)
    arguments.out.mkdir(parents=True)
    sweep = Sweep(arguments, text, list(corners), temps)
    print(f"boost_sweep: {old} fingers in {arguments.sizes}, target {target:g} uA", flush=True)

    # Bracket on the schematic, then search the extracted netlist from the schematic's count
    def schematic(count):
        return sweep.evaluate("schematic", count)

    def extracted(count):
        return sweep.evaluate("extracted", count)

    try:
        guess = bisect(schematic, *double(schematic, old, target, MOST * old), target)
        chosen = bisect(extracted, *gallop(extracted, guess, old, target, MOST * old), target)
    finally:
        sweep.record(arguments.out / "sweep.csv")

    # Tabulate every count that was run
    print("| boost fingers | schematic (uA) | extracted (uA) |")
    print("|---|---|---|")
    for count in sorted(set(sweep.points["schematic"]) | set(sweep.points["extracted"])):
        cells = []
        for view in NETLISTS:
            points = sweep.points[view].get(count)
            where = most(points) if points else None
            cells.append(f"{points[where]:.2f} ({where[0]} {where[1]:g} C)" if points else "not run")
        print(f"| {count} | " + " | ".join(cells) + " |")
    where = most(sweep.points["extracted"][chosen])
    value = sweep.points["extracted"][chosen][where]
    print(f"boost_sweep: {chosen} fingers is the least count reaching {target:g} uA extracted "
          f"({value:.2f} uA at {where[0]} {where[1]:g} C); schematic {guess}")
    if arguments.patches:
        write_patches(arguments.patches, text, old, chosen, target, where, value)


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
