"""The bias block from the tables: reference, mirrors, cascode-gate drop and start-up"""

import dataclasses
import math
from dataclasses import dataclass

from scipy.optimize import brentq

from . import MisgmError, kit, lut, reference
from .pair import width

# Sections of the bias block in a sizes file
SECTIONS = ("reference_unit", "reference_degenerated", "reference_resistor", "reference_mirror", "startup_pullup",
            "startup_detector", "startup_injector", "cg_feed", "cascode_bias", "cascode_sink", "boost_sink")

# Sections that the feeds' fixed parts depend on, besides the reference's
BASE_SECTIONS = ("reference_unit", "reference_mirror", "cascode_sink", "cascode_bias", "startup_pullup")

# Solved cores of a plan and library
CORES = {}

# Passes of the cascode-gate loop, whose sink current moves with its own drain voltage
PASSES = 20
TOLERANCE = 1e-9


class BiasError(MisgmError):
    """A bias block that the tables cannot solve or the plan cannot size."""


def reference_of(sizes):
    """The beta multiplier of a sizes file as misgm.reference sees it."""
    unit, degenerated = sizes["reference_unit"], sizes["reference_degenerated"]
    mirror, resistor = sizes["reference_mirror"], sizes["reference_resistor"]
    if degenerated["nf"] % unit["nf"] or (degenerated["model"], degenerated["l"], degenerated["w"]) != (
            unit["model"], unit["l"], unit["w"]):
        raise BiasError("[reference_degenerated] must be a whole number of units of [reference_unit]")
    return reference.Reference(core_model=unit["model"], core_length=unit["l"], core_finger=unit["w"],
                               unit_fingers=unit["nf"], ratio=degenerated["nf"] // unit["nf"],
                               resistor_model=resistor["model"], target=sizes["bias"]["reference_ua"] * 1e-6,
                               mirror_model=mirror["model"], mirror_length=mirror["l"], mirror_finger=mirror["w"],
                               mirror_fingers=mirror["nf"])


@dataclass
class Feeds:
    """What the block gives the pair at one corner: replica currents in A and the cascode gate in V."""

    cg: float
    boost: float
    cascode: float
    gcas: float
    overhead: float
    reference: float
    distribution: float
    pullup: float
    voltages: dict


