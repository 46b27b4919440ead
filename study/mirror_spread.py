"""ITEST over IREF spread: the Pelgrom estimate against the sign-off's Monte Carlo"""

import argparse
import csv
import re
import sys

import project
from misgm import bias, sizes

SIGNOFF = project.ROOT / "build" / "signoff" / "lna"
ROW = "mirror_spread"
CORNER, TEMP = "tt", 27

# Largest ratio of the estimate to the Monte Carlo, either way
TOLERANCE = 1.35
LEAST_SAMPLES = 40


def signed_spread(folder):
    """sigma/mean of ITEST over IREF from a sign-off's values.csv, and its sample count."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            records = [record for record in csv.DictReader(file) if record.get("row") == ROW]
    except FileNotFoundError:
        raise project.StudyError(f"no sign-off values {path}; run make signoff first") from None
    if len(records) != 1:
        raise project.StudyError(f"{path} holds {len(records)} {ROW} values, not one")
    match = re.fullmatch(rf"{CORNER}, sigma/mean of (\d+) samples", records[0].get("where") or "")
    try:
        value = float(records[0]["value"])
    except (TypeError, ValueError):
        raise project.StudyError(f"{path}: cannot read the {ROW} value {records[0].get('value')!r}") from None
    if not match or int(match[1]) < LEAST_SAMPLES:
        raise project.StudyError(f"{path}: {ROW} is not a sigma/mean of at least {LEAST_SAMPLES} samples at "
                                 f"{CORNER}: {records[0].get('where')!r}")
    if not value > 0:
        raise project.StudyError(f"{path}: {ROW} is {value:g}, not a positive spread")
    return value, int(match[1])


def compare(signed, estimate):
    """The estimate over the Monte Carlo and whether it lies within the tolerance either way."""
    ratio = estimate / signed
    return ratio, 1 / TOLERANCE <= ratio <= TOLERANCE


def study(argv):
    parser = argparse.ArgumentParser(description="compare misgm's Pelgrom estimate of ITEST over IREF with the "
                                                 "sign-off's 40-sample Monte Carlo")
    project.add_signoff_arguments(parser, SIGNOFF)
    arguments = parser.parse_args(argv)
    project.check_signoff(arguments)
    checked = sizes.read(arguments.sizes, project.TEMPLATES.values())
    library = project.library(arguments)
    corners, _ = project.specification(arguments.spec)
    project.pick(corners, [TEMP], CORNER, TEMP)

    # Estimate and compare
    signed, samples = signed_spread(arguments.signoff)
    estimate = bias.Block(checked, library).sigma_test_ratio(CORNER, TEMP, corners[CORNER]["vdd"])
    ratio, met = compare(signed, estimate)
    print(f"mirror_spread: ITEST over IREF at {CORNER} {TEMP} C")
    print("| source | sigma/mean |")
    print("|---|---|")
    print(f"| Monte Carlo, {samples} samples ({arguments.signoff}) | {signed:.4f} |")
    print(f"| Pelgrom estimate (misgm.bias) | {estimate:.4f} |")
    print(f"mirror_spread: estimate over Monte Carlo {ratio:.3f}, tolerance {1 / TOLERANCE:.2f} to {TOLERANCE:.2f}: "
          f"{'met' if met else 'MISS'}")
    if not met:
        raise project.StudyError(f"the estimate is {ratio:.3f} times the Monte Carlo, outside its tolerance")


if __name__ == "__main__":
    sys.exit(project.main(study, sys.argv[1:]))
