"""Shares of F - 1 in the hand noise sum against ngspice's per-device noise"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import ROOT, SIZES, SPEC, TABLES, load_study

import misgm
from misgm import allowance, kit, lut, sizes

TOLERANCE = 0.30
PATCH = ROOT / "tests" / "faults" / "noise_share_doubled.patch"
TREE = ("misgm", "study", "tests", "benches", "templates", "design", "signoff", "pyproject.toml")
ALLOWANCE = ROOT / "design" / "lna.allowance.toml"

# Points of the comparison: the typical corner as drawn, and the worst NF point with the layout allowance on both sides
POINTS = [("tt", 27.0, False), ("ff_highrc", 85.0, True)]

# Instances of each half by the label the hand sum gives them, and the wiring resistors of the allowance
LABELS = {"xm1": "CG", "xm3": "cascode", "xm5": "boost", "xrl": "load", "xrin": "input resistor",
          "xrbg": "gate bias resistors", "xrbc": "gate bias resistors"}
WIRING_LABELS = {"rseries": "input wiring", "rinput": "input wiring", "rgcg": "CG gate wiring",
                 "rgcas": "cascode gate wiring"}

# The mirror masters, the CG replica's source resistor in its layout's pieces and the bench's bias block have no label in the hand sum. They drive both halves alike,
# so the differential output rejects their noise. Their shares are summed apart and must stay under 1% of F - 1.
PIECES = kit.segments(sizes.read(SIZES, load_study("equations_lna").project.TEMPLATES.values())["cg_degeneration"]["l"])
REPLICAS = ("xmr1", "xmr3", "xmr5", *([f"xrr1_{piece}" for piece in range(1, PIECES + 1)] if PIECES > 1 else ["xrr1"]),
            "xbias")
REPLICA_LIMIT = 0.01

equations_lna, noise_rank = load_study("equations_lna"), load_study("noise_rank")


def labels(wired):
    return LABELS | WIRING_LABELS if wired else LABELS


def groups(wired):
    return list(dict.fromkeys(labels(wired).values()))


def instances(wired):
    return sorted([stem + side for stem in labels(wired) for side in "pn"] + list(REPLICAS))


def grouped(shares, wired):
    """ngspice's {instance: share} summed into the hand sum's groups, and the replicas' total apart."""
    expected = instances(wired)
    assert sorted(shares) == expected, f"ngspice reports noise of {sorted(shares)}, not of {expected}"
    found = dict.fromkeys(groups(wired), 0.0)
    for instance, share in shares.items():
        if instance not in REPLICAS:
            found[labels(wired)[instance[:-1]]] += share
    return found, sum(shares[instance] for instance in REPLICAS)


def point_id(point):
    return f"{point[0]}-{point[1]:g}"


CASES = [pytest.param(point, group, id=f"{point_id(point)}-{group}") for point in POINTS for group in groups(point[2])]


@pytest.fixture(scope="module")
def measurements():
    return {}


@pytest.fixture
def measured(request, measurements, tmp_path_factory):
    """Both sides at one point, measured once a module: {group: (model, ngspice)} and the replicas' share."""
    if request.param not in measurements:
        measurements[request.param] = measure(*request.param, tmp_path_factory)
    return measurements[request.param]


def measure(name, temp, wired, tmp_path_factory):
    corners, _ = kit.corners(SPEC)
    matches = [corner for corner in corners if corner["name"] == name]
    assert matches, f"the specification has no {name} corner"
    corner = matches[0]
    folder = tmp_path_factory.mktemp(f"noise_shares_{point_id((name, temp))}")
    print(f"equation model from {misgm.__file__}")

    # Read the layout allowance for the wired point
    checked = sizes.read(SIZES, equations_lna.project.TEMPLATES.values())
    layout = allowance.read(ALLOWANCE).for_sizes(checked) if wired else None
    if layout:
        print(f"wiring of {ALLOWANCE.name} a half: {layout.r_series:.3f} ohm to the CG sources, {layout.r_input:.3f} "
              f"ohm to the input resistor, {layout.r_gcg:.2f} and {layout.r_gcas:.2f} ohm to the CG and cascode "
              f"gates, {len(layout.capacitances)} capacitances")

    # Run the hand sum at ngspice's operating point
    figures = equations_lna.simulate(checked, SIZES, corner, temp, folder / "equations", layout)
    result = equations_lna.model(checked, lut.Library(TABLES, SPEC), name, temp, figures, layout)
    assert sorted(result["shares"]) == sorted(groups(wired)), f"the hand sum has the groups {sorted(result['shares'])}"

    # Split ngspice's output noise by device
    arguments = argparse.Namespace(sizes=SIZES, out=folder / "noise_rank", corner=name, temp=temp)
    nf_db, shares = noise_rank.contributions(arguments, checked, corner, layout)
    simulated, replicas = grouped(shares, wired)

    # Print the table
    rows = {group: (float(result["shares"][group]), simulated[group]) for group in groups(wired)}
    ngspice_excess = 10 ** (nf_db / 10) - 1
    print(f"shares of F - 1 at {name} {temp:g} C, {'with' if wired else 'without'} the layout allowance")
    print("| group | model | ngspice | error |")
    print("|---|---|---|---|")
    for group, (model, ngspice) in rows.items():
        print(f"| {group} | {model:.4f} | {ngspice:.4f} | {(model - ngspice) / ngspice:+.1%} |")
    print(f"| replicas and degeneration | none | {replicas:.2e} | |")
    print(f"| F - 1 | {result['excess']:.4f} | {ngspice_excess:.4f} | "
          f"{(result['excess'] - ngspice_excess) / ngspice_excess:+.1%} |")
    print(f"| NF (dB) | {result['nf']:.2f} | {nf_db:.2f} | {result['nf'] - nf_db:+.2f} dB |")
    return {"rows": rows, "replicas": replicas, "excess": ngspice_excess}