class Block:
    """The bias block of a sizes file at the corners of a table library.

    factors scales a current by 1 + fraction, {name: fraction} with the names reference, cg, boost and cascode, for
    the mismatch spread.
    """

    def __init__(self, sizes, library, flat=False):
        self.sizes, self.library, self.flat = sizes, library, flat
        self.reference = reference_of(sizes)
        self.points = {}
        self.bases = {}

    def point(self, corner, temp, vdd):
        key = (corner, temp, vdd)
        if key not in self.points:
            found = reference.solve(self.library, self.reference, self.sizes["reference_resistor"]["l"], corner, temp,
                                    vdd)
            self.points[key] = self.flat_point(found, corner, temp, vdd) if self.flat else found
        return self.points[key]

    def flat_point(self, found, corner, temp, vdd):
        """The reference's point with an ideal source of its tt 27 C current into the mirror's diode.

        The core's own branch keeps its solved voltages, which the headroom alone reads.
        """
        typical = reference.solve(self.library, self.reference, self.sizes["reference_resistor"]["l"],
                                  *reference.TYPICAL)
        choice, current = self.reference, typical.current
        core = reference.core_table(self.library, choice, corner, temp)
        mirror = reference.mirror_table(self.library, choice, corner, temp)
        vsg = reference.gate_voltage(mirror, choice.mirror_length, current / choice.mirror_width)
        vgs_unit, unit = reference.unit_branch(core, mirror, choice, current, vsg, vdd)
        try:
            gm_id = core.at("gm_id", choice.core_length, vgs_unit, vgs_unit)
        except lut.LutError as error:
            raise reference.ReferenceModelError(f"{corner} {temp} C: {error}") from None
        return dataclasses.replace(found, current=current, unit=unit, vsg_mirror=vsg, vgs_unit=vgs_unit,
                                   gm_id_unit=gm_id)

    def table(self, role, corner, temp):
        device = self.sizes[role]
        return self.library.table(device["model"], corner, temp, device["w"])

    def copy(self, role, master, vgs, vds, corner, temp):
        """Drain current of a copy device at its own VDS, from a diode of the same kind at the same VGS."""
        device, diode = self.sizes[role], self.sizes[master]
        table = self.table(role, corner, temp)
        clamp = min(max(vds, table.axes["vds"][0]), table.axes["vds"][-1])
        per_um = table.current(device["l"], vgs, clamp) / table.current(diode["l"], vgs, vgs)
        return per_um * width(device) / width(diode)

    def diode(self, role, current, corner, temp):
        """VGS of a diode of a section's device carrying a current."""
        device, table = self.sizes[role], self.table(role, corner, temp)
        top = min(table.axes["vgs"][-1], table.axes["vds"][-1])

        def error(vgs):
            return math.log(max(table.current(device["l"], vgs, vgs), 1e-30) * width(device) / current)
        try:
            return brentq(error, table.axes["vds"][0], top, xtol=1e-9)
        except ValueError:
            raise BiasError(f"the {role} diode cannot carry {current * 1e6:.3g} uA at {corner} {temp:g} C") from None

    def distribution(self, point, current, corner, temp, vdd):
        """(current, VGS) of the distribution diode, whose VGS sets the VSD of its PMOS copy."""
        vsg, vgs_d = point.vsg_mirror, point.vgs_unit
        for _ in range(PASSES):
            found = current * self.copy("reference_mirror", "reference_mirror", vsg, vdd - vgs_d, corner, temp)
            before, vgs_d = vgs_d, self.diode("reference_unit", found, corner, temp)
            if abs(vgs_d - before) < TOLERANCE:
                break
        return found, vgs_d

    def sink(self, distribution, vgs_d, gate, corner, temp):
        """Current of the cascode-gate copy with its drain on the cascode gate."""
        return distribution * self.copy("cascode_sink", "reference_unit", vgs_d, gate, corner, temp)

    def test_copies(self, corner, temp, vdd, itest, iref):
        """(ITEST, IREF) in A with their drains at these voltages."""
        point = self.point(corner, temp, vdd)
        distribution, vgs_d = self.distribution(point, point.current, corner, temp, vdd)
        try:
            return (distribution * self.copy("reference_unit", "reference_unit", vgs_d, itest, corner, temp),
                    point.unit * self.copy("reference_unit", "reference_unit", point.vgs_unit, iref, corner, temp))
        except lut.LutError as error:
            raise BiasError(f"the test copies at {corner} {temp:g} C: {error}") from None

    def base(self, corner, temp, vdd, factors):
        """The parts of the feeds that the pair's node voltages leave alone: reference, distribution, cascode gate."""
        key = (corner, temp, vdd, tuple(sorted(factors.items())))
        if key in self.bases:
            return self.bases[key]
        point = self.point(corner, temp, vdd)
        current = point.current * (1 + factors.get("reference", 0.0))
        distribution, vgs_d = self.distribution(point, current, corner, temp, vdd)

        # Drop a copy across the cascode-gate resistor
        r_cas = self.library.resistance(self.sizes["cascode_bias"]["model"], self.sizes["cascode_bias"]["l"],
                                        corner, temp)
        gcas = vdd
        for _ in range(PASSES):
            cascode = self.sink(distribution, vgs_d, gcas, corner, temp) * (1 + factors.get("cascode", 0.0))
            before, gcas = gcas, vdd - cascode * r_cas
            if abs(gcas - before) < TOLERANCE:
                break

        # Run the start-up pull-up at the supply; its detector holds its drain near 0 V
        pull = self.sizes["startup_pullup"]
        pullup = self.table("startup_pullup", corner, temp).current(pull["l"], vdd, vdd) * width(pull)
        found = (point, current, distribution, vgs_d, cascode, gcas, pullup)
        self.bases[key] = found
        return found

    def feeds(self, corner, temp, vdd, nodes=None, factors=None):
        """The feeds at a supply, each copy at the drain voltage that the pair gives it (nodes), else at its diode's."""
        factors = factors or {}
        nodes = nodes or {}
        try:
            point, current, distribution, vgs_d, cascode, gcas, pullup = self.base(corner, temp, vdd, factors)
            vsg = point.vsg_mirror

            # Copy the reference into the CG replica, and sink the boost replica's current at its gate voltage
            cg = current * self.copy("cg_feed", "reference_mirror", vsg, vdd - nodes.get("ibcg", vdd - vsg),
                                     corner, temp) * (1 + factors.get("cg", 0.0))
            boost = distribution * self.copy("boost_sink", "reference_unit", vgs_d, nodes.get("ibbst", vgs_d),
                                             corner, temp) * (1 + factors.get("boost", 0.0))
        except lut.LutError as error:
            raise BiasError(f"the bias block at {corner} {temp:g} C: {error}") from None
        overhead = current * (1 + point.unit / point.current) + distribution + cascode + pullup
        voltages = {"gn": point.vgs_unit, "gp": vdd - vsg, "src": point.drop, "gd": vgs_d, "ibcas": gcas}
        return Feeds(cg, boost, cascode, gcas, overhead, current, distribution, pullup, voltages)

    def headroom(self, corner, temp, vdd, nodes):
        """[(device, role, VDS, VDSAT)] of every saturated device of the block, magnitudes for a PMOS."""
        feeds = self.feeds(corner, temp, vdd, nodes)
        point, volts = self.point(corner, temp, vdd), feeds.voltages
        vsg, vgs_d = point.vsg_mirror, volts["gd"]
        rows = [("XMN1", "reference_unit", point.vgs_unit, point.vgs_unit, 0.0),
                ("XMN2", "reference_degenerated", point.vgs_degenerated, point.vds_degenerated, point.drop),
                ("XMP1", "reference_mirror", vsg, vsg, 0.0),
                ("XMP2", "reference_mirror", vsg, vdd - point.vgs_unit, 0.0),
                ("XMPCG", "cg_feed", vsg, vdd - nodes["ibcg"], 0.0),
                ("XMPD", "reference_mirror", vsg, vdd - vgs_d, 0.0),
                ("XMND", "reference_unit", vgs_d, vgs_d, 0.0),
                ("XMNCAS", "cascode_sink", vgs_d, feeds.gcas, 0.0),
                ("XMNBST", "boost_sink", vgs_d, nodes["ibbst"], 0.0),
                ("XMNT", "reference_unit", vgs_d, nodes.get("itest", vdd), 0.0),
                ("XMNR", "reference_unit", point.vgs_unit, nodes.get("iref", vdd), 0.0)]
        found = []
        try:
            for name, role, vgs, vds, vsb in rows:
                table = self.table(role, corner, temp)
                vdsat = table.at("vdsat", self.sizes[role]["l"], vgs, min(max(vds, table.axes["vds"][0]),
                                                                          table.axes["vds"][-1]), vsb)
                found.append((name, role, vds, vdsat))
        except lut.LutError as error:
            raise BiasError(f"the bias block's headroom at {corner} {temp:g} C: {error}") from None
        return found

    def sigma_copy(self, role, corner, temp, vdd):
        """One sigma of a feed over itself, from the VT spread of each diode and copy on its path."""
        process = self.library.corners[corner]["process"]
        point = self.point(corner, temp, vdd)

        def spread(section):
            device = self.sizes[section]
            return kit.mismatch(device["model"], device["l"], width(device), device["nf"], process).vth0

        def gm_id(section, vgs):
            return self.table(section, corner, temp).at("gm_id", self.sizes[section]["l"], vgs, vgs)

        try:
            pmos = gm_id("reference_mirror", point.vsg_mirror)
            nmos = gm_id("reference_unit", point.vgs_unit)
            mirror = spread("reference_mirror")
            if role == "cg":
                return pmos * math.hypot(mirror, spread("cg_feed"))
            sink = {"boost": "boost_sink", "cascode": "cascode_sink"}[role]
            return math.hypot(pmos * math.hypot(mirror, mirror),
                              nmos * math.hypot(spread("reference_unit"), spread(sink)))
        except (kit.KitError, lut.LutError) as error:
            raise BiasError(f"the spread of the {role} feed at {corner} {temp:g} C: {error}") from None

    def sigma_test_ratio(self, corner, temp, vdd):
        """One sigma of ITEST over IREF: the distribution mirror's PMOS and NMOS pairs and IREF's own NMOS pair."""
        process = self.library.corners[corner]["process"]
        point = self.point(corner, temp, vdd)

        def spread(section):
            device = self.sizes[section]
            return kit.mismatch(device["model"], device["l"], width(device), device["nf"], process).vth0

        try:
            pmos = self.table("reference_mirror", corner, temp).at("gm_id", self.sizes["reference_mirror"]["l"],
                                                                   point.vsg_mirror, point.vsg_mirror)
            nmos = self.table("reference_unit", corner, temp).at("gm_id", self.sizes["reference_unit"]["l"],
                                                                 point.vgs_unit, point.vgs_unit)
            mirror, unit = spread("reference_mirror"), spread("reference_unit")
        except (kit.KitError, lut.LutError) as error:
            raise BiasError(f"the spread of ITEST over IREF at {corner} {temp:g} C: {error}") from None

        # ITEST: MPD against MP1, then MNT against MND; IREF: MNR against MN1
        return math.sqrt(2 * (pmos * mirror) ** 2 + 4 * (nmos * unit) ** 2)

    def sigma_reference(self, corner, temp):
        """One sigma of the reference current over itself."""
        return reference.current_sigma(self.library, self.reference, self.sizes["reference_resistor"]["l"],
                                       corner, temp)


