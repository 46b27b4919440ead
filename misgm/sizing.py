"""Sizing of the pair and the x = 3 study point from the tables"""

import itertools
import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import MisgmError, allowance, batch, bias, equations, kit, lut, pair, reference
from .pair import width
from .sizes import SizesError, check_device


class SizingError(MisgmError):
    """A sizing the tables or the equations cannot meet or answer."""


def half_from_op(sizes, library, corner, temp, op, layout=0.0):
    """The equation model of a half from a sizes file and the node voltages of an operating point.

    op holds the voltages of half P: vdd, rfin, gcg, x, gcas, out and the boost gate ibbst. rfin, gcg and gcas are
    taken at the CG source and the gates themselves. layout is the wiring as pair.assemble takes it.
    """
    missing = [name for name in ("vdd", "rfin", "gcg", "x", "gcas", "out", "ibbst") if name not in op]
    if missing:
        raise SizingError(f"the operating point has no {', '.join(missing)}")

    def device(role, vgs, vds, vsb):
        section = sizes[role]
        table = library.table(section["model"], corner, temp)
        return equations.Mos.from_table(table, section["l"], section["w"], section["nf"], vgs, vds, vsb)

    cg = device("cg", op["gcg"] - op["rfin"], op["x"] - op["rfin"], op["rfin"])
    cascode = device("cascode", op["gcas"] - op["x"], op["out"] - op["x"], op["x"])
    boost = device("boost", op["vdd"] - op["ibbst"], op["vdd"] - op["x"], 0.0)
    return pair.assemble(sizes, library, corner, temp, {"cg": cg, "cascode": cascode, "boost": boost}, layout)


@dataclass
class X3Plan:
    """Choices of the x = 3 study point; the sizing finds the widths, currents, gate voltages and the L network."""

    x: float = 3.0
    source_ohm: float = 50.0
    frequency: float = 0.9e9
    q_inductor: float = 10.0
    vdd: float = 1.2
    cg: tuple = ("nfet_01v8_lvt", 0.15, 3.0, 18.0)          # model, L, finger width, gm/ID
    cascode: tuple = ("nfet_01v8_lvt", 0.15, 2.0, 15.0)
    boost: tuple = ("pfet_01v8", 0.15, 2.0, 8.0)
    boost_share: float = 0.5
    cg_vds: float = 0.25
    input: tuple = ("res_high_po_5p73", 150.0)               # model, ohms
    load: tuple = ("res_high_po_1p41", 400.0)
    gate_bias: tuple = ("res_high_po_0p35", 20e3)
    ccc: float = 60.0                                        # side of a square MIM of the same capacitance, um
    cc: float = 40.0


def resistor_length(library, model, ohms, corner, temp):
    """Length in um, to 0.01 um, of a kit resistor of about this value."""
    try:
        return bias.resistor_length(library, model, ohms, corner, temp)
    except bias.BiasError as error:
        raise SizingError(str(error)) from None


def pieces_length(library, model, ohms, corner, temp):
    """Length in um, to 0.01 um, of a resistor of about this value drawn as the layout's pieces in series."""
    values = library.coefficients(model, corner, temp)
    pieces = 1
    for _ in range(kit.MOST_FINGERS):
        length = round(round((ohms - pieces * values["end"]) / values["per_um"] / pieces, 2) * pieces, 2)
        if length < 0.5:
            raise SizingError(f"{model} cannot make {ohms:g} ohm: it needs L = {length:g} um, under its 0.5 um least")
        if kit.segments(length) == pieces:
            return length
        pieces = kit.segments(length)
    raise SizingError(f"{model}: no length of whole pieces makes {ohms:g} ohm")


def capacitor_units(library, model, farads, corner, temp):
    """The fewest equal MIM units of the largest side that make this capacitance, as a capacitor section."""
    low, high = kit.MIM_SIDES
    largest = library.capacitance(model, high, high, corner, temp)
    units = math.ceil(farads / largest - 1e-9)
    if units > kit.MOST_UNITS:
        raise SizingError(f"{farads * 1e12:.2f} pF needs {units} MIM units, over the {kit.MOST_UNITS} that fit")
    values = library.coefficients(model, corner, temp)
    length = round(farads / units / values["per_um2"] / (high + values["bias"]) - values["bias"], 2)
    if length < low:
        raise SizingError(f"{farads * 1e15:.1f} fF needs a unit of {high:g} x {length:g} um, under the {low:g} um side")
    return {"model": model, "w": high, "l": length, "units": units}


def fingers(current, density, finger):
    """Whole fingers of this width that carry the current at this density per um."""
    return max(1, round(current / (density * finger)))


