"""Process kit: paths, devices and corners"""

import ast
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

# Longest piece, um, that the layout draws a resistor in; a longer one is an odd number of equal pieces in series
LONGEST_PIECE = 20.0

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


def read_design(path, what):
    """A TOML file that names its kit, which must be on this machine."""
    data = read_toml(path, what)
    kit_folder(data.get("kit", ""))
    return data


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


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"no {what} {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read the {what} {path}: {error}") from None


def library_section(process):
    """The kit's model library and the text of its section for a process."""
    library = model_library()
    match = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", read_text(library, "model library"),
                      re.S | re.M)
    if not match:
        raise KitError(f"{library} has no section {process}")
    return library, match[1]


def model_lines(process, passive_corner="typ"):
    """The kit's model cards for a corner, with the resistor and capacitor corner swapped in.

    The kit pairs each passive corner with typical transistors only, so the section's passive includes are replaced.
    """
    library, section = library_section(process)
    if passive_corner not in PASSIVE_CORNERS:
        raise KitError(f"passive corner {passive_corner!r} is not one of {', '.join(PASSIVE_CORNERS)}")
    lines = []
    for line in section.split("\n"):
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


# Parameter assignments of a SPICE statement, the value bare, in braces or in quotes
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(?:\{([^{}]*)\}|'([^']*)'|([^\s{}'=]+))")


@dataclass(frozen=True)
class Mismatch:
    """One-sigma mismatch of one device: vth0, nfactor and voff as absolute changes, toxe relative to its value."""

    model: str
    vth0: float
    toxe: float
    nfactor: float
    voff: float


def continuous_file(name):
    return model_library().parent / "continuous" / name


def spice_statements(text):
    """The statements of a SPICE file in lower case, continuation lines joined, comments dropped."""
    joined = []
    for line in text.lower().splitlines():
        stripped = line.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def assignments(statement):
    """{name: expression} of the assignments in one statement."""
    return {name: next(value for value in values if value) for name, *values in ASSIGNMENT.findall(statement)}


def parameters(statements, path):
    """{name: expression} of the .param statements; KitError when one holds anything else."""
    found = {}
    for statement in statements:
        if statement.split()[0] != ".param":
            continue
        rest = statement[len(".param"):]
        if ASSIGNMENT.sub("", rest).strip():
            raise KitError(f"{path}: cannot read {statement[:80]!r}")
        found.update(assignments(rest))
    return found


@functools.lru_cache(maxsize=None)
def global_parameters(path):
    return parameters(spice_statements(read_text(path, "model file")), path)


@functools.lru_cache(maxsize=None)
def subcircuits(path):
    """{name: statements} of the subcircuits of a kit model file."""
    found, current = {}, None
    for statement in spice_statements(read_text(path, "model file")):
        words = statement.split()
        if words[0] == ".subckt" and len(words) > 1:
            current = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        if current is not None:
            current.append(statement)
    if not found:
        raise KitError(f"{path} defines no subcircuit")
    return found


def linear(node, resolve, draws):
    """(value, draw) of an expression: its value at a zero Gaussian draw and its change for a draw of one.

    A value that rests on a parameter no file defines is the name of that parameter, which may not scale the draw.
    """
    if isinstance(node, ast.Constant) and is_number(node.value):
        return float(node.value), 0.0
    if isinstance(node, ast.Name):
        return resolve(node.id)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
        value, draw = linear(node.operand, resolve, draws)
        if isinstance(node.op, ast.UAdd):
            return value, draw
        return (value if isinstance(value, str) else -value), -draw

    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
        left, left_draw = linear(node.left, resolve, draws)
        right, right_draw = linear(node.right, resolve, draws)
        unknown = next((value for value in (left, right) if isinstance(value, str)), None)
        if isinstance(node.op, (ast.Add, ast.Sub)):
            sign = 1 if isinstance(node.op, ast.Add) else -1
            return unknown or left + sign * right, left_draw + sign * right_draw

        # Take a quotient as the product with the reciprocal of a fixed divisor
        if isinstance(node.op, ast.Div):
            if right_draw or isinstance(right, str) or right == 0:
                raise KitError(f"cannot divide by {ast.unparse(node.right)}")
            right = 1 / right
        if left_draw and right_draw:
            raise KitError(f"{ast.unparse(node)} is not linear in the draw")
        for factor, draw in ((left, right_draw), (right, left_draw)):
            if draw and isinstance(factor, str):
                raise KitError(f"the draw is scaled by {factor}, which the kit does not define")
        draw = (left_draw * right if left_draw else 0.0) + (right_draw * left if right_draw else 0.0)
        return unknown or left * right, draw

    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
        values = [linear(argument, resolve, draws) for argument in node.args]
        fixed = all(not draw for _, draw in values)
        if node.func.id == "sqrt" and len(values) == 1 and fixed:
            value = values[0][0]
            if isinstance(value, str) or value >= 0:
                return (value if isinstance(value, str) else math.sqrt(value)), 0.0

        # AGAUSS(mean, spread, sigmas) draws with a standard deviation of spread / sigmas
        if node.func.id == "agauss" and len(values) == 3 and fixed:
            mean, spread, sigmas = (value for value, _ in values)
            if not any(isinstance(value, str) for value in (mean, spread, sigmas)) and sigmas > 0:
                draws.append(ast.unparse(node))
                return mean, spread / sigmas
    raise KitError(f"cannot evaluate {ast.unparse(node)}")


