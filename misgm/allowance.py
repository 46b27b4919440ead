"""Layout allowance of the pair, as geometry coefficients fitted from an extracted sign-off"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import MisgmError

# Nets of a half that the model holds as nodes, and the ground that every other net stands for in AC
NETS = ("pin", "g1", "g3", "x", "o")
GROUND = "ground"

# What each coefficient scales with: CG fingers, cascode fingers, or nothing
SCALES = {"cg": "cg", "cascode": "cascode", "fixed": None}


class AllowanceError(MisgmError):
    """An allowance file that cannot be read or applied."""


@dataclass
class Layout:
    """The wiring of one half as the model adds it: series resistances in ohm and capacitances in F.

    r_series runs from the pin to the CG sources, r_input from the pin to the input resistor, r_gcg and r_gcas from
    each coupling capacitor to its gates. Each capacitance joins a net of this half to a net of this half ("same") or
    of the other half ("opposite"), or to AC ground.
    """

    r_series: float = 0.0
    r_input: float = 0.0
    r_gcg: float = 0.0
    r_gcas: float = 0.0
    capacitances: list = field(default_factory=list)
    source: str = ""

    def __post_init__(self):
        for name in ("r_series", "r_input", "r_gcg", "r_gcas"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise AllowanceError(f"{name} must be a resistance of at least 0 ohm, not {value!r}")
        for net, relation, other, farads in self.capacitances:
            if net not in NETS or other not in (*NETS, GROUND) or relation not in ("same", "opposite"):
                raise AllowanceError(f"no such wiring capacitance {net} {relation} {other}")
            if not (math.isfinite(farads) and farads >= 0):
                raise AllowanceError(f"the wiring capacitance {net} {relation} {other} is {farads!r}")


def budget(ohm):
    """The plan's budget alone: a series resistance from the pin to the CG sources."""
    return Layout(r_series=ohm, source="the plan's wiring budget")


@dataclass
class Allowance:
    """Coefficients a CG finger, a cascode finger or a net, and the sign-off that they were fitted from."""

    source: str
    resistances: dict
    capacitances: list

    def for_sizes(self, sizes):
        """The Layout of a half with these sizes: each resistance over its fingers, each capacitance times them."""
        fingers = {"cg": sizes["cg"]["nf"], "cascode": sizes["cascode"]["nf"], None: 1}
        values = {}
        for name, (ohm_count, scale) in self.resistances.items():
            values[name] = ohm_count / fingers[SCALES[scale]]
        capacitances = [(net, relation, other, farads * fingers[SCALES[scale]])
                        for net, relation, other, farads, scale in self.capacitances]
        return Layout(**values, capacitances=capacitances, source=self.source)


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise AllowanceError(f"{where} must be a number of at least 0, not {value!r}")
    return float(value)


def scale_of(value, where):
    if value not in SCALES:
        raise AllowanceError(f"{where} must scale with one of {', '.join(SCALES)}, not {value!r}")
    return value


def read(path):
    """The allowance of a file written by study/fit_allowance.py, checked."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise AllowanceError(f"no allowance file {path}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AllowanceError(f"{path}: {error}") from None
    known = {"source", "resistance", "capacitance"}
    if set(data) != known:
        raise AllowanceError(f"{path} must hold exactly source, [resistance] and [[capacitance]]")
    if not isinstance(data["source"], str) or not data["source"]:
        raise AllowanceError(f"{path}: source must name the sign-off")

    # Read the resistances
    resistances = {}
    if not isinstance(data["resistance"], dict) or set(data["resistance"]) != {"r_series", "r_input", "r_gcg", "r_gcas"}:
        raise AllowanceError(f"{path}: [resistance] must hold exactly r_series, r_input, r_gcg and r_gcas")
    for name, entry in data["resistance"].items():
        if not isinstance(entry, dict) or set(entry) != {"ohm", "per"}:
            raise AllowanceError(f"{path}: [resistance] {name} must hold exactly ohm and per")
        resistances[name] = (number(entry["ohm"], f"{path}: {name} ohm"), scale_of(entry["per"], f"{path}: {name} per"))

    # Read the capacitances
    capacitances = []
    if not isinstance(data["capacitance"], list):
        raise AllowanceError(f"{path}: [[capacitance]] must be a list of tables")
    for index, entry in enumerate(data["capacitance"]):
        where = f"{path}: capacitance {index + 1}"
        if not isinstance(entry, dict) or set(entry) != {"net", "relation", "other", "ff", "per"}:
            raise AllowanceError(f"{where} must hold exactly net, relation, other, ff and per")
        capacitances.append((entry["net"], entry["relation"], entry["other"], number(entry["ff"], f"{where} ff") * 1e-15,
                             scale_of(entry["per"], f"{where} per")))
    found = Allowance(data["source"], resistances, capacitances)
    try:
        found.for_sizes({"cg": {"nf": 1}, "cascode": {"nf": 1}})
    except AllowanceError as error:
        raise AllowanceError(f"{path}: {error}") from None
    return found