def size_x3(library, corner, temp, plan=X3Plan()):
    """Size the x = 3 study point: the widths and bias for gm1,2 = x/R_match and the L network for Re(Zin) = R_s.

    R_match is the source in parallel with minus the input resistor, so the CG branch alone carries the match.
    """
    omega = 2 * math.pi * plan.frequency
    tables = {role: library.table(getattr(plan, role)[0], corner, temp) for role in ("cg", "cascode", "boost")}
    lengths = {role: resistor_length(library, getattr(plan, role)[0], getattr(plan, role)[1], corner, temp)
               for role in ("input", "load", "gate_bias")}
    ohms = {role: library.resistance(getattr(plan, role)[0], lengths[role], corner, temp) for role in lengths}
    r_match = 1 / (1 / plan.source_ohm - 1 / ohms["input"])
    drive = plan.x / r_match
    capacitors = {role: capacitor_units(library, "cap_mim_m3_1",
                                        library.capacitance("cap_mim_m3_1", side, side, corner, temp), corner, temp)
                  for role, side in (("ccc", plan.ccc), ("cc", plan.cc))}
    c_ccc = capacitors["ccc"]["units"] * library.capacitance("cap_mim_m3_1", capacitors["ccc"]["w"],
                                                             capacitors["ccc"]["l"], corner, temp)

    # CG: gm1 (1 + alpha) + gmb1 + gds1 = x/R_match at its gm/ID, iterating on its source voltage and Cgs
    model, l1, finger1, gm_id1 = plan.cg
    source, width1 = 0.0, 100.0
    for _ in equations.settle("the CG width and source voltage"):
        before = (source, width1)
        vgs1 = tables["cg"].vgs_for("gm_id", gm_id1, l1, plan.cg_vds, source)
        point = (l1, vgs1, plan.cg_vds, source)
        cgs = tables["cg"].at("cgs", *point) * width1
        alpha = ((c_ccc - cgs) / (c_ccc + tables["cg"].at("cgg", *point) * width1)).real
        per_amp = gm_id1 * (1 + alpha) + (tables["cg"].at("gmb", *point) + tables["cg"].at("gds", *point)) / tables["cg"].at("id", *point)
        current1 = drive / per_amp
        width1 = current1 / tables["cg"].at("id", *point)
        source = current1 * ohms["input"]
        if equations.settled(before, (source, width1)):
            break
    nf1 = fingers(current1, tables["cg"].at("id", *point), finger1)
    x_node = source + plan.cg_vds

    # Boost: its share of the CG current at its gm/ID, from VDD into X
    model5, l5, finger5, gm_id5 = plan.boost
    current5 = plan.boost_share * current1
    vsd5 = plan.vdd - x_node
    vsg5 = tables["boost"].vgs_for("gm_id", gm_id5, l5, vsd5, 0.0)
    nf5 = fingers(current5, tables["boost"].at("id", l5, vsg5, vsd5, 0.0), finger5)

    # Cascode: the rest of the current, through the load
    model3, l3, finger3, gm_id3 = plan.cascode
    current3 = current1 - current5
    out = plan.vdd - current3 * ohms["load"]
    if out - x_node < 0.15:
        raise SizingError(f"the cascode has {out - x_node:.2f} V across it; lower the load or the current")

    def cascode_op(resistance):
        y_node = x_node + current3 * resistance
        vgs3 = tables["cascode"].vgs_for("gm_id", gm_id3, l3, out - y_node, y_node)
        return y_node, vgs3

    # The inductor's series resistance drops a little DC, so the cascode and L settle together
    y_node, vgs3 = cascode_op(0.0)
    nf3 = fingers(current3, tables["cascode"].at("id", l3, vgs3, out - y_node, y_node), finger3)
    if y_node + vgs3 > plan.vdd:
        raise SizingError(f"the cascode gate needs {y_node + vgs3:.2f} V, above the {plan.vdd:g} V supply")

    sizes = {"cg": {"model": model, "w": finger1, "l": l1, "nf": nf1},
             "cascode": {"model": model3, "w": finger3, "l": l3, "nf": nf3},
             "boost": {"model": model5, "w": finger5, "l": l5, "nf": nf5},
             "input": {"model": plan.input[0], "l": lengths["input"]},
             "load": {"model": plan.load[0], "l": lengths["load"]},
             "gate_bias": {"model": plan.gate_bias[0], "l": lengths["gate_bias"]},
             **capacitors}

    def half_at(inductance, c_x):
        resistance = equations.inductor_resistance(omega, inductance, plan.q_inductor)
        y_node, vgs3 = cascode_op(resistance)
        op = {"vdd": plan.vdd, "rfin": source, "gcg": source + vgs1, "x": x_node, "y": y_node,
              "gcas": y_node + vgs3, "out": out, "ibbst": plan.vdd - vsg5}
        half = half_from_op(sizes, library, corner, temp, op)
        # The cascode sits at its own source voltage y, above X by the inductor's drop
        half.cascode = equations.Mos.from_table(tables["cascode"], l3, finger3, nf3, vgs3, out - y_node, y_node)
        half.l_int, half.r_int, half.c_x = inductance, resistance, c_x
        return half, op

    # Choose L for Re(Zin) = R_s: the first crossing on a log scan, then refined
    def real_part(inductance):
        trial, _ = half_at(inductance, 0.0)
        return equations.Pair(trial, plan.source_ohm).zin(plan.frequency).real - plan.source_ohm

    scan = np.geomspace(1e-9, 1e-6, 61)
    values = [real_part(value) for value in scan]
    crossings = [index for index in range(len(scan) - 1) if values[index] < 0 <= values[index + 1]]
    if not crossings:
        low, high = min(values) + plan.source_ohm, max(values) + plan.source_ohm
        raise SizingError(f"no inductor from 1 nH to 1 uH brings Re(Zin) to {plan.source_ohm:g} ohm "
                          f"(it spans {low:.1f} to {high:.1f} ohm)")
    index = crossings[0]
    inductance = brentq(real_part, scan[index], scan[index + 1], xtol=1e-13)
    half, op = half_at(inductance, 0.0)
    currents = {"cg": current1, "cascode": current3, "boost": current5}
    return sizes, op, half, currents


# The pair, sized from the tables at every corner

ROWS = ("s11", "gain", "flatness", "nf", "current", "current_mismatch")
SEARCHED = {"cg_fingers": ("cg", "nf"), "cascode_fingers": ("cascode", "nf"), "load_lengths": ("load", "l")}
BUDGET_KEYS = ("wiring_ohm", "sigmas", "headroom_v", "headroom_temp", "headroom_vdd", "s11_db", "gain_db",
               "flatness_db", "current_guard", "sigma_guard")
FIXED = ("boost", "cg_replica", "cascode_replica", "boost_replica", "input", "gate_bias", "ccc", "cc",
         "startup_pullup", "startup_injector")
PARTIAL = {"cg": ("model", "w", "l"), "cascode": ("model", "w", "l"), "load": ("model",),
           "cg_degeneration": ("model", "ratio")}
BLOCK_KEYS = ("cascode_copies", "cascode_drop_v", "cascode_resistor", "detector_margin", "highest_supply")

# Replica current at tt 27 C that the search starts from, A, and the step it is set to, uA
START_CURRENT = 8e-6
CURRENT_STEP = 0.01

# Volts within which the feeds' drain voltages count as settled
FEED_TOLERANCE = 1e-6

# Steps up from the budget's current while the signed-off rows miss
RAISE = 1.04
RAISES = 15


def specification_rows(path):
    """{row: {limit, temps, corners}} of the binding rows of a specification."""
    limits = kit.read_toml(path, "specification")
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise SizingError(f"{path} has no row {', '.join(missing)}")
    found = {}
    for name in ROWS:
        row = rows[name]
        limit = row.get("max", row.get("min"))
        temps = row.get("at", {}).get("temp")
        if not kit.is_number(limit) or not temps:
            raise SizingError(f"{path}: row {name} needs a limit and its temperatures")
        found[name] = {"limit": float(limit), "sense": "max" if "max" in row else "min", "temps": temps,
                       "corners": row.get("corners")}
    return found


def read_plan(path):
    """The sizing plan, checked: its search lists, budget and the sections it holds whole or in part."""
    try:
        plan = kit.read_design(path, "sizing plan")
    except kit.KitError as error:
        raise SizingError(f"{path}: {error}") from None
    return check_plan(plan, path)


