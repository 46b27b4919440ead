"""Sizes file: reading, checking and the Tcl view for layout scripts"""

from pathlib import Path

import jinja2
from jinja2 import meta, nodes

from . import MisgmError, kit

# Keys of each kind of device section; a capacitor is units of w x l in parallel
DEVICE_KEYS = {"mos": ("model", "w", "l", "nf"), "resistor": ("model", "l"), "capacitor": ("model", "w", "l", "units")}

# Keys that count
WHOLE_KEYS = ("nf", "units")

# Bounds of the bias figures at tt 27 C, with their sources: the bias block's currents, its supply and drop, and the
# gate voltages of the x = 3 study point
# The least current is five times the reference mirror's off current at ff 85 C and 1.32 V in the tables (19 nA), under
# which the mirror's leakage rather than its bias would set the current.
SUPPLY_RANGE = (1.08, 1.32)
SUPPLY_CURRENT = 800.0
LEAST_BIAS_UA = 0.1
CURRENT_SOURCE = (f"at least five times the reference mirror's off current, and within the specification's "
                  f"{SUPPLY_CURRENT:g} uA supply current, of which it is a part")
BIAS_BOUNDS = {
    "supply_v": (SUPPLY_RANGE, "the specification's supply range"),
    "reference_ua": ((LEAST_BIAS_UA, SUPPLY_CURRENT), CURRENT_SOURCE),
    "unit_ua": ((LEAST_BIAS_UA, SUPPLY_CURRENT), CURRENT_SOURCE),
    "cg_ua": ((LEAST_BIAS_UA, SUPPLY_CURRENT), CURRENT_SOURCE),
    "boost_ua": ((LEAST_BIAS_UA, SUPPLY_CURRENT), CURRENT_SOURCE),
    "cascode_ua": ((LEAST_BIAS_UA, SUPPLY_CURRENT), CURRENT_SOURCE),
    "cascode_drop_mv": ((0.0, SUPPLY_RANGE[0] * 1e3), "under the specification's lowest supply"),
    "cg": ((0.0, SUPPLY_RANGE[1]), "a gate voltage within the specification's highest supply"),
    "cascode": ((0.0, SUPPLY_RANGE[1]), "a gate voltage within the specification's highest supply"),
    "boost": ((0.0, SUPPLY_RANGE[1]), "a gate voltage within the specification's highest supply"),
}

# Functions and header lines that the netlist templates use, which are not sections
TEMPLATE_FUNCTIONS = {"fet", "res", "chain", "cap", "units", "generated", "digest"}


class SizesError(MisgmError):
    """A sizes file that is missing, garbled or names what the kit cannot build."""


def template_needs(templates):
    """{section: keys read one by one} of every section the templates use.

    A section that the templates only pass whole to fet, res or cap reads no keys one by one; it is a device.
    """
    environment = jinja2.Environment()
    needs = {}
    for template in templates:
        try:
            tree = environment.parse(Path(template).read_text())
        except (OSError, jinja2.TemplateSyntaxError) as error:
            raise SizesError(f"cannot read template {template}: {error}") from None
        names = meta.find_undeclared_variables(tree) - TEMPLATE_FUNCTIONS
        for name in names:
            needs.setdefault(name, set())
        for node in tree.find_all(nodes.Getattr):
            if isinstance(node.node, nodes.Name) and node.node.name in names:
                needs[node.node.name].add(node.attr)
    return needs


