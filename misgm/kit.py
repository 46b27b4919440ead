"""Process kit: paths, devices and corners"""

import functools
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import MisgmError

KITS = {"sky130": "sky130A"}
PREFIX = "sky130_fd_pr__"

# Devices a design may draw, with the lengths the kit models
TRANSISTORS = {
    "nfet_01v8_lvt": (0.15, 8.0),
    "nfet_01v8": (0.15, 100.0),
    "pfet_01v8": (0.15, 100.0),
    "pfet_01v8_lvt": (0.35, 8.0),
}
RESISTOR_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
CAPACITORS = ("cap_mim_m3_1",)
PASSIVE_CORNERS = ("typ", "low", "high")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Finger widths, um: the kit's model cards bin one finger from 0.42 to 100 um
FINGER_WIDTHS = (0.42, 100.0)

# Fingers of one transistor
# The drawing library lays every transistor out as one row of fingers, at 0.48 um a finger at L = 0.15 um in the
# kit's Magic generator, so 290 fingers make a 139 um row, the side of the 20,000 um2 that the specification's
# area row allows for the whole block.
MOST_FINGERS = 290

# Shortest resistor body, um, as the kit's Magic generator draws it
SHORTEST_RESISTOR = 0.5

# MIM unit sides, um, from the defaults of the kit's Magic generator, and units a capacitor
# Twenty-two units of 30 x 30 um fill the area row's 20,000 um2.
MIM_SIDES = (2.0, 30.0)
MOST_UNITS = 22


class KitError(MisgmError):
    """A kit, device, corner or size that the kit cannot build."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise KitError("PDK_ROOT is not set to a folder")
    return Path(root)


def kit_folder(name):
    if name not in KITS:
        raise KitError(f"kit {name!r} is not on this machine; misgm knows {', '.join(KITS)}")
    folder = pdk_root() / KITS[name]
    if not folder.is_dir():
        raise KitError(f"kit {name!r} has no folder {folder}")
    return folder


def model_library():
    return kit_folder("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"


def kind(model):
    """The kind of a device the kit can build: mos, resistor or capacitor."""
    if not isinstance(model, str):
        raise KitError(f"a model must be a name, not {model!r}")
    if model in TRANSISTORS:
        return "mos"
    match = re.fullmatch(r"res_high_po_(\dp\d+)", model)
    if match and match[1] in RESISTOR_WIDTHS:
        return "resistor"
    if model in CAPACITORS:
        return "capacitor"
    raise KitError(f"{model} is not a device misgm draws")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check_device(model, length=None):
    """The kind of a device; KitError unless the kit models it at this length."""
    found = kind(model)
    if found == "capacitor":
        return found
    if not is_number(length):
        raise KitError(f"{model} needs its length as a number of um, not {length!r}")
    if found == "mos":
        shortest, longest = TRANSISTORS[model]
        if not shortest - 1e-9 <= length <= longest + 1e-9:
            raise KitError(f"{model} has no model at L = {length} um (the kit models {shortest} to {longest} um)")
    elif length < SHORTEST_RESISTOR - 1e-9:
        raise KitError(f"{model} needs a length of at least {SHORTEST_RESISTOR} um, not {length}")
    return found


def read_toml(path, what):
    """A TOML file as a dict; KitError naming what it is when it is missing or cannot be read."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"no {what} {path}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read the {what} {path}: {error}") from None


def corners(path):
    """The [[corner]] tables of a specification and the temperatures its rows are judged at."""
    limits = read_toml(path, "specification")
    kit_folder(limits.get("kit", ""))
    temps = sorted({temp for row in limits.get("spec", []) for temp in row.get("at", {}).get("temp", [])})
    if not limits.get("corner") or not temps:
        raise KitError(f"{path} has no corners or no row temperatures")
    for corner in limits["corner"]:
        passives(corner)
        if not isinstance(corner.get("vdd"), (int, float)) or corner.get("process") not in PROCESSES:
            raise KitError(f"{path}: corner {corner.get('name')!r} needs a process and a supply")
    return limits["corner"], temps