def check_plan(plan, path):
    """A sizing plan already read, checked as read_plan checks it; path names it in the errors."""
    known = {"kit", "title", "search", "budget", "crossings", "bias", "reference", "block", *FIXED, *PARTIAL}
    unknown = sorted(set(plan) - known)
    missing = sorted(known - set(plan))
    if unknown or missing:
        raise SizingError(f"{path}: " + "; ".join(part for part in (
            unknown and f"unknown section {', '.join(unknown)}", missing and f"no {', '.join(missing)}") if part))
    if not isinstance(plan["title"], str):
        raise SizingError(f"{path}: the title must be text")

    # Check the search lists
    search = plan["search"]
    if set(search) != set(SEARCHED):
        raise SizingError(f"{path}: [search] must hold exactly {', '.join(SEARCHED)}")
    for key, values in search.items():
        whole = key.endswith("fingers")
        if (not isinstance(values, list) or not values
                or not all(kit.is_number(value) and value > 0 and (isinstance(value, int) or not whole)
                           for value in values)):
            raise SizingError(f"{path}: [search] {key} must be a list of positive {'whole ' if whole else ''}numbers")

    # Check the budget and the bias
    budget = plan["budget"]
    if set(budget) != set(BUDGET_KEYS):
        raise SizingError(f"{path}: [budget] must hold exactly {', '.join(BUDGET_KEYS)}")
    for key, value in budget.items():
        if not kit.is_number(value) or (value < 0 and key != "headroom_temp"):
            raise SizingError(f"{path}: [budget] {key} must be a number of at least 0, not {value!r}")

    # Check the supply crossings
    crossings = plan["crossings"]
    if not isinstance(crossings, list) or not all(
            isinstance(entry, list) and len(entry) == 3 and isinstance(entry[0], str) and kit.is_number(entry[1])
            and kit.is_number(entry[2]) and entry[2] > 0 for entry in crossings):
        raise SizingError(f"{path}: crossings must be a list of [corner, temperature in C, supply in V]")
    if set(plan["bias"]) != {"boost_share"} or not all(
            kit.is_number(value) and value > 0 for value in plan["bias"].values()):
        raise SizingError(f"{path}: [bias] must hold a positive boost_share")

    # Check the bias block
    block = plan["block"]
    if set(block) != set(BLOCK_KEYS):
        raise SizingError(f"{path}: [block] must hold exactly {', '.join(BLOCK_KEYS)}")
    if not isinstance(block["cascode_copies"], int) or isinstance(block["cascode_copies"], bool) or \
            block["cascode_copies"] < 1:
        raise SizingError(f"{path}: [block] cascode_copies must be a whole number of at least 1")
    for key in ("cascode_drop_v", "detector_margin", "highest_supply"):
        if not kit.is_number(block[key]) or block[key] <= 0:
            raise SizingError(f"{path}: [block] {key} must be a positive number, not {block[key]!r}")
    try:
        if kit.kind(block["cascode_resistor"]) != "resistor":
            raise SizingError(f"{path}: [block] cascode_resistor must be a resistor")
    except (kit.KitError, TypeError) as error:
        raise SizingError(f"{path}: [block] cascode_resistor: {error}") from None
    try:
        reference.check(reference.Reference(**plan["reference"]))
    except (TypeError, reference.ReferenceModelError) as error:
        raise SizingError(f"{path}: [reference]: {error}") from None

    # Check the devices taken whole as a sizes file would, and the partial sections' keys
    for name in FIXED:
        try:
            check_device(name, plan[name])
        except SizesError as error:
            raise SizingError(f"{path}: {error}") from None
    for name, keys in PARTIAL.items():
        if set(plan[name]) != set(keys):
            raise SizingError(f"{path}: [{name}] must hold exactly {', '.join(keys)}")

    # Check every searched value as a sizes file would, once, and refuse a value listed twice
    for key, values in search.items():
        twice = sorted({value for value in values if values.count(value) > 1})
        if twice:
            raise SizingError(f"{path}: [search] {key} lists {', '.join(f'{value:g}' for value in twice)} more than "
                              f"once")
        section, field = SEARCHED[key]
        for value in values:
            try:
                check_device(section, dict(plan[section], **{field: value}))
            except SizesError as error:
                raise SizingError(f"{path}: [search] {key}: {error}") from None

    # Refuse a headroom that the pair's stack cannot keep: the CG and the cascode (or the boost) share the supply
    if budget["headroom_v"] * 2 >= budget["headroom_vdd"]:
        raise SizingError(f"{path}: [budget] headroom_v = {budget['headroom_v']:g} V cannot be kept: the CG and the "
                          f"cascode stack across the {budget['headroom_vdd']:g} V supply, so each can keep at most half "
                          f"of it")
    ratio = plan["cg_degeneration"]["ratio"]
    if not kit.is_number(ratio) or ratio <= 0:
        raise SizingError(f"{path}: [cg_degeneration] ratio must be a positive number, not {ratio!r}")
    return plan


def candidate_sizes(plan, library, choice, cg_ua):
    """A sizes dict for one choice of the searched values and the CG replica current in uA at tt 27 C."""
    sizes = {"kit": plan["kit"]}
    for name in ("cg", "cascode", "load", *FIXED):
        sizes[name] = dict(plan.get(name, {}))
    for key, (section, field) in SEARCHED.items():
        sizes[section][field] = choice[key]

    # Drop as much across the CG replica's source resistor as across the input resistor
    r_input = library.resistance(plan["input"]["model"], plan["input"]["l"], "tt", 27)
    model = plan["cg_degeneration"]["model"]
    sizes["cg_degeneration"] = {"model": model, "l": pieces_length(library, model,
                                                                   plan["cg_degeneration"]["ratio"] * r_input,
                                                                   "tt", 27)}

    # Size the bias block for the replica currents
    ratio = plan["cg_degeneration"]["ratio"]
    boost = plan["bias"]["boost_share"] * cg_ua * ratio * plan["boost_replica"]["nf"] / plan["boost"]["nf"]
    try:
        block = bias.size_block(plan, library, cg_ua, boost)
    except bias.BiasError as error:
        raise SizingError(str(error)) from None
    target = plan["reference"]["target"]
    sizes.update(block)

    # Hold the targets until the prediction states the model's figures
    sizes["bias"] = {"reference_ua": round(target * 1e6, 3), "cg_ua": round(cg_ua, 2), "boost_ua": round(boost, 2),
                     "cascode_ua": round(plan["block"]["cascode_copies"] * target * 1e6, 3)}
    sizes["bias"] |= {"unit_ua": sizes["bias"]["reference_ua"], "supply_v": library.corners["tt"]["vdd"],
                      "cascode_drop_mv": plan["block"]["cascode_drop_v"] * 1e3}
    order = ("cg", "cg_replica", "cascode", "cascode_replica", "boost", "boost_replica", "load", "input",
             "cg_degeneration", "gate_bias", "ccc", "cc", *bias.SECTIONS, "bias")
    return {"kit": sizes["kit"], **{name: sizes[name] for name in order}}


class Context:
    """The tables, the layout's wiring and the reference's solved points, shared by every sizes dict of a search.

    wiring is an Allowance fitted from a sign-off, or a number of ohms from the pin to the CG sources alone.
    """

    def __init__(self, library, wiring=0.0, flat=False):
        self.library = library
        self.allowance = wiring
        self.flat = flat
        self.points = {}
        self.bases = {}
        self.judged = 0
        self.figured = 0
        self.spreads = {}

    def wiring(self, sizes):
        """The Layout of a half with these sizes."""
        if isinstance(self.allowance, allowance.Allowance):
            return self.allowance.for_sizes(sizes)
        return allowance.budget(self.allowance)

    def sigma_reference(self, block, corner):
        """One sigma of the reference current over itself; an ideal flat reference has none."""
        if self.flat:
            return 0.0
        key = ("reference", block.reference, block.sizes["reference_resistor"]["l"], corner.name, corner.temp)
        if key not in self.spreads:
            self.spreads[key] = block.sigma_reference(corner.name, corner.temp)
        return self.spreads[key]

    def sigma_copy(self, block, role, corner):
        """One sigma of a feed over itself, kept for every sizes dict of the same copies."""
        sections = ("reference_resistor", "reference_mirror", "reference_unit", {"cg": "cg_feed", "boost": "boost_sink",
                                                           "cascode": "cascode_sink"}[role])
        key = (role, block.reference, *(tuple(sorted(block.sizes[name].items())) for name in sections), corner)
        if key not in self.spreads:
            self.spreads[key] = block.sigma_copy(role, corner.name, corner.temp, corner.vdd)
        return self.spreads[key]

    def mismatch(self, model, length, total, fingers, process):
        """The kit's mismatch of a device, kept for the search."""
        key = ("device", model, length, total, fingers, process)
        if key not in self.spreads:
            self.spreads[key] = kit.mismatch(model, length, total, fingers, process)
        return self.spreads[key]

    def block(self, sizes):
        found = bias.Block(sizes, self.library, self.flat)
        key = (found.reference, sizes["reference_resistor"]["l"])
        found.points = self.points.setdefault(key, {})
        sections = tuple(tuple(sorted(sizes[name].items())) for name in bias.BASE_SECTIONS)
        found.bases = self.bases.setdefault(sections, {})
        return found


@dataclass(frozen=True)
class Corner:
    """One corner of the prediction: a specification corner at a temperature and supply."""

    name: str
    temp: float
    vdd: float


