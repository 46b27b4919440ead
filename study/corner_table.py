"""Corner table from a sign-off run"""

import argparse
import csv
import re
import sys
from pathlib import Path

import project

VALUES = project.ROOT / "build" / "signoff" / "lna" / "spec" / "values.csv"
ROWS = [("s11", "S11 worst (dB)"), ("gain", "gain (dB)"), ("flatness", "flatness (dB)"), ("nf", "NF (dB)"),
        ("current", "current (uA)")]


def read(path, corners):
    """{(row, corner, temp): value} of the runs on the extracted layout; a schematic value or an unread line is an error."""
    figures = {}
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            if record.get("row") not in dict(ROWS):
                continue
            match = re.fullmatch(r"(\w+) temp=(-?[\d.]+)", record.get("where") or "")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                match = None
            if not match or match[1] not in corners or record.get("netlist") != "layout":
                raise project.StudyError(f"{path}: cannot use the line {record}")
            figures[record["row"], match[1], float(match[2])] = value
    if not figures:
        raise project.StudyError(f"{path} holds none of the rows {', '.join(row for row, _ in ROWS)}")
    return figures


def table(figures, corners, beside=None):
    """The corner table in the specification's corner order, with 'not run' where a point is missing.

    With beside, a second run's figure follows each figure in brackets.
    """
    def cell(row, corner, temp):
        text = f"{figures[row, corner, temp]:.2f}" if (row, corner, temp) in figures else "not run"
        if beside is not None:
            other = beside.get((row, corner, temp))
            text += f" ({other:.2f})" if other is not None else " (not run)"
        return text

    keys = set(figures) | set(beside or {})
    points = sorted({(corner, temp) for _, corner, temp in keys}, key=lambda item: (corners.index(item[0]), item[1]))
    lines = ["| corner | temp (C) | " + " | ".join(title for _, title in ROWS) + " |", "|---|---|" + "---|" * len(ROWS)]
    for corner, temp in points:
        lines.append(f"| {corner} | {temp:g} | " + " | ".join(cell(row, corner, temp) for row, _ in ROWS) + " |")
    return "\n".join(lines)


def study(argv):
    parser = argparse.ArgumentParser(description="the corner table of a sign-off run")
    parser.add_argument("values", type=Path, nargs="?", default=VALUES, help="values.csv (default: %(default)s)")
    parser.add_argument("--spec", type=Path, default=project.SPEC, help="specification (default: %(default)s)")
    parser.add_argument("--beside", type=Path, help="a second run's values.csv, whose figures follow in brackets")
    arguments = parser.parse_args(argv)
    corners = list(project.specification(arguments.spec)[0])
    beside = read(arguments.beside, corners) if arguments.beside else None
    print(table(read(arguments.values, corners), corners, beside))


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
