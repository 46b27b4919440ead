"""Beta-multiplier current reference from the tables"""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from . import MisgmError, kit, lut

TYPICAL = ("tt", 27)

# Steps of the current while looking for a sign change, and steps before giving up
STEP = 2.0
STEPS = 8

# Least VDS of the degenerated device, V, below which it is no longer saturated in weak inversion
LEAST_VDS = 0.1

# Passes and tolerance in V of the unit branch, whose mirror copy moves with the unit's own VGS
PASSES = 20
TOLERANCE = 1e-7


class ReferenceModelError(MisgmError):
    """A reference that the kit cannot build or the tables cannot solve."""


@dataclass(frozen=True)
class Reference:
    """Choices of the beta multiplier: a weak-inversion NMOS core, a poly resistor and a PMOS mirror.

    The unit device is diode connected. The degenerated device has ratio times its fingers, its source on the
    resistor to ground and its drain on the PMOS diode. Lengths and finger widths are in um, the target in A.
    """

    core_model: str = "nfet_01v8_lvt"
    core_length: float = 2.0
    core_finger: float = 3.0
    unit_fingers: int = 8
    ratio: int = 8
    resistor_model: str = "res_high_po_0p35"
    target: float = 2e-6
    mirror_model: str = "pfet_01v8_lvt"
    mirror_length: float = 2.0
    mirror_finger: float = 4.0
    mirror_fingers: int = 4

    @property
    def unit_width(self):
        return self.core_finger * self.unit_fingers

    @property
    def degenerated_fingers(self):
        return self.unit_fingers * self.ratio

    @property
    def mirror_width(self):
        return self.mirror_finger * self.mirror_fingers


@dataclass(frozen=True)
class OperatingPoint:
    """The solved reference at one corner: currents in A, resistance in ohm, voltages in V (PMOS in magnitude).

    current is the resistor's, which the mirror's diode carries too; unit is the unit diode's, which the mirror's
    copy sets at its own VSD.
    """

    current: float
    unit: float
    resistance: float
    vgs_unit: float
    vgs_degenerated: float
    vds_degenerated: float
    vsg_mirror: float
    gm_id_unit: float
    body_degenerated: float

    @property
    def drop(self):
        return self.current * self.resistance


def is_count(value):
    return isinstance(value, int) and not isinstance(value, bool)


def check(reference):
    """Refuse a reference that the kit cannot build or that cannot multiply."""
    if not isinstance(reference, Reference):
        raise ReferenceModelError(f"a reference must be a Reference, not {reference!r}")
    if not is_count(reference.ratio) or reference.ratio <= 1:
        raise ReferenceModelError(f"the ratio K must be a whole number of at least 2, not {reference.ratio!r}")
    for name in ("unit_fingers", "mirror_fingers"):
        value = getattr(reference, name)
        if not is_count(value) or value < 1:
            raise ReferenceModelError(f"{name} must be a whole number of at least 1, not {value!r}")
    if reference.degenerated_fingers > kit.MOST_FINGERS:
        raise ReferenceModelError(f"the degenerated device needs {reference.degenerated_fingers} fingers, "
                                  f"more than the {kit.MOST_FINGERS} of one row")
    if not kit.is_number(reference.target) or not reference.target > 0:
        raise ReferenceModelError(f"the target current must be a positive number of A, not {reference.target!r}")

    # Check the devices against the kit
    devices = (("core", reference.core_model, reference.core_length, "mos", "nfet"),
               ("mirror", reference.mirror_model, reference.mirror_length, "mos", "pfet"),
               ("resistor", reference.resistor_model, kit.SHORTEST_RESISTOR, "resistor", "res"))
    for role, model, length, wanted, prefix in devices:
        try:
            found = kit.check_device(model, length)
        except kit.KitError as error:
            raise ReferenceModelError(f"the {role}: {error}") from None
        if found != wanted or not model.startswith(prefix):
            raise ReferenceModelError(f"the {role} cannot be a {model}")
    for role, finger in (("core", reference.core_finger), ("mirror", reference.mirror_finger)):
        shortest, longest = kit.FINGER_WIDTHS
        if not kit.is_number(finger) or not shortest <= finger <= longest:
            raise ReferenceModelError(f"the {role} finger must be {shortest} to {longest} um wide, not {finger!r}")


def check_point(library, corner, temp):
    if corner not in library.corners:
        raise ReferenceModelError(f"corner {corner!r} is not in the specification ({', '.join(library.corners)})")
    if temp not in library.temps:
        raise ReferenceModelError(f"{temp} C is not a row temperature of the specification "
                                  f"({', '.join(f'{value:g}' for value in library.temps)})")


def core_table(library, reference, corner, temp):
    return library.table(reference.core_model, corner, temp, reference.core_finger)


def mirror_table(library, reference, corner, temp):
    return library.table(reference.mirror_model, corner, temp, reference.mirror_finger)