def copy_section(model, length, finger, fingers_per_amp, current):
    """A copy of whole fingers whose total width carries a current, its finger width trimmed to the current."""
    exact = current * fingers_per_amp
    fingers = max(1, round(exact))
    finger = round(finger * exact / fingers, 2)
    shortest, longest = kit.FINGER_WIDTHS
    if not shortest <= finger <= longest:
        raise BiasError(f"a copy of {current * 1e6:.3g} uA needs fingers of {finger:g} um, outside the kit's "
                        f"{shortest:g} to {longest:g} um")
    return {"model": model, "w": finger, "l": length, "nf": fingers}


def core_and_detector(plan, library):
    """The reference's resistor length and the start-up detector's units, which the replica currents leave alone."""
    choice = reference.Reference(**plan["reference"])
    block, pull = plan["block"], plan["startup_pullup"]
    key = (id(library), choice, tuple(sorted(pull.items())), block["detector_margin"], block["highest_supply"])
    if key in CORES:
        return CORES[key]
    try:
        length = reference.resistor_length(library, choice)

        # Carry a margin over the pull-up's most current, at the unit's density
        most = 0.0
        for corner in library.corners:
            for temp in library.temps:
                table = library.table(pull["model"], corner, temp, pull["w"])
                pulled = table.current(pull["l"], block["highest_supply"], block["highest_supply"]) * width(pull)
                carried = reference.current(library, choice, length, corner, temp, block["highest_supply"])
                most = max(most, pulled / carried)
    except (reference.ReferenceModelError, lut.LutError) as error:
        raise BiasError(str(error)) from None
    CORES[key] = (choice, length, max(1, math.ceil(block["detector_margin"] * most - 1e-9)))
    return CORES[key]


