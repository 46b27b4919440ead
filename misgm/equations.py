"""Design equations of the common-gate noise-cancelling pair"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import MisgmError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SOURCE_KELVIN = 290.0


# Settling of the fixed-point loops: relative change per pass, and passes before giving up
TOLERANCE = 1e-10
PASSES = 100


class EquationError(MisgmError):
    """Values the equations cannot use."""


# Reference paper, Section 3, equations (1) to (4)

def zin_paper(gm, rds, zeq):
    """Equation (1): Zin = (1/gm)(1 + Zeq/rds)."""
    return (1 + zeq / rds) / gm


def boosting_factor(zeq, rds):
    """Equations (2) and (3): the input is matched when 1 + Zeq/rds equals x, with gm1,2 = x/R_inMatch."""
    return 1 + zeq / rds


def gm_for_x(x, source_ohm):
    """gm1,2 = x gm, where gm = 1/R_inMatch."""
    return x / source_ohm


def q_paper(omega, inductance, gm3):
    """Q = w L gm3."""
    return omega * inductance * gm3


def zeq_paper(gm3, q):
    """Equation (4): Zeq = (1 + Q^2)/gm3."""
    return (1 + q ** 2) / gm3


# Inter-cascode inductor with its loss

def inductor_resistance(omega, inductance, quality):
    """R = w L / Q_L."""
    return omega * inductance / quality


def q_lossy(omega, inductance, gm3, resistance):
    """Q = w L / (1/gm3 + R)."""
    return omega * inductance / (1 / gm3 + resistance)


def zeq_lmatch(omega, inductance, gm3, resistance):
    """Zeq = (1/gm3 + R)(1 + Q^2) at the resonance of the L-match."""
    return (1 / gm3 + resistance) * (1 + q_lossy(omega, inductance, gm3, resistance) ** 2)


def resonant_capacitance(omega, inductance, gm3, resistance):
    """Capacitance at node X that resonates with the parallel equivalent of the L branch."""
    q = q_lossy(omega, inductance, gm3, resistance)
    return 1 / (omega ** 2 * inductance * (1 + 1 / q ** 2))


def zeq_network(omega, y_x, inductance, resistance, y_cascode, c_y=0.0):
    """Zeq of the whole network at node X: its own admittance y_x beside the L branch into the cascode source."""
    branch = resistance + 1j * omega * inductance + 1 / (y_cascode + 1j * omega * c_y)
    return 1 / (y_x + 1 / branch)


# Devices and the half circuit

@dataclass
class Mos:
    """Small-signal values of one device at its operating point, in S, F and A^2/Hz.

    cgs and cgd are the gate's own capacitances. The source and drain take their charge from the gate and from each
    other through csg, csd, cdg and cds, which differ from cgs and cgd once the channel is pinched off; without them
    the device is taken as reciprocal.
    """

    gm: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    sid: float = 0.0
    csg: float = None
    csd: float = 0.0
    cdg: float = None
    cds: float = 0.0

    def __post_init__(self):
        if self.csg is None:
            self.csg = self.cgs
        if self.cdg is None:
            self.cdg = self.cgd

    @classmethod
    def from_values(cls, values, kelvin):
        """A device from a table's values at its size: gamma gives the drain noise."""
        sid = values["gamma"] * 4 * BOLTZMANN * kelvin * values["gm"]
        return cls(gm=values["gm"], gmb=values["gmb"], gds=values["gds"], cgs=values["cgs"], cgd=values["cgd"],
                   cgb=max(0.0, values["cgg"] - values["cgs"] - values["cgd"]), cdb=values["cdb"], csb=values["csb"],
                   sid=sid, csg=values["csg"], csd=values["csd"], cdg=values["cdg"], cds=values["cds"])

    @classmethod
    def from_table(cls, table, l, finger, fingers, vgs, vds, vsb=0.0):
        """A device of these fingers from a table, at its terminal voltages in magnitude."""
        return cls.from_values(table.device(l, vgs, vds, vsb, finger, fingers), table.kelvin)