@pytest.mark.parametrize("measured, group", CASES, indirect=["measured"])
def test_share_follows_ngspice(measured, group):
    model, ngspice = measured["rows"][group]
    assert ngspice > 0, f"ngspice gives {group} no noise"
    error = (model - ngspice) / ngspice
    print(f"{group}: model {model:.4f}, ngspice {ngspice:.4f}, {error:+.1%}")
    assert abs(error) <= TOLERANCE, (f"{group}: model {model:.4f} against ngspice {ngspice:.4f}, {error:+.1%}, "
                                     f"outside {TOLERANCE:.0%}")


@pytest.mark.parametrize("measured", POINTS, ids=point_id, indirect=True)
def test_replica_noise_is_rejected(measured):
    share = measured["replicas"] / measured["excess"]
    print(f"replicas and degeneration resistors: {measured['replicas']:.2e}, {share:.1e} of F - 1")
    assert share < REPLICA_LIMIT


def test_wiring_needs_the_lines_it_opens():
    checked = sizes.read(SIZES, equations_lna.project.TEMPLATES.values())
    layout = allowance.read(ALLOWANCE).for_sizes(checked)
    text = equations_lna.project.render(checked, SIZES)["lna.spice"]
    wired = equations_lna.project.wired(text, layout)
    added = [line.split()[0] for line in wired.splitlines() if line.startswith(("RSERIES", "RINPUT", "RGCG", "RGCAS"))]
    print(f"wiring resistors: {', '.join(added)}")
    assert sorted(added) == sorted(stem.upper() + side for stem in WIRING_LABELS for side in "PN")

    # Refuse a cell without the CG of half N or without its end line
    without_cg = "\n".join(line for line in text.splitlines() if not line.startswith("XM1N "))
    with pytest.raises(equations_lna.project.StudyError, match="XM1N"):
        equations_lna.project.wired(without_cg, layout)
    with pytest.raises(equations_lna.project.StudyError, match="ends"):
        equations_lna.project.wired(text.replace(".ends lna", ".ends"), layout)


def test_doubled_share_fails_in_a_copy(tmp_path):
    assert shutil.which("patch"), "this test needs the patch command"
    assert (TABLES / lut.MANIFEST).exists(), f"no finished tables at {TABLES}"

    # Copy the tree and read the tables of this one
    copy = tmp_path / "tree"
    for name in TREE:
        if (ROOT / name).is_dir():
            shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
        else:
            shutil.copy(ROOT / name, copy / name)
    (copy / "build").mkdir()
    (copy / "build" / "lut").symlink_to(TABLES.resolve(), target_is_directory=True)
    print(f"copied {', '.join(TREE)} into {copy}")

    # Apply the fault with --forward, so that a tree that already holds it fails here instead of being reversed
    applied = subprocess.run(["patch", "--forward", "-p1", "-i", str(copy / "tests" / "faults" / PATCH.name)],
                             cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(applied.stdout.strip())
    assert applied.returncode == 0, f"{PATCH.name} does not apply: {applied.stdout} {applied.stderr}"

    # Check that the copy runs its own package, with no help from PYTHONPATH
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    found = subprocess.run([sys.executable, "-c", "import misgm; print(misgm.__file__)"], cwd=copy,
                           env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    package = Path(found.stdout.strip()).resolve()
    print(f"the copy imports misgm from {package}")
    assert found.returncode == 0 and package.is_relative_to(copy.resolve()), found.stdout + found.stderr

    # Run the share test there, which must fail on the boost group alone at each point
    run = subprocess.run([sys.executable, "-m", "pytest", "tests/test_noise_shares.py", "-k",
                          "share_follows_ngspice"], cwd=copy, env=environment, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=600)
    print("\n".join(run.stdout.splitlines()[-12:]))
    failed = sorted(line for line in run.stdout.splitlines() if line.startswith("FAILED "))
    reasons = [line for line in run.stdout.splitlines() if line.startswith("E ") and "outside" in line]
    assert run.returncode == 1, f"the share test ended with {run.returncode}:\n{run.stdout}\n{run.stderr}"
    expected = sorted(f"[{point_id(point)}-boost]" for point in POINTS)
    assert len(failed) == len(expected) and all(case in line for case, line in zip(expected, failed)), \
        f"failures: {failed}"
    assert len(reasons) == len(expected) and all("boost:" in line for line in reasons), f"reasons: {reasons}"