def evaluate(expression, scope):
    """(value, draw, draws) of a kit expression, names looked up in scope, a dict of expressions."""
    draws, stack = [], []

    def resolve(name):
        if name not in scope:
            return name, 0.0
        if name in stack:
            raise KitError(f"{name} is defined through itself")
        stack.append(name)
        value, draw = linear(parse(scope[name]), resolve, draws)
        stack.pop()
        return value, draw

    value, draw = linear(parse(expression), resolve, draws)
    return value, draw, draws


def parse(expression):
    try:
        return ast.parse(expression.strip(), mode="eval").body
    except SyntaxError:
        raise KitError(f"cannot parse {expression!r}") from None


def mismatch(model, length, width, fingers=1, process="tt"):
    """One-sigma mismatch of one transistor of this length and total width in um, from the kit's continuous cards.

    The sigma is the Gaussian term of the instance's delvto with mc_mm_switch at 1, evaluated at the instance's l and
    w (the width of all fingers) and mult = 1. That is the VT slope of models_global.spice times the section's
    mismatch_factor over sqrt(L W), and for nfet_01v8 also the geometry factor that its card applies to the whole VT
    shift. The continuous cards vary VT alone, so toxe, nfactor and voff are 0. Every process section of the kit
    reads the same slopes and sets mismatch_factor to 1, so process only picks the section.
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

    # Find the subcircuit and its one transistor
    library, section = library_section(process)
    cards = continuous_file("models_fet.spice")
    name = PREFIX + model
    statements = subcircuits(cards).get(name)
    if not statements:
        raise KitError(f"{cards} has no subcircuit {name}")
    transistors = [statement for statement in statements if statement.startswith("m")]
    if len(transistors) != 1:
        raise KitError(f"{cards}: {name} holds {len(transistors)} transistors, not one")
    delvto = assignments(transistors[0]).get("delvto")
    if delvto is None:
        raise KitError(f"{cards}: {name} has no delvto, so no mismatch term")

    # Evaluate the draw of delvto in the scope of the instance
    scope = parameters(spice_statements(section), library)
    scope.update(global_parameters(continuous_file("models_global.spice")))
    scope.update(assignments(statements[0]))
    scope.update(parameters(statements, cards))
    scope.update(l=repr(float(length)), w=repr(float(width)), nf=str(fingers), mult="1", mc_mm_switch="1")
    try:
        _, draw, draws = evaluate(delvto, scope)
    except KitError as error:
        raise KitError(f"{cards}: cannot read the mismatch term of delvto in {name}: {error}") from None
    if len(draws) != 1 or draw == 0:
        raise KitError(f"{cards}: the delvto of {name} holds {len(draws)} Gaussian draws with a sigma of {draw:g} V, "
                       f"not one mismatch term")
    return Mismatch(model=model, vth0=abs(draw), toxe=0.0, nfactor=0.0, voff=0.0)


def resistor_mismatch(model, length):
    """One-sigma mismatch of a kit poly resistor's value over itself, from the sheet-resistance term of the cards.

    The continuous cards draw rsh with sw_mm_sky130_fd_pr__res_high_po over sqrt(w l) in um, with mult = 1 and
    mismatch_factor 1.
    """
    if check_device(model, length) != "resistor":
        raise KitError(f"{model} is not a resistor")
    match = re.fullmatch(r"res_high_po_(\d)p(\d\d)", model)
    if not match:
        raise KitError(f"{model} has no mismatch term that misgm reads")
    width = float(f"{match[1]}.{match[2]}")
    name = "sw_mm_sky130_fd_pr__res_high_po"
    scope = global_parameters(continuous_file("models_global.spice"))
    try:
        slope = float(scope[name])
    except (KeyError, ValueError):
        raise KitError(f"models_global.spice has no number {name}") from None
    return slope / math.sqrt(width * length)


def segments(length):
    """Pieces in series that the layout draws a resistor of this length in, um: an odd count of at most 20 um each."""
    count = max(1, math.ceil(length / LONGEST_PIECE - 1e-9))
    return count if count % 2 else count + 1