def size_block(plan, library, cg_ua, boost_ua):
    """The bias block's sections of a sizes file for these replica currents in uA at tt 27 C."""
    choice, length, copies = core_and_detector(plan, library)
    unit = {"model": choice.core_model, "w": choice.core_finger, "l": choice.core_length, "nf": choice.unit_fingers}
    mirror = {"model": choice.mirror_model, "w": choice.mirror_finger, "l": choice.mirror_length,
              "nf": choice.mirror_fingers}
    target, block = choice.target, plan["block"]
    sections = {"reference_unit": unit, "reference_degenerated": dict(unit, nf=choice.degenerated_fingers),
                "reference_resistor": {"model": choice.resistor_model, "l": length}, "reference_mirror": mirror}

    # Size the start-up detector to the unit's density
    sections["startup_pullup"] = dict(plan["startup_pullup"])
    sections["startup_detector"] = dict(unit, nf=unit["nf"] * copies)
    sections["startup_injector"] = dict(plan["startup_injector"])

    # Size the feeds from the mirror's and the unit's fingers
    sections["cg_feed"] = copy_section(mirror["model"], mirror["l"], mirror["w"], mirror["nf"] / target,
                                       cg_ua * 1e-6)
    sections["cascode_sink"] = dict(unit, nf=unit["nf"] * block["cascode_copies"])
    sections["cascode_bias"] = {"model": block["cascode_resistor"],
                                "l": cascode_length(sections, library, target, block)}
    sections["boost_sink"] = copy_section(unit["model"], unit["l"], unit["w"], unit["nf"] / target, boost_ua * 1e-6)
    return sections


def cascode_length(sections, library, target, block):
    """Length of the cascode-gate resistor that drops the plan's voltage at tt 27 C with the copy's own current.

    The copy's drain sits near VDD while its diode's sits at one VGS, so it carries more than its units' share.
    """
    lengths = library.cache.setdefault("cascode lengths", {})
    key = (target, block["cascode_drop_v"], block["cascode_resistor"],
           *(tuple(sorted(sections[name].items())) for name in ("reference_unit", "reference_degenerated",
                                                                "reference_resistor", "reference_mirror",
                                                                "cascode_sink")))
    if key not in lengths:
        lengths[key] = solve_cascode_length(sections, library, target, block)
    return lengths[key]


def solve_cascode_length(sections, library, target, block):
    corner, temp = reference.TYPICAL
    vdd = library.corners[corner]["vdd"]
    found = Block(dict(sections, bias={"reference_ua": target * 1e6}), library)
    try:
        point = found.point(corner, temp, vdd)
        distribution, vgs_d = found.distribution(point, point.current, corner, temp, vdd)
        current = found.sink(distribution, vgs_d, vdd - block["cascode_drop_v"], corner, temp)
    except (reference.ReferenceModelError, lut.LutError) as error:
        raise BiasError(f"the cascode-gate copy at tt 27 C: {error}") from None
    return resistor_length(library, block["cascode_resistor"], block["cascode_drop_v"] / current)


def resistor_length(library, model, ohms, corner="tt", temp=27):
    """Length in um, to 0.01 um, of a kit resistor of about this value at a corner, tt 27 C unless given."""
    values = library.coefficients(model, corner, temp)
    length = round((ohms - values["end"]) / values["per_um"], 2)
    if length < kit.SHORTEST_RESISTOR:
        raise BiasError(f"{model} cannot make {ohms:g} ohm: it needs L = {length:g} um, under its "
                        f"{kit.SHORTEST_RESISTOR:g} um least")
    return length