def operating_point(sizes, library, context, corner, offsets=None, factors=None):
    """The pair's operating point at a corner, fed by its bias block, with the block's own current in the supply."""
    block = context.block(sizes)
    solver = pair.Solver(sizes, library, corner.name, corner.temp, offsets, context.wiring(sizes))
    nodes = None
    for _ in equations.settle("the pair and its bias block"):
        feeds = block.feeds(corner.name, corner.temp, corner.vdd, nodes, factors)
        op = solver.solve({"cg": feeds.cg, "boost": feeds.boost, "gcas": feeds.gcas}, corner.vdd)
        found = {"ibcg": op.nodes["ibcg"], "ibbst": op.nodes["ibbst"]}
        if nodes and all(abs(found[name] - nodes[name]) < FEED_TOLERANCE for name in found):
            break
        nodes = found
    op.supply += feeds.overhead
    op.feeds = feeds
    return op


def supply_sigma(sizes, library, context, corner):
    """One sigma of the supply current in A at a corner, from the threshold spread of every device on its path.

    The kit's continuous cards, which every bench simulates, spread the threshold alone. Devices of each half spread
    apart, so their part counts once a half; the replicas, the reference and each feed move both halves together.
    """
    base = operating_point(sizes, library, context, corner)
    parts = {}

    # Shift each device's threshold by one sigma
    for role in ("cg", "boost", "cg_replica", "cascode_replica", "boost_replica"):
        device = sizes[role]
        spread = kit.mismatch(device["model"], device["l"], width(device), device["nf"],
                              library.corners[corner.name]["process"])
        moved = operating_point(sizes, library, context, corner, {role: (spread.vth0, 0.0)})
        change = moved.supply - base.supply
        parts[f"{role} threshold"] = abs(change) / math.sqrt(2) if role in ("cg", "boost") else abs(change)

    # Move the input resistors, which spread apart, and the CG replica's source resistor by their value's spread
    for role in ("input", "cg_degeneration"):
        section = sizes[role]
        try:
            spread = kit.resistor_mismatch(section["model"], section["l"])
        except kit.KitError as error:
            raise SizingError(str(error)) from None
        moved = operating_point(sizes, library, context, corner, {role: (0.0, spread)})
        change = moved.supply - base.supply
        parts[f"{role} resistor"] = abs(change) / math.sqrt(2) if role == "input" else abs(change)

    # Move each feed by its mirror's spread, then the reference
    block = context.block(sizes)
    try:
        for role in ("cg", "boost", "cascode"):
            sigma = block.sigma_copy(role, corner.name, corner.temp, corner.vdd)
            moved = operating_point(sizes, library, context, corner, factors={role: sigma})
            parts[f"{role} feed"] = abs(moved.supply - base.supply)
        sigma = block.sigma_reference(corner.name, corner.temp)
    except (bias.BiasError, reference.ReferenceModelError) as error:
        raise SizingError(str(error)) from None
    moved = operating_point(sizes, library, context, corner, factors={"reference": sigma})
    parts["reference"] = abs(moved.supply - base.supply)
    return math.sqrt(sum(part ** 2 for part in parts.values())), parts


@dataclass
class Prediction:
    """The predicted figures of a sized pair at every corner, with the rows it misses.

    misses holds the misses of S11, gain, flatness with their guards and of the headroom, and budget those of the
    current row, its mismatch spread among them.
    """

    sizes: dict
    corners: list
    figures: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    crossings: list = field(default_factory=list)
    headroom: list = field(default_factory=list)
    block_headroom: list = field(default_factory=list)
    sigmas: dict = field(default_factory=dict)
    sigma: float = 0.0
    sigma_parts: dict = field(default_factory=dict)
    current_margin: float = 0.0
    sigma_corner: object = None
    wiring: object = None
    replica_ua: float = 0.0
    misses: list = field(default_factory=list)
    budget: list = field(default_factory=list)

    @property
    def worst_nf(self):
        """The greatest NF over the corners, and its corner."""
        found = [(values["nf"], corner) for corner, values in self.figures.items()]
        return max(found, key=lambda item: item[0])


def judge(figures, rows, guards):
    """Every row a corner's figures miss, with the layout's guard taken off each limit."""
    checks = (("s11", figures["s11"], rows["s11"]["limit"] - guards["s11_db"], "max"),
              ("gain", figures["gain"], rows["gain"]["limit"] + guards["gain_db"], "min"),
              ("flatness", figures["flatness"], rows["flatness"]["limit"] - guards["flatness_db"], "max"))
    return [f"{name} {value:.2f} against {limit:.2f}" for name, value, limit, sense in checks
            if ((value > limit) if sense == "max" else (value < limit))]


def prediction_corners(library, rows):
    """Every corner at every row temperature of the signed-off rows, at its own supply."""
    temps = sorted({temp for name in ("s11", "gain", "flatness", "nf") for temp in rows[name]["temps"]})
    return [Corner(name, temp, corner["vdd"]) for name, corner in library.corners.items() for temp in temps]


def crossing_corners(library, plan):
    """The plan's supply crossings, each a corner at a temperature and supply."""
    corners = []
    for name, temp, vdd in plan["crossings"]:
        if name not in library.corners:
            raise SizingError(f"the crossing's corner {name!r} is not a corner of the specification")
        corners.append(Corner(name, temp, vdd))
    return corners


def headroom_corners(library, plan):
    """Every corner at the headroom's temperature and supply."""
    budget = plan["budget"]
    return [Corner(name, budget["headroom_temp"], budget["headroom_vdd"]) for name in library.corners]


def block_headroom(sizes, context, op):
    """[(device, role, VDS, VDSAT)] of the bias block at an operating point, its test copies at their diode's VDS."""
    nodes = {"ibcg": op.nodes["ibcg"], "ibbst": op.nodes["ibbst"], "itest": op.feeds.voltages["gd"],
             "iref": op.feeds.voltages["gn"]}
    try:
        return context.block(sizes).headroom(op.corner, op.temp, op.vdd, nodes)
    except bias.BiasError as error:
        raise SizingError(str(error)) from None


def headroom_miss(ops, plan):
    """The least VDS - VDSAT of the pair over the operating points, when under the budget's; '' when none."""
    tightest, op = min(((device, op) for op in ops for device in op.devices.values()),
                       key=lambda item: item[0].margin)
    if tightest.margin < plan["budget"]["headroom_v"]:
        return f"headroom {tightest.margin:.3f} V in {tightest.name} at {op.corner} {op.temp:g} C"
    return ""


def signed_misses(sizes, library, block, rows, plan):
    """The first miss of S11, gain and flatness with their guards, at the corners and crossings, and of the headroom
    at every corner; '' when none."""
    for corner in prediction_corners(library, rows) + crossing_corners(library, plan):
        op = operating_point(sizes, library, block, corner)
        missed = judge(pair.figures(pair.half(sizes, library, op, block.wiring(sizes))), rows, plan["budget"])
        if missed:
            return f"{missed[0]} at {corner.name} {corner.temp:g} C and {corner.vdd:g} V"
    return headroom_short(sizes, library, block, plan)


def headroom_short(sizes, library, block, plan):
    """The headroom miss of a sized pair over the headroom corners; '' when none."""
    ops = [operating_point(sizes, library, block, corner) for corner in headroom_corners(library, plan)]
    return headroom_miss(ops, plan)


def current_margins(prediction, rows, plan):
    """{corner: uA left under the current rows}, from each corner's supply and one sigma in A."""
    budget = plan["budget"]
    return {corner: margin_of(prediction.points[corner].supply, prediction.sigmas[corner][0], rows, budget)
            for corner in prediction.corners}