def gate_voltage(table, length, density, vds=None, vsb=0.0):
    """VGS at which the drain current per um of width takes a value; without vds the device is a diode."""
    def error(vgs):
        current = table.current(length, vgs, vgs if vds is None else vds, vsb)
        return math.log(max(current, 1e-30) / density)

    # A diode's VDS follows its VGS, so the sweep starts where the table's VDS does
    low = max(table.axes["vgs"][0], table.axes["vds"][0]) if vds is None else table.axes["vgs"][0]
    high = min(table.axes["vgs"][-1], table.axes["vds"][-1]) if vds is None else table.axes["vgs"][-1]
    try:
        return brentq(error, low, high, xtol=1e-7)
    except lut.LutError as problem:
        raise ReferenceModelError(str(problem)) from None
    except ValueError:
        raise ReferenceModelError(f"{table.model}: {density:.4g} A/um is outside the table at L = {length:g} um, "
                                  f"VSB = {vsb:.3f} V") from None


def unit_branch(core, mirror, reference, current, vsg, vdd):
    """(VGS, current) of the unit diode, fed by the mirror's copy at VSD = VDD - VGS from a diode carrying current."""
    length, diode = reference.mirror_length, mirror.current(reference.mirror_length, vsg, vsg)
    top = mirror.axes["vds"][-1]
    vgs = gate_voltage(core, reference.core_length, current / reference.unit_width)
    for _ in range(PASSES):
        unit = current * mirror.current(length, vsg, min(vdd - vgs, top)) / diode
        before, vgs = vgs, gate_voltage(core, reference.core_length, unit / reference.unit_width)
        if abs(vgs - before) < TOLERANCE:
            break
    return vgs, unit


def solve_point(library, reference, resistance, current, corner, temp, vdd):
    """The branch voltages at a resistor current: (VGS of the unit, VGS and VDS of the degenerated device, VSG of the
    diode, the unit's current)."""
    core = core_table(library, reference, corner, temp)
    mirror = mirror_table(library, reference, corner, temp)
    length, drop = reference.core_length, current * resistance

    vsg = gate_voltage(mirror, reference.mirror_length, current / reference.mirror_width)
    vgs_unit, unit = unit_branch(core, mirror, reference, current, vsg, vdd)
    vds = vdd - vsg - drop
    if vds < LEAST_VDS:
        raise ReferenceModelError(f"at {corner} {temp} C and {current * 1e6:.3g} uA the degenerated device has "
                                  f"{vds:.3f} V across it, below {LEAST_VDS} V")
    density = current / (reference.unit_width * reference.ratio)
    vgs_degenerated = gate_voltage(core, length, density, vds=vds, vsb=drop)
    return vgs_unit, vgs_degenerated, vds, vsg, unit


def balance(library, reference, resistance, current, corner, temp, vdd):
    """VGS of the unit less VGS of the degenerated device and the resistor drop; zero at the on state."""
    vgs_unit, vgs_degenerated, _, _, _ = solve_point(library, reference, resistance, current, corner, temp, vdd)
    return vgs_unit - vgs_degenerated - current * resistance


def bracket(function, start):
    """Two currents about start at which the function has opposite signs, stepping out geometrically."""
    here = function(start)
    if here == 0:
        return start, start
    factor = STEP if here > 0 else 1 / STEP
    current = start
    for _ in range(STEPS):
        following = current * factor
        if function(following) * here <= 0:
            return min(current, following), max(current, following)
        current = following
    low, high = sorted((start, current))
    raise ReferenceModelError(f"no on state from {low * 1e6:.3g} to {high * 1e6:.3g} uA")


def solve(library, reference, length, corner, temp, vdd=None):
    """The on state at a corner and row temperature, at the corner's own supply unless vdd is given."""
    check(reference)
    check_point(library, corner, temp)
    vdd = library.corners[corner]["vdd"] if vdd is None else vdd
    if not kit.is_number(vdd) or not vdd > 0:
        raise ReferenceModelError(f"the supply must be a positive number of V, not {vdd!r}")
    try:
        resistance = library.resistance(reference.resistor_model, length, corner, temp)

        def function(current):
            return balance(library, reference, resistance, current, corner, temp, vdd)

        low, high = bracket(function, reference.target)
        current = low if low == high else brentq(function, low, high, xtol=reference.target * 1e-9, rtol=1e-9)
        vgs_unit, vgs_degenerated, vds, vsg, unit = solve_point(library, reference, resistance, current, corner, temp,
                                                                vdd)

        # Read the unit's gm/ID and the degenerated device's gmb/gm at the solution
        core, l, drop = core_table(library, reference, corner, temp), reference.core_length, current * resistance
        gm_id = core.at("gm_id", l, vgs_unit, vgs_unit)
        body = core.at("gmb", l, vgs_degenerated, vds, drop) / core.at("gm", l, vgs_degenerated, vds, drop)
    except lut.LutError as error:
        raise ReferenceModelError(f"{corner} {temp} C: {error}") from None
    return OperatingPoint(current=current, unit=unit, resistance=resistance, vgs_unit=vgs_unit,
                          vgs_degenerated=vgs_degenerated, vds_degenerated=vds, vsg_mirror=vsg, gm_id_unit=gm_id,
                          body_degenerated=body)