@dataclass
class Half:
    """One half of the pair: CG (M1), cascode (M3), boost (M5), resistors and coupling capacitors.

    r_series is the input wiring between the pin and the CG source. l_int and r_int are the inter-cascode inductor
    of the x = 3 study; without it the cascode source is node X. r_gcg and r_gcas are the wiring from each coupling
    capacitor to its gates, and wiring holds the layout's capacitances as (net, "same" or "opposite", net or
    "ground", F); the nodal model alone takes these three in.
    """

    cg: Mos
    cascode: Mos
    boost: Mos
    r_in: float
    r_load: float
    c_load: float
    c_ccc: float
    c_cc: float
    r_gate_cg: float
    r_gate_cascode: float
    kelvin: float
    r_series: float = 0.0
    l_int: float = 0.0
    r_int: float = 0.0
    c_x: float = 0.0
    r_gcg: float = 0.0
    r_gcas: float = 0.0
    wiring: tuple = ()

    def __post_init__(self):
        for name in ("r_in", "r_load", "r_gate_cg", "r_gate_cascode", "kelvin"):
            if not getattr(self, name) > 0:
                raise EquationError(f"{name} must be positive, not {getattr(self, name)!r}")
        if min(self.r_series, self.l_int, self.r_int, self.c_x, self.r_gcg, self.r_gcas) < 0:
            raise EquationError("r_series, l_int, r_int, c_x, r_gcg and r_gcas cannot be negative")


# Settling loops

def settle(what, passes=PASSES):
    """Pass numbers of a fixed-point loop that must break once settled; EquationError when it never does."""
    yield from range(passes)
    raise EquationError(f"{what} did not settle to {TOLERANCE:g} within {passes} passes")


def settled(before, after):
    """True when no value moved by more than the tolerance, relative to its size."""
    return all(abs(new - old) <= TOLERANCE * max(abs(new), 1e-30) for old, new in zip(before, after))


# Gate dividers

def cg_divider(half, omega, x_ratio=0.0):
    """alpha: the CG gate follows -alpha times its own input through the CCC; x_ratio is vx/v at its drain."""
    m1 = half.cg
    total = 1j * omega * (half.c_ccc + m1.cgs + m1.cgd + m1.cgb) + 1 / half.r_gate_cg
    return 1j * omega * (half.c_ccc - m1.cgs - m1.cgd * x_ratio) / total


def cascode_divider(half, omega, source_ratio=0.0, out_ratio=0.0):
    """beta: the cascode gate follows -beta times the input through the CC; vy/v and vo/v bootstrap its Cgs and Cgd."""
    m3 = half.cascode
    total = 1j * omega * (half.c_cc + m3.cgs + m3.cgd + m3.cgb) + 1 / half.r_gate_cascode
    return 1j * omega * (half.c_cc - m3.cgs * source_ratio - m3.cgd * out_ratio) / total


# Closed forms of the half circuit

def load_impedance(half, omega):
    return 1 / (1 / half.r_load + 1j * omega * (half.c_load + half.cascode.cdb + half.cascode.cgd))


def cascode_source(half, omega):
    """T3 and G3 at the cascode source: its current into that node is T3 vg3 - G3 vy.

    The channel gives (gm3 vg3 - (gm3 + gmb3 + gds3) vy)/(1 + gds3 Z_L), Cgs3 gives jw Cgs3 (vg3 - vy), and Csb3 loads it.
    """
    m3, z_load = half.cascode, load_impedance(half, omega)
    scale = 1 + m3.gds * z_load
    t3 = m3.gm / scale + 1j * omega * m3.cgs
    g3 = (m3.gm + m3.gmb + m3.gds) / scale + 1j * omega * (m3.cgs + m3.csb)
    return t3, g3


def cascode_terms(half, omega):
    """T3 and G3 seen at X, through the inductor branch Z_b = R + jw L if there is one: each divided by 1 + G3 Z_b."""
    t3, g3 = cascode_source(half, omega)
    branch = half.r_int + 1j * omega * half.l_int
    return t3 / (1 + g3 * branch), g3 / (1 + g3 * branch)


def node_x_admittance(half, omega):
    """Y_X: node X to AC ground, apart from the CG channel and the cascode branch: capacitances and the boost's gds."""
    m1, m5 = half.cg, half.boost
    return m5.gds + 1j * omega * (m1.cdb + m1.cgd + m5.cdb + m5.cgd + half.c_x)


def input_capacitance(half, omega, alpha, beta):
    """Admittance at the pin other than the CG channel and the bias path: Csb, the bootstrapped Cgs, CCC and CC."""
    m1 = half.cg
    return 1j * omega * (m1.csb + m1.cgs * (1 + alpha) + half.c_ccc * (1 - alpha) + half.c_cc * (1 - beta))


