"""Operating point and predicted figures of the pair from the tables"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import MisgmError, allowance, equations, kit, lut, rf

# Load on each output and the bands of the benches
BENCH_LOAD = 100e-15
FREQUENCY = 0.9e9
BAND = np.linspace(0.4e9, 1.0e9, 13)
SOURCE_OHM = 50.0

# Resistors that the schematic draws as the layout's pieces in series
SEGMENTED = ("cg_degeneration",)

# Drain currents are solved to this fraction
CURRENT_TOLERANCE = 1e-9

# Roots are found to these tolerances, tight enough that the batched and the scalar solves agree to 1e-9
ROOT_XTOL = 1e-15
ROOT_RTOL = 1e-12


class PairError(MisgmError):
    """A pair whose operating point or figures the tables cannot give."""


def width(device):
    return device["w"] * device["nf"]


@dataclass
class Device:
    """One transistor of the pair at its terminal voltages, magnitudes for a PMOS, with its table values."""

    name: str
    role: str
    current: float
    vgs: float
    vds: float
    vsb: float
    values: dict

    @property
    def gm_id(self):
        return self.values["gm"] / self.values["id"]

    @property
    def margin(self):
        """VDS minus VDSAT."""
        return self.vds - self.values["vdsat"]


@dataclass
class OperatingPoint:
    """Node voltages of half P, the currents of the pair and every device, at one corner."""

    corner: str
    temp: float
    vdd: float
    nodes: dict
    devices: dict
    supply: float

    @property
    def cg_current(self):
        return self.devices["cg"].current


class Solver:
    """DC solves of a sizes dict at one corner, one table lookup at a time.

    offsets moves a device's threshold by a voltage and its current by a fraction, {role: (volts, fraction)}, and
    applies to both halves alike. layout adds the wiring from the pin to the input resistor to that resistor, and
    the CG current's drop across the wiring to the CG sources.
    """

    def __init__(self, sizes, library, corner, temp, offsets=None, layout=None):
        self.sizes, self.library, self.corner, self.temp = sizes, library, corner, temp
        self.offsets = offsets or {}
        self.layout = layout or allowance.Layout()

    def table(self, role):
        return self.library.table(self.sizes[role]["model"], self.corner, self.temp)

    def resistance(self, role):
        """A resistor's value at the corner, moved by its offset's fraction."""
        section = self.sizes[role]
        pieces = kit.segments(section["l"]) if role in SEGMENTED else 1
        factor = self.offsets.get(role, (0.0, 0.0))[1]
        return self.library.resistance(section["model"], section["l"], self.corner, self.temp, pieces) * (1 + factor)

    def drain(self, role, vgs, vds, vsb=0.0):
        """Drain current of a device, its voltages held to the table while the solver searches.

        The solved point itself is looked up unclamped, but for a VDS under the table's least, which the headroom
        margin then shows as negative.
        """
        table, device = self.table(role), self.sizes[role]
        threshold, factor = self.offsets.get(role, (0.0, 0.0))
        clamped = [min(max(value, table.axes[name][0]), table.axes[name][-1])
                   for name, value in (("vgs", vgs - threshold), ("vds", vds), ("vsb", vsb))]
        return table.current(device["l"], *clamped) * width(device) * (1 + factor)

    def root(self, function, low, high, what):
        """The root of a rising or falling function on a bracket; PairError when it holds none."""
        try:
            below, above = function(low), function(high)
        except lut.LutError as error:
            raise PairError(f"{what}: {error}") from None
        if below * above > 0:
            raise PairError(f"{what} has no solution from {low:.3f} to {high:.3f} at {self.corner} {self.temp:g} C")
        try:
            return brentq(function, low, high, xtol=ROOT_XTOL, rtol=ROOT_RTOL)
        except lut.LutError as error:
            raise PairError(f"{what}: {error}") from None

    def diode(self, role, current, source=0.0):
        """VGS of a diode-connected device carrying this current with its source at this voltage."""
        top = self.table(role).axes["vgs"][-1]
        return self.root(lambda vgs: self.drain(role, vgs, vgs, source) - current, 0.06, top - source,
                         f"the {role} diode at {current * 1e6:.2f} uA")

    def solve(self, bias, vdd):
        """The operating point with these feeds: the CG and boost replica currents in A and the cascode gate in V."""
        r_in, r_load = self.resistance("input") + self.layout.r_input, self.resistance("load")
        r_source = r_in + self.layout.r_series

        # Settle the CG replica under its cascode, whose source is the replica's drain
        current_rep, gate_cas = bias["cg"], bias["gcas"]
        source_cg = current_rep * self.resistance("cg_degeneration")
        x_rep = gate_cas - self.diode("cascode_replica", current_rep, gate_cas / 2)
        gate_cg = x_rep
        for _ in equations.settle("the CG replica under its cascode"):
            before = (gate_cg, x_rep)
            gate_cg = source_cg + self.root(
                lambda vgs: self.drain("cg_replica", vgs, max(x_rep - source_cg, 1e-3), source_cg) - current_rep,
                0.06, self.table("cg_replica").axes["vgs"][-1] - source_cg, "the CG replica")
            x_rep = gate_cas - self.root(
                lambda vgs: self.drain("cascode_replica", vgs, gate_cg - gate_cas + vgs, gate_cas - vgs) - current_rep,
                0.06, gate_cas - source_cg - 1e-3, "the CG replica's cascode")
            if equations.settled(before, (gate_cg, x_rep)):
                break
        vsg_boost = self.diode("boost_replica", bias["boost"])

        # The CG drain voltage that carries a current, taken at the table's least VDS when in triode
        def cg_drain(current):
            source = current * r_source
            low, high = self.table("cg").axes["vds"][0], min(self.table("cg").axes["vds"][-1], vdd - source)

            def balance(vds):
                return self.drain("cg", gate_cg - source, vds, source) - current
            if balance(low) >= 0:
                return source + low
            if balance(high) <= 0:
                return source + high
            return source + self.root(balance, low, high, "the CG drain")

        def boost_current(x_node):
            return self.drain("boost", vsg_boost, vdd - x_node)

        # Solve the CG current that the cascode carries, less the boost's share
        def cascode_balance(current):
            x_node = cg_drain(current)
            current_cascode = current - boost_current(x_node)
            out = vdd - current_cascode * r_load
            return self.drain("cascode", gate_cas - x_node, out - x_node, x_node) - current_cascode

        highest = min(self.drain("cg", gate_cg, self.table("cg").axes["vds"][-1], 0.0), gate_cg / r_source)
        current_cg = self.root(cascode_balance, 1e-9, highest, "the CG current")
        x_node = cg_drain(current_cg)
        current_boost = boost_current(x_node)
        current_cascode = current_cg - current_boost
        if current_cascode <= 0:
            raise PairError(f"the boost carries all of the CG current at {self.corner} {self.temp:g} C")
        source = current_cg * r_source
        out = vdd - current_cascode * r_load
        nodes = {"vdd": vdd, "rfin": current_cg * r_in, "gcg": gate_cg, "x": x_node, "gcas": gate_cas, "out": out,
                 "ibcg": gate_cg, "ibbst": vdd - vsg_boost, "scg": source_cg, "xr": x_rep}

        # Devices at their terminals
        terminals = {"cg": (current_cg, gate_cg - source, x_node - source, source),
                     "cascode": (current_cascode, gate_cas - x_node, out - x_node, x_node),
                     "boost": (current_boost, vsg_boost, vdd - x_node, 0.0),
                     "cg_replica": (current_rep, gate_cg - source_cg, x_rep - source_cg, source_cg),
                     "cascode_replica": (current_rep, gate_cas - x_rep, gate_cg - x_rep, x_rep),
                     "boost_replica": (bias["boost"], vsg_boost, vsg_boost, 0.0)}
        names = {"cg": "XM1P", "cascode": "XM3P", "boost": "XM5P", "cg_replica": "XMR1", "cascode_replica": "XMR3",
                 "boost_replica": "XMR5"}
        devices = {}
        for role, (current, vgs, vds, vsb) in terminals.items():
            table, section = self.table(role), self.sizes[role]
            values = table.device(section["l"], vgs, max(vds, table.axes["vds"][0]), vsb, section["w"], section["nf"])
            devices[role] = Device(names[role], role, current, vgs, vds, vsb, values)
        supply = 2 * current_cg + current_rep + bias["boost"]
        return OperatingPoint(self.corner, self.temp, vdd, nodes, devices, supply)


def assemble(sizes, library, corner, temp, devices, layout):
    """The equation model of a half from its three transistors and the sizes file's passives at a corner.

    layout is a Layout of the wiring, or a number for a series resistance from the pin to the CG sources alone.
    """
    if not isinstance(layout, allowance.Layout):
        layout = allowance.Layout(r_series=layout)

    def resistor(role):
        return library.resistance(sizes[role]["model"], sizes[role]["l"], corner, temp)

    def capacitor(role):
        section = sizes[role]
        return section["units"] * library.capacitance(section["model"], section["w"], section["l"], corner, temp)

    return equations.Half(cg=devices["cg"], cascode=devices["cascode"], boost=devices["boost"],
                          r_in=resistor("input") + layout.r_input, r_load=resistor("load"), c_load=BENCH_LOAD,
                          c_ccc=capacitor("ccc"), c_cc=capacitor("cc"), r_gate_cg=resistor("gate_bias"),
                          r_gate_cascode=resistor("gate_bias"), kelvin=temp + equations.KELVIN,
                          r_series=layout.r_series, r_gcg=layout.r_gcg, r_gcas=layout.r_gcas,
                          wiring=tuple(layout.capacitances))


def half(sizes, library, op, layout):
    """The equation model of a half at an operating point, with its layout wiring or a series resistance of input
    wiring."""
    kelvin = op.temp + equations.KELVIN
    devices = {role: equations.Mos.from_values(op.devices[role].values, kelvin) for role in ("cg", "cascode", "boost")}
    return assemble(sizes, library, op.corner, op.temp, devices, layout)


def figures(model):
    """The bench figures of a half's model: worst S11 and flatness over the band, gain and NF at 0.9 GHz."""
    pair = equations.Pair(model, SOURCE_OHM)
    impedances, gains = [], []
    for frequency in BAND:
        voltages, pin_current = pair.solve(2 * math.pi * frequency)
        impedances.append(voltages[0] / pin_current)
        gains.append(20 * math.log10(abs(pair.output(voltages) / (voltages[0] - voltages[1]))))
    excess, shares = pair.noise(FREQUENCY)
    zin = pair.zin(FREQUENCY)
    return {"s11": float(max(rf.reflection_db(BAND, impedances, SOURCE_OHM))),
            "gain": 20 * math.log10(abs(pair.gain(FREQUENCY))), "flatness": equations.flatness_db(gains),
            "nf": equations.noise_figure_db(excess), "excess": excess, "shares": shares, "zin": zin}