def margin_of(supply, sigma, rows, budget):
    """uA left under the current row and the mismatch row at one corner, with the guards on the model's current and
    on its sigma."""
    guarded = supply * (1 + budget["current_guard"])
    spread = guarded + budget["sigmas"] * sigma * (1 + budget["sigma_guard"])
    return min(rows["current"]["limit"] - guarded * 1e6, rows["current_mismatch"]["limit"] - spread * 1e6)


def context_point(context, sizes, corner):
    try:
        return context.block(sizes).point(corner.name, corner.temp, corner.vdd)
    except reference.ReferenceModelError as error:
        raise SizingError(str(error)) from None


def mismatch_corner(library, rows):
    row = rows["current_mismatch"]
    name = (row["corners"] or ["ss_lowrc"])[0]
    if name not in library.corners:
        raise SizingError(f"the mismatch row's corner {name!r} is not a corner of the specification")
    return Corner(name, max(row["temps"]), library.corners[name]["vdd"])


def current_margin(sizes, library, block, rows, plan, relative=None):
    """uA left under the current rows at the worst corner, with the guards and the mismatch spread at every corner.

    relative, {corner: one sigma over the supply current}, stands in for the full spread while the budget is solved.
    """
    margins = []
    for corner in prediction_corners(library, rows):
        supply = operating_point(sizes, library, block, corner).supply
        sigma = supply * relative[corner] if relative is not None else supply_sigma(sizes, library, block, corner)[0]
        margins.append(margin_of(supply, sigma, rows, plan["budget"]))
    return min(margins)


def budget_current(plan, library, block, rows, choice, start=START_CURRENT * 1e6):
    """The CG replica current in uA at tt 27 C, to 0.01 uA, that takes the current row to its limit and no further."""
    # Take the mismatch spread at each corner as a fixed share of its supply current while solving
    sizes = candidate_sizes(plan, library, choice, start)
    relative = {corner: supply_sigma(sizes, library, block, corner)[0]
                / operating_point(sizes, library, block, corner).supply for corner in prediction_corners(library, rows)}

    def margin(cg_ua):
        return current_margin(candidate_sizes(plan, library, choice, cg_ua), library, block, rows, plan, relative)

    # Step along the secant, which is near straight since every current follows the replica's
    low, high = start, start * 1.1
    below, above = margin(low), margin(high)
    for _ in equations.settle("the current budget", 20):
        if above == below:
            break
        low, high, below = high, high - above * (high - low) / (above - below), above
        if high <= 0:
            raise SizingError(f"no CG replica current meets the current row for {choice}")
        above = margin(high)
        if abs(high - low) < CURRENT_STEP / 2:
            break
    cg_ua = math.floor(high / CURRENT_STEP) * CURRENT_STEP
    while margin(cg_ua) < 0:
        cg_ua -= CURRENT_STEP
    return round(cg_ua, 2)


def least_current(plan, library, block, rows, choice, start):
    """The least CG replica current in uA, from start up, at which the signed-off rows and the headroom hold.

    Match and gain improve with current while the CG's headroom shrinks, so the current is stepped up and the
    first step that holds is then halved down; (None, the last miss) when none holds within the steps.
    """
    def misses(cg_ua):
        return signed_misses(candidate_sizes(plan, library, choice, cg_ua), library, block, rows, plan)

    missed = misses(start)
    if not missed:
        return start, ""

    # More current only takes headroom away, so a choice short of it at the start is done
    short = headroom_short(candidate_sizes(plan, library, choice, start), library, block, plan)
    if short:
        return None, short
    low = start
    for _ in range(RAISES):
        high = round(low * RAISE, 2)
        missed = misses(high)
        if not missed:
            break
        low = high
    else:
        return None, missed
    while high - low > CURRENT_STEP * 1.5:
        middle = round((low + high) / 2, 2)
        if misses(middle):
            low = middle
        else:
            high = middle
    return round(high, 2), ""


@dataclass
class Result:
    """One choice of the search: its CG replica current in uA, the uA it draws over the current budget, its worst NF,
    the first signed-off row it misses, and the replica current that the budget alone allows."""

    choice: dict
    cg_ua: float
    over: float
    nf: float
    miss: str
    budgeted: float


def evaluate(plan, library, block, rows, choice, start):
    """The result of one choice."""
    try:
        budgeted = budget_current(plan, library, block, rows, choice, start)
        cg_ua, missed = least_current(plan, library, block, rows, choice, budgeted)
        if cg_ua is None:
            return Result(choice, budgeted, math.inf, math.inf, missed, budgeted)
        sizes = candidate_sizes(plan, library, choice, cg_ua)
        over = max(0.0, -current_margin(sizes, library, block, rows, plan))
        worst = max(pair.figures(pair.half(sizes, library, operating_point(sizes, library, block, corner),
                                           block.wiring(sizes)))["nf"]
                    for corner in prediction_corners(library, rows))
        return Result(choice, cg_ua, round(over, 1), worst, "", budgeted)
    except (pair.PairError, SizingError, equations.EquationError, lut.LutError, reference.ReferenceModelError,
            bias.BiasError) as error:
        return Result(choice, 0.0, math.inf, math.inf, str(error), 0.0)


# The search, every choice's requests solved together as arrays over candidates and corners

class Found:
    """One generator's share of a solved batch: its requests' errors, supplies, headroom and figures."""

    def __init__(self, solved, figures, wanted, start, count):
        self.solved, self.start, self.count = solved, start, count
        self.figures_at = {point: position for position, point in enumerate(wanted)}
        self.figure_arrays = figures

    def error(self, index):
        return self.solved.errors[self.start + index]

    def check(self, indices=None):
        """Raise the first error among these requests, in their order."""
        for index in range(self.count) if indices is None else indices:
            if self.error(index) is not None:
                raise self.error(index)

    def supply(self, index):
        return float(self.solved.supply[self.start + index])

    def figures(self, index):
        position = self.figures_at[self.start + index]
        arrays = self.figure_arrays
        values = {name: float(arrays[name][position]) for name in ("s11", "gain", "flatness", "nf", "excess")}
        values["shares"] = {label: float(share[position]) for label, share in arrays["shares"].items()}
        values["zin"] = complex(arrays["zin"][position])
        return values

    def tightest(self, index):
        """(VDS - VDSAT, device name) of the device of least margin, the first of equals in the pair's order."""
        point = self.start + index
        return min(((float(batch.margins(self.solved, role)[point]), batch.NAMES[role]) for role in batch.ROLES),
                   key=lambda item: item[0])

    def operating_point(self, index):
        return batch.operating_point(self.solved, self.start + index)


def drive(steps, library, context):
    """Run generators of requests together, one batch a round, and give each its return value in order."""
    results, waiting = [None] * len(steps), {}

    def advance(index, value):
        try:
            waiting[index] = steps[index].send(value)
        except StopIteration as stop:
            results[index] = stop.value
            waiting.pop(index, None)

    for index in range(len(steps)):
        advance(index, None)
    while waiting:
        order = list(waiting.items())
        requests = [request for _, asked in order for request in asked]
        solved = batch.solve(requests, library, context)
        wanted = [point for point, request in enumerate(requests) if request.figures and solved.errors[point] is None]
        figures = batch.figures(solved, wanted) if wanted else None
        context.figured += len(wanted)
        start = 0
        for index, asked in order:
            found = Found(solved, figures, wanted, start, len(asked))
            start += len(asked)
            advance(index, found)
    return results


SPREAD_ROLES = ("cg", "boost", "cg_replica", "cascode_replica", "boost_replica")


