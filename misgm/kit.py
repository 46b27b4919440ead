"""Process kit: paths, devices and corners"""

import os
import re
import tomllib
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
        if not isinstance(corner.get("vdd"), (int, float)) or corner.get("process") not in ("tt", "ss", "ff", "sf", "fs"):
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