def passives(corner):
    """The passive corner (typ, low or high) of a specification corner."""
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != cap or res not in PASSIVE_CORNERS:
        raise KitError(f"corner {corner.get('name')!r}: res and cap must both be low or both high, not {res} and {cap}")
    return res


def model_lines(process, passive_corner="typ"):
    """The kit's model cards for a corner, with the resistor and capacitor corner swapped in.

    The kit pairs each passive corner with typical transistors only, so the section's passive includes are replaced.
    """
    library = model_library()
    text = library.read_text()
    match = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise KitError(f"{library} has no section {process}")
    if passive_corner not in PASSIVE_CORNERS:
        raise KitError(f"passive corner {passive_corner!r} is not one of {', '.join(PASSIVE_CORNERS)}")
    lines = []
    for line in match[1].split("\n"):
        words = line.split()
        if not words or not line.startswith((".include", ".param")):
            continue
        if words[0] == ".include":
            path = words[1].strip("\"'")
            if passive_corner != "typ":
                path = path.replace("res_nom", f"res_{passive_corner}").replace("cap_nom", f"cap_{passive_corner}")
                path = path.replace("res_typical__cap_typical", f"res_{passive_corner}__cap_{passive_corner}")
            lines.append(f'.include "{library.parent / path}"')
        else:
            lines.append(line)
    return lines


# Model-card parameters that carry a mismatch term, and the numbers in their expressions
SLOPED = ("vth0", "toxe", "nfactor", "voff")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
SLOPED_EXPRESSION = re.compile(
    rf"\s*(?P<nominal>{NUMBER})\s*\+\s*mc_mm_switch\s*\*\s*agauss\(\s*(?P<mean>{NUMBER})\s*,"
    rf"\s*(?P<spread>{NUMBER})\s*,\s*(?P<sigmas>{NUMBER})\s*\)\s*\*\s*\("
    rf"(?:(?P<scale>{NUMBER}(?:\s*\*\s*{NUMBER})*)\s*\*\s*\()?"
    r"\s*(?P<slope>\w+)\s*/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)\s*\)(?(scale)\s*\))\s*",
    re.IGNORECASE)
SLOPE_LINE = re.compile(rf"\.param\s+(\w+)\s*=\s*({NUMBER})\s*", re.IGNORECASE)


@dataclass(frozen=True)
class Mismatch:
    """One-sigma mismatch of one device: vth0, nfactor and voff as absolute changes, toxe relative to its value."""

    model: str
    card: str
    vth0: float
    toxe: float
    nfactor: float
    voff: float
    slopes: dict


def card_folder():
    return kit_folder("sky130") / "libs.ref" / "sky130_fd_pr" / "spice"


def binned_library():
    """The kit's ngspice library of binned model cards, the cards that mismatch() reads."""
    return kit_folder("sky130") / "libs.tech" / "ngspice" / "sky130.lib.spice"


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"no {what} {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read the {what} {path}: {error}") from None