def sigma_steps(sizes, library, context, corners):
    """supply_sigma at every corner, as one batch: {corner: (one sigma, its parts, the supply current)}."""
    block = context.block(sizes)
    requests, labels = [], []
    for corner in corners:
        process = library.corners[corner.name]["process"]
        requests.append(batch.Request(sizes, corner))
        labels.append(None)

        # Shift each device's threshold by one sigma, and each resistor by its value's spread
        for role in SPREAD_ROLES:
            device = sizes[role]
            spread = context.mismatch(device["model"], device["l"], width(device), device["nf"], process)
            requests.append(batch.Request(sizes, corner, offsets={role: (spread.vth0, 0.0)}))
            labels.append((f"{role} threshold", role in ("cg", "boost")))
        for role in ("input", "cg_degeneration"):
            section = sizes[role]
            key = ("resistor", section["model"], section["l"])
            if key not in context.spreads:
                try:
                    context.spreads[key] = kit.resistor_mismatch(section["model"], section["l"])
                except kit.KitError as error:
                    raise SizingError(str(error)) from None
            requests.append(batch.Request(sizes, corner, offsets={role: (0.0, context.spreads[key])}))
            labels.append((f"{role} resistor", role == "input"))

        # Move each feed by its mirror's spread, then the reference
        try:
            for role in ("cg", "boost", "cascode"):
                sigma = context.sigma_copy(block, role, corner)
                requests.append(batch.Request(sizes, corner, factors={role: sigma}))
                labels.append((f"{role} feed", False))
            sigma = context.sigma_reference(block, corner)
        except (bias.BiasError, reference.ReferenceModelError) as error:
            raise SizingError(str(error)) from None
        requests.append(batch.Request(sizes, corner, factors={"reference": sigma}))
        labels.append(("reference", False))
    found = yield requests
    found.check()

    # Sum the parts of each corner
    sigmas, each = {}, len(requests) // len(corners)
    for number, corner in enumerate(corners):
        first = number * each
        base, parts = found.supply(first), {}
        for index in range(first + 1, first + each):
            label, halved = labels[index]
            change = abs(found.supply(index) - base)
            parts[label] = change / math.sqrt(2) if halved else change
        sigmas[corner] = (math.sqrt(sum(part ** 2 for part in parts.values())), parts, base)
    return sigmas


def margin_steps(sizes, library, context, rows, plan, relative=None):
    """current_margin of a sizes dict."""
    corners = prediction_corners(library, rows)
    if relative is None:
        sigmas = yield from sigma_steps(sizes, library, context, corners)
        return min(margin_of(supply, sigma, rows, plan["budget"]) for sigma, _, supply in sigmas.values())
    found = yield [batch.Request(sizes, corner) for corner in corners]
    margins = []
    for index, corner in enumerate(corners):
        found.check([index])
        supply = found.supply(index)
        margins.append(margin_of(supply, supply * relative[corner], rows, plan["budget"]))
    return min(margins)


def budget_steps(plan, library, context, rows, choice, start=START_CURRENT * 1e6):
    """budget_current of a choice."""
    sizes = candidate_sizes(plan, library, choice, start)
    sigmas = yield from sigma_steps(sizes, library, context, prediction_corners(library, rows))
    relative = {corner: sigma / supply for corner, (sigma, _, supply) in sigmas.items()}

    def margin(cg_ua):
        return (yield from margin_steps(candidate_sizes(plan, library, choice, cg_ua), library, context, rows, plan,
                                        relative))

    # Step along the secant, which is near straight since every current follows the replica's
    low, high = start, start * 1.1
    below = yield from margin(low)
    above = yield from margin(high)
    for _ in equations.settle("the current budget", 20):
        if above == below:
            break
        low, high, below = high, high - above * (high - low) / (above - below), above
        if high <= 0:
            raise SizingError(f"no CG replica current meets the current row for {choice}")
        above = yield from margin(high)
        if abs(high - low) < CURRENT_STEP / 2:
            break
    cg_ua = math.floor(high / CURRENT_STEP) * CURRENT_STEP
    while (yield from margin(cg_ua)) < 0:
        cg_ua -= CURRENT_STEP
    return round(cg_ua, 2)


def headroom_steps(sizes, library, context, plan):
    """headroom_short of a sizes dict."""
    corners = headroom_corners(library, plan)
    found = yield [batch.Request(sizes, corner) for corner in corners]
    found.check()
    margin, name, corner = min(((*found.tightest(index), corner) for index, corner in enumerate(corners)),
                               key=lambda item: item[0])
    if margin < plan["budget"]["headroom_v"]:
        return f"headroom {margin:.3f} V in {name} at {corner.name} {corner.temp:g} C"
    return ""


def misses_steps(sizes, library, context, rows, plan):
    """signed_misses of a sizes dict: every corner and crossing solved at once, then judged in order."""
    corners = prediction_corners(library, rows) + crossing_corners(library, plan)
    found = yield [batch.Request(sizes, corner, figures=True) for corner in corners]
    for index, corner in enumerate(corners):
        found.check([index])
        missed = judge(found.figures(index), rows, plan["budget"])
        if missed:
            return f"{missed[0]} at {corner.name} {corner.temp:g} C and {corner.vdd:g} V"
    return (yield from headroom_steps(sizes, library, context, plan))


def least_steps(plan, library, context, rows, choice, start):
    """least_current of a choice."""
    def misses(cg_ua):
        return (yield from misses_steps(candidate_sizes(plan, library, choice, cg_ua), library, context, rows, plan))

    missed = yield from misses(start)
    if not missed:
        return start, ""

    # More current only takes headroom away, so a choice short of it at the start is done
    short = yield from headroom_steps(candidate_sizes(plan, library, choice, start), library, context, plan)
    if short:
        return None, short
    low = start
    for _ in range(RAISES):
        high = round(low * RAISE, 2)
        missed = yield from misses(high)
        if not missed:
            break
        low = high
    else:
        return None, missed
    while high - low > CURRENT_STEP * 1.5:
        middle = round((low + high) / 2, 2)
        if (yield from misses(middle)):
            low = middle
        else:
            high = middle
    return round(high, 2), ""


MODEL_ERRORS = (pair.PairError, SizingError, equations.EquationError, lut.LutError, reference.ReferenceModelError,
                bias.BiasError)


def evaluate_steps(plan, library, context, rows, choice, start):
    """evaluate of a choice, as a generator of batched requests."""
    try:
        budgeted = yield from budget_steps(plan, library, context, rows, choice, start)
        cg_ua, missed = yield from least_steps(plan, library, context, rows, choice, budgeted)
        if cg_ua is None:
            return Result(choice, budgeted, math.inf, math.inf, missed, budgeted)
        sizes = candidate_sizes(plan, library, choice, cg_ua)
        over = max(0.0, -(yield from margin_steps(sizes, library, context, rows, plan)))
        corners = prediction_corners(library, rows)
        found = yield [batch.Request(sizes, corner, figures=True) for corner in corners]
        found.check()
        worst = max(found.figures(index)["nf"] for index in range(len(corners)))
        return Result(choice, cg_ua, round(over, 1), worst, "", budgeted)
    except MODEL_ERRORS as error:
        return Result(choice, 0.0, math.inf, math.inf, str(error), 0.0)


def search_batch(arguments):
    """Results of a share of the plan's choices, searched together, and the points judged."""
    plan, folder, spec, choices, wiring, table_plan, rows, flat = arguments
    library = lut.Library(folder, spec, table_plan=table_plan)
    context = Context(library, wiring, flat)
    steps = [evaluate_steps(plan, library, context, rows, choice, START_CURRENT * 1e6) for choice in choices]
    return drive(steps, library, context), context.judged


