"""Sign-off provenance"""

import hashlib
import json
import re
from pathlib import Path

from . import MisgmError

# Files of the root that tie a sign-off to the sizes file
NETLISTS = ("cells/lna.spice", "cells/lna_bias.spice", "benches/dut.spice")
LAYOUT = "build/gds/lna.gds"

SIZES_LINE = re.compile(r"^\* sizes sha256 (\S+)\s*$", re.M)


class ProvenanceError(MisgmError):
    """A sign-off that was not made from the sizes file at hand."""


def digest(path):
    """SHA-256 of a file's bytes, as hex."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def sizes_line(digest):
    """The comment text that names the sizes file a netlist was rendered from."""
    return f"sizes sha256 {digest}"


def shown(path, root):
    """A path under the root as the Makefile names it, else as given."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def read_report(folder):
    """The sign-off's report.json as a dict."""
    report = Path(folder) / "report.json"
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        raise ProvenanceError(f"no sign-off report {report}; run make signoff") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ProvenanceError(f"{report} cannot be read ({error}); run make signoff") from None
    if not isinstance(data, dict):
        raise ProvenanceError(f"{report} is not a sign-off report; run make signoff")
    return data


def check(folder, sizes, root):
    """Refuse a sign-off in folder that was not made from the sizes file, with its files resolved under root."""
    folder, root = Path(folder), Path(root)
    report = folder / "report.json"
    where = shown(folder, root)
    data = read_report(folder)

    # Find each file's digest at sign-off
    inputs = data.get("inputs")
    if not isinstance(inputs, dict):
        raise ProvenanceError(f"{report} lists no inputs; run make signoff")
    for name in (*NETLISTS, LAYOUT):
        if not isinstance(inputs.get(name), str):
            raise ProvenanceError(f"{report} gives no digest of {name}; run make signoff")
        if not (root / name).is_file():
            target = "netlists" if name in NETLISTS else "signoff"
            raise ProvenanceError(f"{name} is missing under {root}; run make {target}")

    # Match each netlist's sizes line to the sizes file
    try:
        wanted = digest(sizes)
    except OSError:
        raise ProvenanceError(f"no sizes file {sizes}") from None
    for name in NETLISTS:
        found = set(SIZES_LINE.findall((root / name).read_text(errors="replace")))
        if found != {wanted}:
            raise ProvenanceError(f"{name} was not rendered from {shown(sizes, root)}; run make netlists")

    # Match each file to its digest at sign-off
    for name in (*NETLISTS, LAYOUT):
        if digest(root / name) != inputs[name].lower():
            raise ProvenanceError(f"the sign-off in {where} was made from another {name}; run make signoff")

    # The GDS meets the sizes only through LVS against the rendered cells/lna.spice, so without a passing LVS
    # the digest of the GDS says nothing about the sizes it was drawn from.
    checks = data.get("checks")
    lvs = checks.get("lvs") if isinstance(checks, dict) else None
    status = lvs.get("status") if isinstance(lvs, dict) else None
    if status != "pass":
        raise ProvenanceError(f"the sign-off in {where} has LVS {status or 'not run'}, not pass; run make signoff")