def read(path, templates):
    """The sizes file, checked against the kit and against the sections the templates use."""
    try:
        sizes = kit.read_toml(path, "sizes file")
    except kit.KitError as error:
        raise SizesError(str(error)) from None

    # Check the kit
    try:
        kit.kit_folder(sizes.get("kit", ""))
    except kit.KitError as error:
        raise SizesError(f"{path}: {error}") from None

    # Check the sections against what the templates use
    needs = template_needs(templates)
    loose = sorted(key for key, value in sizes.items() if key != "kit" and not isinstance(value, dict))
    if loose:
        raise SizesError(f"{path}: unknown key {', '.join(loose)} outside a section")
    unknown = sorted(name for name in sizes if name != "kit" and name not in needs)
    if unknown:
        raise SizesError(f"{path}: unknown section {', '.join(f'[{name}]' for name in unknown)}")
    missing = sorted(name for name in needs if name not in sizes)
    if missing:
        raise SizesError(f"{path}: no section {', '.join(f'[{name}]' for name in missing)}")

    for name, keys in sorted(needs.items()):
        if keys:
            check_keys(name, sizes[name], sorted(keys))
        else:
            check_device(name, sizes[name])

    # Bound the bias block's figures as the device sizes are bounded
    for key, (bounds, source) in BIAS_BOUNDS.items():
        if key in sizes.get("bias", {}):
            within("bias", key, sizes["bias"][key], bounds, source)
    unbounded = sorted(set(sizes.get("bias", {})) - set(BIAS_BOUNDS))
    if unbounded:
        raise SizesError(f"{path}: [bias] {', '.join(unbounded)} has no bound in misgm")
    return sizes


def check_keys(name, section, keys):
    """Exactly these keys, each a positive number but the model, and a whole number where it counts."""
    unknown = sorted(set(section) - set(keys))
    if unknown:
        raise SizesError(f"[{name}] has unknown key {', '.join(unknown)}")
    for key in keys:
        value = section.get(key)
        if key == "model":
            continue
        if key not in section:
            raise SizesError(f"[{name}] needs {key}")
        if isinstance(value, str):
            raise SizesError(f"[{name}] {key} must be a number, not the text {value!r}")
        if isinstance(value, bool):
            raise SizesError(f"[{name}] {key} must be a number, not the boolean {str(value).lower()}")
        if key in WHOLE_KEYS and not isinstance(value, int):
            raise SizesError(f"[{name}] {key} must be a whole number, not {value!r}")
        if not kit.is_number(value) or value <= 0:
            raise SizesError(f"[{name}] needs a positive {key}, not {value!r}")


def within(name, key, value, bounds, source):
    low, high = bounds
    if not low - 1e-9 <= value <= high + 1e-9:
        raise SizesError(f"[{name}] {key} = {value:g} is outside {low:g} to {high:g} ({source})")


def check_device(name, device):
    """A device section: exactly the keys of its kind with numbers of the right type, then the kit's ranges."""
    if not isinstance(device.get("model"), str):
        raise SizesError(f"[{name}] needs a model name")
    try:
        kind = kit.kind(device["model"])
        check_keys(name, device, DEVICE_KEYS[kind])
        kit.check_device(device["model"], device.get("l"))
    except kit.KitError as error:
        raise SizesError(f"[{name}]: {error}") from None
    if kind == "mos":
        within(name, "w", device["w"], kit.FINGER_WIDTHS, "the finger widths of the kit's model bins")
        within(name, "nf", device["nf"], (1, kit.MOST_FINGERS), "one row of fingers within the area row's side")
    if kind == "capacitor":
        for key in ("w", "l"):
            within(name, key, device[key], kit.MIM_SIDES, "a unit side of the kit's Magic generator")
        within(name, "units", device["units"], (1, kit.MOST_UNITS), "units that fit the area row")


def tcl_value(value):
    if isinstance(value, str):
        return "{" + value + "}"
    return repr(value)


def tcl_view(sizes, source):
    """The checked sizes as Tcl: one 'dict set sizes SECTION KEY VALUE' line a key."""
    lines = [f"# generated by misgm view from {source}; do not edit", "set sizes [dict create]",
             f"dict set sizes kit {tcl_value(sizes['kit'])}"]
    for name, section in sizes.items():
        if isinstance(section, dict):
            lines += [f"dict set sizes {name} {key} {tcl_value(value)}" for key, value in section.items()]
    return "\n".join(lines) + "\n"


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"cannot write {value!r} into a sizes file")
    return repr(value)


def write(path, sizes, title, generator="misgm"):
    """Write a sizes file of flat sections, marked as generated."""
    lines = [f"# {title}", f"# generated by {generator}; do not edit", ""]
    lines += [f"{key} = {toml_value(value)}" for key, value in sizes.items() if not isinstance(value, dict)]
    for name, section in sizes.items():
        if isinstance(section, dict):
            lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in section.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