HEADROOM_MISS = re.compile(r"^headroom (-?[0-9.]+) V in (\S+) at (.+)$")


def pick(results, plan=None):
    """The result that meets the signed-off rows, comes nearest the current budget and then has the least NF.

    When none does, a miss that every choice shares is named once: the same error, or the headroom.
    """
    met = [result for result in results if not result.miss]
    if met:
        return min(met, key=lambda result: (result.over, result.nf))
    misses = {result.miss for result in results}
    if len(results) > 1 and len(misses) == 1:
        raise SizingError(f"every one of the {len(results)} choices of the plan fails the same way: {misses.pop()}")
    headroom = [HEADROOM_MISS.match(result.miss) for result in results]
    if plan is not None and all(headroom):
        budget = plan["budget"]
        best = max(headroom, key=lambda found: float(found[1]))
        raise SizingError(f"no choice of the plan keeps the headroom of {budget['headroom_v']:g} V at "
                          f"{budget['headroom_temp']:g} C and {budget['headroom_vdd']:g} V; the nearest of the {len(results)} "
                          f"choices keeps {float(best[1]):.3f} V ({best[2]} at {best[3]})")
    closest = "; ".join(f"{result.choice}: {result.miss}" for result in results[:3])
    raise SizingError(f"no choice of the plan meets the signed-off rows ({len(results)} tried; {closest})")


def predict_steps(sizes, library, context, rows, plan):
    """predict of a sizes dict, as a generator of batched requests."""
    budget = plan["budget"]
    prediction = Prediction(sizes, prediction_corners(library, rows))
    prediction.crossings = crossing_corners(library, plan)
    prediction.wiring = context.wiring(sizes)
    corners = prediction.corners + prediction.crossings
    found = yield [batch.Request(sizes, corner, figures=True) for corner in corners]
    for index, corner in enumerate(corners):
        op = found.operating_point(index)
        values = found.figures(index)
        values["current"] = op.supply * 1e6
        prediction.points[corner], prediction.figures[corner] = op, values
        where = f"at {corner.name} {corner.temp:g} C and {corner.vdd:g} V"
        prediction.misses += [f"{missed} {where}" for missed in judge(values, rows, budget)]

    # State the block's own figures at tt 27 C in place of the sizing's targets
    prediction.replica_ua = sizes["bias"]["cg_ua"]
    typical = next(corner for corner in prediction.corners if (corner.name, corner.temp) == ("tt", 27))
    feeds = prediction.points[typical].feeds
    unit = context_point(context, sizes, typical).unit
    sizes["bias"] = {"reference_ua": round(feeds.reference * 1e6, 3), "unit_ua": round(unit * 1e6, 3),
                     "cg_ua": round(feeds.cg * 1e6, 2), "boost_ua": round(feeds.boost * 1e6, 2),
                     "cascode_ua": round(feeds.cascode * 1e6, 3),
                     "cascode_drop_mv": round((typical.vdd - feeds.gcas) * 1e3, 1), "supply_v": typical.vdd}

    # Check the headroom at the low supply at every corner
    headroom = headroom_corners(library, plan)
    found = yield [batch.Request(sizes, corner) for corner in headroom]
    ops = [found.operating_point(index) for index in range(len(headroom))]
    prediction.headroom = ops
    prediction.block_headroom = [(op, block_headroom(sizes, context, op)) for op in ops]
    missed = headroom_miss(ops, plan)
    prediction.misses += [missed] if missed else []

    # Budget the current with its guard and its mismatch spread at every corner
    sigmas = yield from sigma_steps(sizes, library, context, prediction.corners)
    prediction.sigmas = {corner: (sigma, parts) for corner, (sigma, parts, _) in sigmas.items()}
    margins = current_margins(prediction, rows, plan)
    prediction.current_margin, prediction.sigma_corner = min((margin, corner) for corner, margin in margins.items())
    prediction.sigma, prediction.sigma_parts = prediction.sigmas[prediction.sigma_corner]
    if prediction.current_margin < 0:
        corner = prediction.sigma_corner
        prediction.budget.append(f"current with its guard and {budget['sigmas']:g} sigma "
                                 f"{rows['current']['limit'] - prediction.current_margin:.1f} uA at {corner.name} "
                                 f"{corner.temp:g} C")
    return prediction


def budget_rows(spec, budget_ua=None):
    """The binding rows of a specification, the two current rows set to a budget in uA when one is given."""
    rows = specification_rows(spec)
    if budget_ua is not None:
        if not kit.is_number(budget_ua) or not budget_ua > 0:
            raise SizingError(f"a current budget must be a positive number of uA, not {budget_ua!r}")
        for name in ("current", "current_mismatch"):
            rows[name] = dict(rows[name], limit=float(budget_ua))
    return rows


def size_pair(plan, folder, spec, workers=None, wiring=None, table_plan=None, budget_ua=None, flat=False):
    """Search the plan's choices; the full prediction of the pick and every choice's result.

    wiring is the layout's Allowance; without one the plan's wiring budget stands in. With a table plan, tables built
    from another plan are refused. budget_ua takes the place of both current rows' limits, and flat feeds the pair
    from an ideal reference of the tt 27 C current at every corner; both are for studies.
    """
    rows = budget_rows(spec, budget_ua)
    library = lut.Library(folder, spec, table_plan=table_plan)
    library.built_from()
    if "tt" not in library.corners:
        raise SizingError("corner 'tt' is not in the specification")
    crossing_corners(library, plan)
    wiring = plan["budget"]["wiring_ohm"] if wiring is None else wiring
    context = Context(library, wiring, flat)
    try:
        bias.core_and_detector(plan, library)
    except bias.BiasError as error:
        raise SizingError(str(error)) from None

    # Share the choices among the workers, each searching its share together
    search = plan["search"]
    choices = [dict(zip(SEARCHED, values))
               for values in itertools.product(*(search[key] for key in SEARCHED))]
    workers = min(len(choices), workers or max(1, len(os.sched_getaffinity(0))))
    if workers == 1:
        steps = [evaluate_steps(plan, library, context, rows, choice, START_CURRENT * 1e6) for choice in choices]
        results = drive(steps, library, context)
    else:
        shares = [list(range(first, len(choices), workers)) for first in range(workers)]
        jobs = [(plan, folder, spec, [choices[index] for index in share], wiring, table_plan, rows, flat)
                for share in shares]
        results = [None] * len(choices)
        with ProcessPoolExecutor(max_workers=workers) as pool:
            for share, (found, judged) in zip(shares, pool.map(search_batch, jobs)):
                context.judged += judged
                for index, result in zip(share, found):
                    results[index] = result
    best = pick(results, plan)
    sizes = candidate_sizes(plan, library, best.choice, best.cg_ua)
    prediction = drive([predict_steps(sizes, library, context, rows, plan)], library, context)[0]
    return prediction, results, rows, context


# Report of misgm size

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def prediction_wiring(plan, prediction):
    """What the prediction takes for the layout's wiring."""
    layout = prediction.wiring
    if layout is None or not layout.capacitances:
        return f"{plan['budget']['wiring_ohm']:g} ohm of input wiring a half"
    return (f"the layout allowance fitted from {layout.source}: {layout.r_series:.2f} ohm to the CG sources, "
            f"{layout.r_input:.2f} ohm to the input resistor, {layout.r_gcg:.1f} and {layout.r_gcas:.1f} ohm in "
            f"the CG and cascode gate feeds, and {len(layout.capacitances)} wiring capacitances a half")