def input_admittance(half, omega, beta=None):
    """Circuit form of the input admittance of a half, with its named terms.

    Y_in = 1/R_in + Y_C + G - gds1 (G_X - T3 beta) / D, with G = gm1 (1 + alpha) + gmb1 + gds1, G_X = G - jw Cgd1 alpha
    the drive that reaches X, and D = G3 + Y_X + gds1. Without the coupling terms this is the paper's gm/(1 + Zeq/rds)
    with Zeq = 1/(G3 + Y_X). The dividers alpha and beta depend on vx/v, vy/v and vo/v, so they are settled together.
    """
    m1, m3 = half.cg, half.cascode
    t3, g3 = cascode_terms(half, omega)
    t3_source, g3_source = cascode_source(half, omega)
    y_x = node_x_admittance(half, omega)
    d = g3 + y_x + m1.gds
    branch = half.r_int + 1j * omega * half.l_int
    z_load = load_impedance(half, omega)
    fixed = beta
    beta, x_ratio, source_ratio, out_ratio = (fixed or 0.0), 0.0, 0.0, 0.0
    for _ in settle("the gate dividers alpha and beta"):
        before = (x_ratio, beta)
        alpha = cg_divider(half, omega, x_ratio)
        drive = m1.gm * (1 + alpha) + m1.gmb + m1.gds
        drive_x = drive - 1j * omega * m1.cgd * alpha
        x_ratio = (drive_x - t3 * beta) / d
        source_ratio = (x_ratio - t3_source * beta * branch) / (1 + g3_source * branch)
        channel3 = (-m3.gm * beta - (m3.gm + m3.gmb + m3.gds) * source_ratio) / (1 + m3.gds * z_load)
        out_ratio = -z_load * channel3
        if fixed is None:
            beta = cascode_divider(half, omega, source_ratio, out_ratio)
        if settled(before, (x_ratio, beta)):
            break
    channel = drive - m1.gds * x_ratio
    terms = {"bias": 1 / half.r_in, "capacitance": input_capacitance(half, omega, alpha, beta), "channel": channel,
             "alpha": alpha, "beta": beta, "zeq": 1 / (g3 + y_x), "drive": drive, "drive_x": drive_x}
    return terms["bias"] + terms["capacitance"] + channel, terms


def conductance_form(half, omega):
    """Parallel resistance of a half from the real part of the circuit form."""
    admittance, _ = input_admittance(half, omega)
    return 1 / admittance.real


def series_form(half, omega):
    """Series Re(Zin): the parallel resistance with the input capacitance in parallel, R_p/(1 + (w R_p C_p)^2)."""
    admittance, _ = input_admittance(half, omega)
    r_parallel, c_parallel = 1 / admittance.real, admittance.imag / omega
    return r_parallel / (1 + (omega * r_parallel * c_parallel) ** 2)


def cancelling_beta(half, omega, source_ohm):
    """The cascode-gate drive beta that cancels the CG channel noise: beta T3 Y_X = G3 (Y_b + 1/R_s + jw Cgd1 alpha).

    Y_b is everything at the pin but the CG channel, and its CC term jw C_cc (1 - beta) moves with beta, so the
    condition is solved for beta with it. A real beta can meet it only where the result is real.
    """
    t3, g3 = cascode_terms(half, omega)
    coupling = 1j * omega * half.c_cc
    beta = None
    # alpha moves with beta through Cgd1, so the condition is met by a few passes
    for _ in settle("the cancelling beta"):
        before = beta
        _, terms = input_admittance(half, omega, beta)
        rest = terms["bias"] + input_capacitance(half, omega, terms["alpha"], 1.0) + terms["drive"] - terms["drive_x"]
        beta = g3 * (rest + coupling + 1 / source_ohm) / (t3 * node_x_admittance(half, omega) + g3 * coupling)
        if before is not None and settled((before,), (beta,)):
            return beta


def cancelling_residual(half, omega, source_ohm, beta=None):
    """Share of the CG channel noise current that reaches the output, against its share with the input held.

    rho = 1 - [T3 beta (Y_X + gds1) + G3 G_X](G3 + Y_X) / [G3 D (Y_in + 1/R_s)].
    """
    m1 = half.cg
    admittance, terms = input_admittance(half, omega, beta=beta)
    t3, g3 = cascode_terms(half, omega)
    y_x = node_x_admittance(half, omega)
    d = g3 + y_x + m1.gds
    numerator = (t3 * terms["beta"] * (y_x + m1.gds) + g3 * terms["drive_x"]) * (g3 + y_x)
    return 1 - numerator / (g3 * d * (admittance + 1 / source_ohm))


