"""Sizing of the pair and the x = 3 study point from the tables"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import MisgmError, equations, kit

# Load on each output in every bench, F
BENCH_LOAD = 100e-15


class SizingError(MisgmError):
    """A sizing the tables or the equations cannot meet or answer."""


def width(device):
    return device["w"] * device["nf"]


def half_from_op(sizes, library, corner, temp, op, r_series=0.0):
    """The equation model of a half from a sizes file and the node voltages of an operating point.

    op holds the voltages of half P: vdd, rfin, gcg, x, gcas, out and the boost gate ibbst.
    """
    missing = [name for name in ("vdd", "rfin", "gcg", "x", "gcas", "out", "ibbst") if name not in op]
    if missing:
        raise SizingError(f"the operating point has no {', '.join(missing)}")

    def device(role, vgs, vds, vsb):
        section = sizes[role]
        table = library.table(section["model"], corner, temp)
        return equations.Mos.from_table(table, section["l"], width(section), vgs, vds, vsb)

    def resistor(role):
        return library.resistance(sizes[role]["model"], sizes[role]["l"], corner, temp)

    def capacitor(role):
        section = sizes[role]
        return section["units"] * library.capacitance(section["model"], section["w"], section["l"], corner, temp)

    cg = device("cg", op["gcg"] - op["rfin"], op["x"] - op["rfin"], op["rfin"])
    cascode = device("cascode", op["gcas"] - op["x"], op["out"] - op["x"], op["x"])
    boost = device("boost", op["vdd"] - op["ibbst"], op["vdd"] - op["x"], 0.0)
    return equations.Half(cg=cg, cascode=cascode, boost=boost, r_in=resistor("input"), r_load=resistor("load"),
                          c_load=BENCH_LOAD, c_ccc=capacitor("ccc"), c_cc=capacitor("cc"),
                          r_gate_cg=resistor("gate_bias"), r_gate_cascode=resistor("gate_bias"),
                          kelvin=temp + equations.KELVIN, r_series=r_series)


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
    values = library.coefficients(model, corner, temp)
    length = round((ohms - values["end"]) / values["per_um"], 2)
    if length < 0.5:
        raise SizingError(f"{model} cannot make {ohms:g} ohm: it needs L = {length:g} um, under its 0.5 um least")
    return length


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
        half.cascode = equations.Mos.from_table(tables["cascode"], l3, width(sizes["cascode"]), vgs3, out - y_node, y_node)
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