def spice_statements(text):
    """The statements of a SPICE file, continuation lines joined and comment lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


@functools.lru_cache(maxsize=None)
def slope_values(path):
    """{slope name: value} of a kit mismatch file, names in lower case."""
    values = {}
    for statement in spice_statements(read_text(path, "mismatch file")):
        match = SLOPE_LINE.fullmatch(statement)
        if not match:
            raise KitError(f"{path}: cannot read {statement!r}")
        values[match[1].lower()] = float(match[2])
    if not values:
        raise KitError(f"{path} defines no slope")
    return values


def sloped_term(path, card, parameter, expression):
    """(slope name, factor) of one parameter's mismatch term: its one-sigma change is factor * slope / sqrt(L W).

    The factor of toxe is divided by its nominal value, so toxe comes out relative.
    """
    match = SLOPED_EXPRESSION.fullmatch(expression)
    if not match or float(match["mean"]) != 0 or float(match["sigmas"]) <= 0:
        raise KitError(f"{path}: cannot read the mismatch term of {parameter} in {card}: {{{expression}}}")
    factor = float(match["spread"]) / float(match["sigmas"])
    for number in (match["scale"] or "1").split("*"):
        factor *= float(number)
    if parameter == "toxe":
        nominal = float(match["nominal"])
        if nominal <= 0:
            raise KitError(f"{path}: {card} has a toxe of {nominal:g}")
        factor /= nominal
    return match["slope"].lower(), factor


@functools.lru_cache(maxsize=None)
def model_cards(path):
    """The binned cards of a kit model file in file order: (name, L range, W range in um, {parameter: term})."""
    cards = []
    for statement in spice_statements(read_text(path, "model file")):
        words = statement.split()
        if words[0].lower() != ".model":
            continue
        if len(words) < 3:
            raise KitError(f"{path}: cannot read {statement[:60]!r}")
        name = words[1]

        # Read the bin limits in um
        limits = dict(re.findall(rf"\b(lmin|lmax|wmin|wmax)\s*=\s*({NUMBER})(?![\w.])", statement, re.IGNORECASE))
        limits = {key.lower(): float(value) * 1e6 for key, value in limits.items()}
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise KitError(f"{path}: {name} has no lmin, lmax, wmin and wmax")

        # Read every mismatch term, each a parameter in braces with one AGAUSS
        terms = {}
        for parameter, expression in re.findall(r"\b(\w+)\s*=\s*\{([^{}]*)\}", statement):
            if "agauss" not in expression.lower():
                continue
            if parameter.lower() not in SLOPED:
                raise KitError(f"{path}: {name} varies {parameter}, which misgm does not estimate")
            terms[parameter.lower()] = sloped_term(path, name, parameter.lower(), expression)
        if len(terms) != statement.lower().count("agauss"):
            raise KitError(f"{path}: {name} has a mismatch term outside braces or two on one parameter")
        if "vth0" not in terms:
            raise KitError(f"{path}: {name} has no mismatch term on vth0")
        cards.append((name, (limits["lmin"], limits["lmax"]), (limits["wmin"], limits["wmax"]), terms))
    if not cards:
        raise KitError(f"{path} holds no .model card")
    return cards


def in_bin(value, low, high):
    """Whether a length or width falls in a bin, low <= value < high as ngspice 45 selects it.

    Both edges are matched to one part in 1e9, so a size written in um meets the edge written in metres.
    """
    at_low = math.isclose(value, low, rel_tol=1e-9)
    return (at_low or value > low) and value < high and not math.isclose(value, high, rel_tol=1e-9)


def mismatch(model, length, width, fingers=1, process="tt"):
    """One-sigma mismatch of one transistor of this length and total width in um, from the kit's binned cards.

    The bin is chosen on the width of one finger and the slopes are divided by sqrt(L W) of the whole device,
    with mult = 1.
    """
    # Check the device
    if check_device(model, length) != "mos":
        raise KitError(f"{model} is not a transistor")
    if not is_number(width) or width <= 0:
        raise KitError(f"{model} needs a positive width in um, not {width!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise KitError(f"{model} needs a whole number of fingers, not {fingers!r}")
    if process not in PROCESSES:
        raise KitError(f"process {process!r} is not one of {', '.join(PROCESSES)}")

    # Find the card that ngspice would bind
    folder = card_folder()
    cards_path = folder / f"{PREFIX}{model}__{process}.pm3.spice"
    finger = width / fingers
    found = [card for card in model_cards(cards_path) if in_bin(length, *card[1]) and in_bin(finger, *card[2])]
    if not found:
        raise KitError(f"{cards_path.name} has no bin for L = {length:g} um and a finger of {finger:g} um")
    name, _, _, terms = found[0]

    # Divide each slope by the root of the gate area
    values = slope_values(folder / f"{PREFIX}{model}__mismatch.corner.spice")
    area = math.sqrt(length * width)
    sigmas, slopes = dict.fromkeys(SLOPED, 0.0), {}
    for parameter, (slope, factor) in terms.items():
        if slope not in values:
            raise KitError(f"{name} uses {slope}, which {PREFIX}{model}__mismatch.corner.spice does not define")
        sigmas[parameter] = factor * values[slope] / area
        slopes[parameter] = slope
    return Mismatch(model=model, card=name, slopes=slopes, **sigmas)
