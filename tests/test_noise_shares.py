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
from misgm import kit, lut, sizes

TOLERANCE = 0.30
TEMP = 27.0
PATCH = ROOT / "tests" / "faults" / "noise_share_doubled.patch"
TREE = ("misgm", "study", "tests", "benches", "templates", "design", "signoff", "pyproject.toml")

# Instances of each half by the label the hand sum gives them
LABELS = {"xm1": "CG", "xm3": "cascode", "xm5": "boost", "xrl": "load", "xrin": "input resistor",
          "xrbg": "gate bias resistors", "xrbc": "gate bias resistors"}
GROUPS = list(dict.fromkeys(LABELS.values()))

# The mirror masters, the CG replica's source resistor in its layout's pieces and the bench's bias block have no label in the hand sum. They drive both halves alike,
# so the differential output rejects their noise. Their shares are summed apart and must stay under 1% of F - 1.
PIECES = kit.segments(sizes.read(SIZES, load_study("equations_lna").project.TEMPLATES.values())["cg_degeneration"]["l"])
REPLICAS = ("xmr1", "xmr3", "xmr5", *([f"xrr1_{piece}" for piece in range(1, PIECES + 1)] if PIECES > 1 else ["xrr1"]),
            "xbias")
REPLICA_LIMIT = 0.01

INSTANCES = sorted([stem + side for stem in LABELS for side in "pn"] + list(REPLICAS))

equations_lna, noise_rank = load_study("equations_lna"), load_study("noise_rank")


def grouped(instances):
    """ngspice's {instance: share} summed into the hand sum's groups, and the replicas' total apart."""
    assert sorted(instances) == INSTANCES, f"ngspice reports noise of {sorted(instances)}, not of {INSTANCES}"
    groups = dict.fromkeys(GROUPS, 0.0)
    for instance, share in instances.items():
        if instance not in REPLICAS:
            groups[LABELS[instance[:-1]]] += share
    return groups, sum(instances[instance] for instance in REPLICAS)


@pytest.fixture(scope="module")
def measured(typical, tmp_path_factory):
    """Both sides at the typical corner: {group: (model, ngspice)}, ngspice's F - 1 and the replicas' share."""
    folder = tmp_path_factory.mktemp("noise_shares")
    print(f"equation model from {misgm.__file__}")

    # Run the hand sum at ngspice's operating point
    checked = sizes.read(SIZES, equations_lna.project.TEMPLATES.values())
    figures = equations_lna.simulate(checked, SIZES, typical, TEMP, folder / "equations")
    result = equations_lna.model(checked, lut.Library(TABLES, SPEC), typical["name"], TEMP, figures)
    assert sorted(result["shares"]) == sorted(GROUPS), f"the hand sum has the groups {sorted(result['shares'])}"

    # Split ngspice's output noise by device
    arguments = argparse.Namespace(sizes=SIZES, out=folder / "noise_rank", corner=typical["name"], temp=TEMP)
    nf_db, instances = noise_rank.contributions(arguments, checked, typical)
    simulated, replicas = grouped(instances)

    # Print the table
    rows = {group: (float(result["shares"][group]), simulated[group]) for group in GROUPS}
    print(f"shares of F - 1 at {typical['name']} {TEMP:g} C")
    print("| group | equations | ngspice | error |")
    print("|---|---|---|---|")
    for group, (model, ngspice) in rows.items():
        print(f"| {group} | {model:.4f} | {ngspice:.4f} | {(model - ngspice) / ngspice:+.1%} |")
    ngspice_excess = 10 ** (nf_db / 10) - 1
    print(f"| replicas and degeneration | none | {replicas:.2e} | |")
    print(f"| F - 1 | {result['excess']:.4f} | {ngspice_excess:.4f} | "
          f"{(result['excess'] - ngspice_excess) / ngspice_excess:+.1%} |")
    return {"rows": rows, "replicas": replicas, "excess": ngspice_excess}


@pytest.mark.parametrize("group", GROUPS)
def test_share_follows_ngspice(measured, group):
    model, ngspice = measured["rows"][group]
    assert ngspice > 0, f"ngspice gives {group} no noise"
    error = (model - ngspice) / ngspice
    print(f"{group}: equations {model:.4f}, ngspice {ngspice:.4f}, {error:+.1%}")
    assert abs(error) <= TOLERANCE, (f"{group}: equations {model:.4f} against ngspice {ngspice:.4f}, {error:+.1%}, "
                                     f"outside {TOLERANCE:.0%}")


def test_replica_noise_is_rejected(measured):
    share = measured["replicas"] / measured["excess"]
    print(f"replicas and degeneration resistors: {measured['replicas']:.2e}, {share:.1e} of F - 1")
    assert share < REPLICA_LIMIT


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

    # Run the share test there, which must fail on the boost group alone
    run = subprocess.run([sys.executable, "-m", "pytest", "tests/test_noise_shares.py", "-k",
                          "share_follows_ngspice"], cwd=copy, env=environment, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=600)
    print("\n".join(run.stdout.splitlines()[-12:]))
    failed = [line for line in run.stdout.splitlines() if line.startswith("FAILED ")]
    reasons = [line for line in run.stdout.splitlines() if line.startswith("E ") and "outside" in line]
    assert run.returncode == 1, f"the share test ended with {run.returncode}:\n{run.stdout}\n{run.stderr}"
    assert len(failed) == 1 and "[boost]" in failed[0], f"failures: {failed}"
    assert reasons and all("boost:" in line for line in reasons), f"reasons: {reasons}"
