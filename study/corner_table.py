"""Corner table from a sign-off run"""

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "lna" / "spec" / "values.csv"
ROWS = [("s11", "S11 worst (dB)"), ("gain", "gain (dB)"), ("flatness", "flatness (dB)"), ("nf", "NF (dB)"),
        ("current", "current (uA)")]


def read(path):
    """{(row, corner, temp): value} of the runs on the extracted layout; a schematic value or an unread line is an error."""
    figures = {}
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            if record["row"] not in dict(ROWS):
                continue
            match = re.fullmatch(r"(\w+) temp=(-?[\d.]+)", record["where"])
            if not match or record["netlist"] != "layout":
                raise ValueError(f"{path}: cannot use the line {record}")
            figures[record["row"], match[1], float(match[2])] = float(record["value"])
    return figures


def main(argv):
    path = Path(argv[0]) if argv else VALUES
    figures = read(path)
    corners = sorted({(corner, temp) for _, corner, temp in figures}, key=lambda item: ("tt ss ff".split().index(item[0]), item[1]))
    print("| corner | temp (C) | " + " | ".join(title for _, title in ROWS) + " |")
    print("|---|---|" + "---|" * len(ROWS))
    for corner, temp in corners:
        cells = [f"{figures[row, corner, temp]:.2f}" if (row, corner, temp) in figures else "not run" for row, _ in ROWS]
        print(f"| {corner} | {temp:g} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