def report(prediction, results, rows, plan):
    """The sizing report as markdown lines."""
    sizes, budget = prediction.sizes, plan["budget"]
    met = [result for result in results if not result.miss]
    choice = {key: sizes[section][field] for key, (section, field) in SEARCHED.items()}
    lines = [f"misgm size: {len(results)} choices tried, {len(met)} meet the match, gain and flatness rows; picked CG "
             f"{choice['cg_fingers']} fingers, cascode {choice['cascode_fingers']} fingers, load L = "
             f"{choice['load_lengths']:g} um, CG replica sized for {prediction.replica_ua:g} uA at tt 27 C"]
    budgeted = [result.budgeted for result in results if result.budgeted > 0]
    if met and budgeted:
        within = sum(1 for result in met if result.over == 0)
        lines.append(f"misgm size: the current budget allows {min(budgeted):.2f} to {max(budgeted):.2f} uA into the CG "
                     f"replica; the choices that meet the match, gain and flatness rows need {min(result.cg_ua for result in met):.2f} to "
                     f"{max(result.cg_ua for result in met):.2f} uA, and {within} of them stay within the budget")
    lines.append("")

    # Tabulate the devices, each with its least margin over the corners at the low supply
    typical = next(corner for corner in prediction.corners if (corner.name, corner.temp) == ("tt", 27))
    op = prediction.points[typical]
    where = f"{budget['headroom_temp']:g} C and {budget['headroom_vdd']:g} V"
    lines.append(f"Devices at tt 27 C, and their least VDS - VDSAT over the corners at {where} (magnitudes for a PMOS)")
    body = []
    for role, device in op.devices.items():
        section = sizes[role]
        least, cold = min((cold.devices[role].margin, cold.corner) for cold in prediction.headroom)
        body.append([device.name, role, section["model"], f"{section['nf']} x {section['w']:g}", f"{section['l']:g}",
                     f"{device.current * 1e6:.1f}", f"{device.gm_id:.1f}", f"{least:.3f}", cold])
    lines += table(["device", "role", "model", "fingers x W (um)", "L (um)", "ID (uA)", "gm/ID (1/V)",
                    "VDS - VDSAT (V)", "at"], body) + [""]

    # Tabulate the bias block's figures at tt 27 C
    figures = sizes["bias"]
    lines.append(f"Bias block at tt 27 C and {figures['supply_v']:g} V, fed into the pair")
    body = [["reference, resistor branch", f"{figures['reference_ua']:.3f} uA"],
            ["reference, unit branch", f"{figures['unit_ua']:.3f} uA"],
            ["CG replica feed", f"{figures['cg_ua']:.2f} uA"], ["boost replica sink", f"{figures['boost_ua']:.2f} uA"],
            ["cascode-gate copy", f"{figures['cascode_ua']:.3f} uA"],
            ["cascode gate below VDD", f"{figures['cascode_drop_mv']:.1f} mV"]]
    lines += table(["figure", "model"], body) + [""]

    # Tabulate the bias block at its least margin a device
    lines.append(f"Bias block, each device at its least VDS - VDSAT over the corners at {where} (magnitudes for a PMOS)")
    tightest = {}
    for cold, devices in prediction.block_headroom:
        for name, role, vds, vdsat in devices:
            if name not in tightest or vds - vdsat < tightest[name][2] - tightest[name][3]:
                tightest[name] = (name, role, vds, vdsat, cold.corner)
    body = [[name, role, f"{vds:.3f}", f"{vdsat:.3f}", f"{vds - vdsat:.3f}", corner]
            for name, role, vds, vdsat, corner in tightest.values()]
    lines += table(["device", "role", "VDS (V)", "VDSAT (V)", "VDS - VDSAT (V)", "at"], body) + [""]

    # Tabulate the rows and the bias at every corner and crossing
    wiring = prediction_wiring(plan, prediction)
    lines.append(f"Predicted rows, with {wiring}")
    body = [[corner.name, f"{corner.temp:g}", f"{corner.vdd:g}", f"{prediction.points[corner].feeds.reference * 1e6:.3f}",
             f"{values['current']:.1f}", f"{values['s11']:.2f}", f"{values['gain']:.2f}", f"{values['flatness']:.2f}",
             f"{values['nf']:.2f}"] for corner, values in prediction.figures.items()]
    lines += table(["corner", "temp (C)", "VDD (V)", "reference (uA)", "current (uA)", "S11 (dB)", "gain (dB)",
                    "flatness (dB)", "NF (dB)"], body) + [""]
    limits = {name: f"{rows[name]['sense']} {rows[name]['limit']:g}" for name in ("s11", "gain", "flatness", "nf")}
    lines += [f"Limits: S11 {limits['s11']} dB, gain {limits['gain']} dB, flatness {limits['flatness']} dB, NF "
              f"{limits['nf']} dB; the sizing keeps {budget['s11_db']:g}, {budget['gain_db']:g} and "
              f"{budget['flatness_db']:g} dB of them for the model's error, at the corners and at the "
              f"{len(prediction.crossings)} supply crossings.", ""]

    # Tabulate the current budget at every corner
    guard = (f"the supply times {1 + budget['current_guard']:g} plus {budget['sigmas']:g} sigma times "
             f"{1 + budget['sigma_guard']:g}")
    lines.append(f"Supply current at every corner at 1.2 V, with {guard}")
    body = []
    for corner in prediction.corners:
        supply, sigma = prediction.points[corner].supply * 1e6, prediction.sigmas[corner][0] * 1e6
        guarded = supply * (1 + budget["current_guard"]) + budget["sigmas"] * sigma * (1 + budget["sigma_guard"])
        body.append([corner.name, f"{corner.temp:g}", f"{supply:.1f}", f"{sigma:.2f}", f"{guarded:.1f}"])
    lines += table(["corner", "temp (C)", "current (uA)", "one sigma (uA)", "guarded (uA)"], body) + [""]
    spread = prediction.sigma_corner
    lines.append(f"Supply current spread at {spread.name} {spread.temp:g} C, the corner of least margin, one sigma by "
                 f"source")
    body = [[name, f"{part * 1e6:.2f}"] for name, part in sorted(prediction.sigma_parts.items(),
                                                                 key=lambda item: -item[1])]
    lines += table(["source", "one sigma (uA)"], body)
    lines += [f"One sigma is {prediction.sigma * 1e6:.1f} uA there; the current row has "
              f"{prediction.current_margin:.1f} uA left at its worst.", ""]

    # Rank the noise at the hottest end
    hot = max(corner.temp for corner in prediction.corners)
    worst = max((corner for corner in prediction.corners if corner.temp == hot),
                key=lambda corner: prediction.figures[corner]["nf"])
    figures = prediction.figures[worst]
    lines.append(f"Noise contributors at {worst.name} {worst.temp:g} C, the worst NF at {hot:g} C "
                 f"({figures['nf']:.2f} dB, F - 1 = {figures['excess']:.3f})")
    body = [[label, f"{share:.3f}", f"{share / figures['excess']:.1%}"]
            for label, share in sorted(figures["shares"].items(), key=lambda item: -item[1])]
    lines += table(["contributor", "share of F - 1", "part of the noise"], body) + [""]

    # List the misses
    lines.append("Rows missed, against each limit less its guard: "
                 + ("; ".join(prediction.misses) if prediction.misses else "none"))
    lines.append("Current budget missed: " + ("; ".join(prediction.budget) if prediction.budget else "none"))
    return lines