def gain_form(half, omega):
    """Differential voltage gain over the pins: Z_L [T3 beta (Y_X + gds1) + G3 G_X] / D."""
    m1 = half.cg
    _, terms = input_admittance(half, omega)
    t3, g3 = cascode_terms(half, omega)
    y_x = node_x_admittance(half, omega)
    d = g3 + y_x + m1.gds
    return load_impedance(half, omega) * (t3 * terms["beta"] * (y_x + m1.gds) + g3 * terms["drive_x"]) / d


def output_pole(half):
    """Hz of the output pole, R_L times the output capacitance."""
    capacitance = half.c_load + half.cascode.cdb + half.cascode.cgd
    return 1 / (2 * math.pi * half.r_load * capacitance)


def flatness_db(gains_db):
    """Largest minus smallest gain over the band."""
    if len(gains_db) < 2:
        raise EquationError("flatness needs the gain at two frequencies at least")
    return max(gains_db) - min(gains_db)


def noise_figure_db(excess):
    """NF from F - 1."""
    if excess < 0:
        raise EquationError(f"F - 1 cannot be negative ({excess:g})")
    return 10 * math.log10(1 + excess)


# Nodal model of the pair, both halves and the balun, as the benches drive it

SIDES = ("p", "n")


@dataclass
class Pair:
    """Both halves of the pair behind an ideal 1:1.41 balun and a source of source_ohm at 290 K."""

    half: Half
    source_ohm: float = 50.0
    nodes: list = field(init=False)

    def __post_init__(self):
        names = ["g1", "x", "g3", "o"]
        for name, value in (("y", self.half.l_int), ("s", self.half.r_series), ("gi", self.half.r_gcg),
                            ("ci", self.half.r_gcas)):
            if value:
                names.append(name)
        self.nodes = [f"{name}_{side}" for side in SIDES for name in names]

    def node(self, name, side):
        """Index of a node: 0 and 1 are the pins, None is AC ground; y, s, gi and ci fold into x, the pin, g1 and g3
        when absent."""
        folds = {"y": ("x", self.half.l_int), "s": ("pin", self.half.r_series), "gi": ("g1", self.half.r_gcg),
                 "ci": ("g3", self.half.r_gcas)}
        if name in folds and not folds[name][1]:
            name = folds[name][0]
        if name == "ground":
            return None
        if name == "pin":
            return SIDES.index(side)
        return 2 + self.nodes.index(f"{name}_{side}")

    def elements(self, omega):
        """Admittances (a, b, y), transconductances (out+, out-, in+, in-, g) and noise sources (a, b, S, label)."""
        h, admittances, sources, noises = self.half, [], [], []
        kt4 = 4 * BOLTZMANN * h.kelvin
        for side, other in (("p", "n"), ("n", "p")):
            pin, s, x, y = (self.node(name, side) for name in ("pin", "s", "x", "y"))
            g1, g3, o, gi, ci = (self.node(name, side) for name in ("g1", "g3", "o", "gi", "ci"))
            opposite = self.node("pin", other)

            # Resistors, load capacitance and coupling capacitors
            admittances += [(pin, None, 1 / h.r_in), (o, None, 1 / h.r_load + 1j * omega * h.c_load),
                            (opposite, g1, 1j * omega * h.c_ccc), (g1, None, 1 / h.r_gate_cg),
                            (opposite, g3, 1j * omega * h.c_cc), (g3, None, 1 / h.r_gate_cascode)]
            noises += [(pin, None, kt4 / h.r_in, "input resistor"), (o, None, kt4 / h.r_load, "load"),
                       (g1, None, kt4 / h.r_gate_cg, "gate bias resistors"),
                       (g3, None, kt4 / h.r_gate_cascode, "gate bias resistors")]
            if np.any(h.r_series):
                admittances.append((pin, s, 1 / h.r_series))
                noises.append((pin, s, kt4 / h.r_series, "input wiring"))
            if h.l_int:
                branch = 1 / (h.r_int + 1j * omega * h.l_int)
                admittances.append((x, y, branch))
                noises.append((x, y, kt4 * h.r_int * abs(branch) ** 2, "inductor"))
            if h.c_x:
                admittances.append((x, None, 1j * omega * h.c_x))

            # Wiring from the layout: gate feeds and the capacitances between nets
            for resistance, outer, inner, label in ((h.r_gcg, g1, gi, "CG gate wiring"),
                                                    (h.r_gcas, g3, ci, "cascode gate wiring")):
                if np.any(resistance):
                    admittances.append((outer, inner, 1 / resistance))
                    noises.append((outer, inner, kt4 / resistance, label))
            for net, relation, target, farads in h.wiring:
                admittances.append((self.node(net, side), self.node(target, side if relation == "same" else other),
                                    1j * omega * farads))

            # Transistors: CG from X to the source, cascode from the output to its source, boost from X to VDD
            for device, drain, gate, source, label in ((h.cg, x, gi, s, "CG"), (h.cascode, o, ci, y, "cascode"),
                                                       (h.boost, x, None, None, "boost")):
                sources += [(drain, source, gate, source, device.gm), (drain, source, None, source, device.gmb)]

                # Take the source and drain rows of the charge model past the gate's own cgs and cgd
                # The body is AC ground, so each row's remainder returns through it.
                sources += [(source, None, source, gate, 1j * omega * (device.csg - device.cgs)),
                            (source, None, source, drain, 1j * omega * device.csd),
                            (drain, None, drain, gate, 1j * omega * (device.cdg - device.cgd)),
                            (drain, None, drain, source, 1j * omega * device.cds)]
                admittances += [(drain, source, device.gds), (gate, source, 1j * omega * device.cgs),
                                (gate, drain, 1j * omega * device.cgd), (gate, None, 1j * omega * device.cgb),
                                (source, None, 1j * omega * device.csb), (drain, None, 1j * omega * device.cdb)]
                noises.append((drain, source, device.sid, label))
        return admittances, sources, noises

    def solve(self, omega, injection=None):
        """Node voltages for a 1 V source, or for a 1 A current from node a to node b with the source at zero."""
        admittances, sources, _ = self.elements(omega)
        size = 2 + len(self.nodes)
        matrix = np.zeros((size, size), complex)
        for a, b, y in admittances:
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if i is not None and j is not None:
                    matrix[i, j] += sign * y
        for out_plus, out_minus, in_plus, in_minus, g in sources:
            for i, j, sign in ((out_plus, in_plus, 1), (out_plus, in_minus, -1), (out_minus, in_plus, -1),
                               (out_minus, in_minus, 1)):
                if i is not None and j is not None:
                    matrix[i, j] += sign * g
        current = np.zeros(size, complex)
        if injection is not None:
            a, b = injection
            if a is not None:
                current[a] -= 1
            if b is not None:
                current[b] += 1

        # Unknowns: v on pin P (pin N is -v) and the inner nodes; the balun adds one equation
        tie = np.zeros((size, size - 1), complex)
        tie[0, 0], tie[1, 0] = 1, -1
        tie[2:, 1:] = np.eye(size - 2)
        reduced = matrix @ tie
        root = math.sqrt(2)
        balun = (reduced[0] - reduced[1]) / root
        balun[0] += root / self.source_ohm
        source = 0.0 if injection is not None else 1.0
        system = np.vstack([balun, reduced[2:]])
        right = np.concatenate([[source / self.source_ohm + (current[0] - current[1]) / root], current[2:]])
        unknown = np.linalg.solve(system, right)
        voltages = tie @ unknown
        pin_current = (matrix @ voltages)[0] - current[0]
        return voltages, pin_current

    def output(self, voltages):
        return voltages[self.node("o", "p")] - voltages[self.node("o", "n")]

    def zin(self, frequency):
        """Series input impedance of a half at its pin, as the ac bench reads it."""
        voltages, pin_current = self.solve(2 * math.pi * frequency)
        return voltages[0] / pin_current

    def gain(self, frequency):
        """Differential output over differential input at the pins."""
        voltages, _ = self.solve(2 * math.pi * frequency)
        return self.output(voltages) / (voltages[0] - voltages[1])

    def noise(self, frequency):
        """F - 1 at the source and each contributor's share of it, by label."""
        omega = 2 * math.pi * frequency
        voltages, _ = self.solve(omega)
        source_gain = abs(self.output(voltages))
        _, _, noises = self.elements(omega)
        shares = {}
        for a, b, density, label in noises:
            response, _ = self.solve(omega, (a, b))
            shares[label] = shares.get(label, 0.0) + abs(self.output(response)) ** 2 * density
        reference = 4 * BOLTZMANN * SOURCE_KELVIN * self.source_ohm * source_gain ** 2
        shares = {label: value / reference for label, value in shares.items()}
        return sum(shares.values()), shares

    def without(self, **changes):
        """The same pair with some values of the half changed."""
        return Pair(replace(self.half, **changes), self.source_ohm)