def current(library, reference, length, corner, temp, vdd=None):
    """Reference current in A at a corner name and row temperature of the specification."""
    return solve(library, reference, length, corner, temp, vdd).current


def resistor_length(library, reference):
    """Resistor length in um, to 0.01 um, that sets the target current at tt 27 C."""
    check(reference)
    corner, temp = TYPICAL
    check_point(library, corner, temp)
    vdd, target = library.corners[corner]["vdd"], reference.target
    try:
        core = core_table(library, reference, corner, temp)
        mirror = mirror_table(library, reference, corner, temp)
        vsg = gate_voltage(mirror, reference.mirror_length, target / reference.mirror_width)
        vgs_unit, _ = unit_branch(core, mirror, reference, target, vsg, vdd)
        density = target / (reference.unit_width * reference.ratio)

        # Solve for the drop across the resistor, which is also the VSB of the degenerated device
        def function(drop):
            vgs = gate_voltage(core, reference.core_length, density, vds=vdd - vsg - drop, vsb=drop)
            return vgs_unit - vgs - drop

        highest = min(core.axes["vsb"][-1], vdd - vsg - LEAST_VDS)
        if highest <= 0 or function(0.0) <= 0 or function(highest) >= 0:
            raise ReferenceModelError(f"no resistor drop from 0 to {max(highest, 0):.3f} V gives "
                                      f"{target * 1e6:.3g} uA at tt 27 C")
        drop = brentq(function, 0.0, highest, xtol=1e-7)
        values = library.coefficients(reference.resistor_model, corner, temp)
    except lut.LutError as error:
        raise ReferenceModelError(f"{corner} {temp} C: {error}") from None

    resistance = drop / target
    length = round((resistance - values["end"]) / values["per_um"], 2)
    if length < kit.SHORTEST_RESISTOR:
        raise ReferenceModelError(f"{target * 1e6:.3g} uA needs {resistance:.0f} ohm of {reference.resistor_model}, "
                                  f"a length of {length:g} um, below the kit's least {kit.SHORTEST_RESISTOR} um")
    return length


def scaling(library, reference, vdd=None):
    """{(corner, temp): current over the current at tt 27 C} at every corner and row temperature."""
    length = resistor_length(library, reference)
    typical = current(library, reference, length, *TYPICAL, vdd)
    return {(corner, temp): current(library, reference, length, corner, temp, vdd) / typical
            for corner in library.corners for temp in library.temps}


def current_sigma(library, reference, length, corner, temp):
    """One-sigma spread of the reference current over its value, from the kit's mismatch cards, at a corner.

    The VT offsets of the two core devices and the mirror's current error, taken back to a gate offset through the
    unit's gm/ID, add in quadrature and fall across the resistor drop, divided by 1 + gmb/gm of the degenerated
    device, whose source rides on the drop. The resistor's own spread moves the current one for one.
    """
    point = solve(library, reference, length, corner, temp)
    process = library.corners[corner]["process"]

    def threshold(model, device_length, finger, fingers):
        return kit.mismatch(model, device_length, finger * fingers, fingers, process).vth0

    # Read the VT sigma of each device from the kit's cards, and the mirror's gm/ID at its diode
    try:
        unit = threshold(reference.core_model, reference.core_length, reference.core_finger, reference.unit_fingers)
        degenerated = threshold(reference.core_model, reference.core_length, reference.core_finger,
                                reference.degenerated_fingers)
        mirror = threshold(reference.mirror_model, reference.mirror_length, reference.mirror_finger,
                           reference.mirror_fingers)
        vsg = point.vsg_mirror
        gm_id_mirror = mirror_table(library, reference, corner, temp).at("gm_id", reference.mirror_length, vsg,
                                                                              vsg)
    except (kit.KitError, lut.LutError) as error:
        raise ReferenceModelError(f"{corner} {temp} C: {error}") from None

    # Refer the mirror's two-device current error to the core's gate, and add the resistor's spread
    mirror_error = gm_id_mirror * math.sqrt(2) * mirror
    core = math.sqrt(unit ** 2 + degenerated ** 2 + (mirror_error / point.gm_id_unit) ** 2) / point.drop
    try:
        resistor = kit.resistor_mismatch(reference.resistor_model, length)
    except kit.KitError as error:
        raise ReferenceModelError(str(error)) from None
    return math.hypot(core / (1 + point.body_degenerated), resistor)
