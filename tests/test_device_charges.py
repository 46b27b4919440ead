"""Charges of the pair's devices and the model's S11 against ngspice"""

import pytest
from conftest import ROOT, SIZES, TEMPLATES

from misgm import equations, kit, netlist, pair, rf, sizes, sizing, spice

CORNER, TEMP = "tt", 27
BENCHES = ROOT / "benches"
PARAMETERS = ("capbs", "capbd", "cgso", "cgdo", "cgs", "cgd", "csb", "cdb", "csg", "csd", "cdg", "cds")

# The pin's half P and its operating point, as the sizing's model names it
NODES = {"vdd": "vdd", "rfin": "inp", "gcg": "xdut.gcgp", "x": "xdut.xp", "gcas": "xdut.gcasp", "out": "outp",
         "ibbst": "ibbst"}


@pytest.fixture(scope="module")
def checked():
    return sizes.read(SIZES, TEMPLATES)


def charges(section, vgs, vds, vsb, corner, folder):
    """Physical capacitances of one device of the sizes file at one bias, from ngspice's .op."""
    model = section["model"]
    sign = -1 if model.startswith("pfet") else 1
    device = f"@m.x1.m{kit.PREFIX}{model}"
    lines = [f"Vg g 0 dc {sign * vgs:g}", f"Vd d 0 dc {sign * vds:g}", f"Vb b 0 dc {-sign * vsb:g}",
             f"X1 d g 0 b {netlist.fet(section)}", ".control", "op"]
    lines += [f"let q_{name} = {device}[{name}]" for name in PARAMETERS] + [f"print q_{name}" for name in PARAMETERS]
    deck = spice.header(corner, TEMP) + "\n".join(lines + [".endc", ".end"]) + "\n"
    found = spice.run(deck, folder, [f"q_{name}" for name in PARAMETERS])
    q = {name: found[f"q_{name}"] for name in PARAMETERS}
    return {"cgs": q["cgso"] - q["cgs"], "cgd": q["cgdo"] - q["cgd"], "csb": q["capbs"] - q["csb"],
            "cdb": q["capbd"] - q["cdb"], "csg": q["cgso"] - q["csg"], "csd": -q["csd"], "cdg": q["cgdo"] - q["cdg"],
            "cds": -q["cds"]}


# The CG's junctions carry 40 fingers' shared diffusions, the boost's an odd count, against the tables' 4
@pytest.mark.parametrize("role", ["cg", "cascode", "boost"])
def test_device_charges_match_ngspice(checked, library, typical, tmp_path, role):
    op = sizing.operating_point(checked, library, sizing.Context(library), sizing.Corner(CORNER, TEMP, 1.2))
    device = op.devices[role]
    simulated = charges(checked[role], device.vgs, device.vds, device.vsb, typical, tmp_path / role)
    scale = simulated["cgs"]
    for name, value in simulated.items():
        modelled = device.values[name]
        print(f"{role}: {name} table {modelled * 1e15:.3f} fF, ngspice {value * 1e15:.3f} fF")
        assert modelled == pytest.approx(value, rel=0.02, abs=0.01 * scale)


def test_s11_on_the_schematic_bias(checked, library, typical, rendered, tmp_path):
    """The model's worst S11 over the band at the schematic's own operating point, against the sp bench."""
    control = ["op"] + [f"let op_{name} = v({node})" for name, node in NODES.items()]
    control += [f"print op_{name}" for name in NODES]
    control += ["sp lin 61 0.4g 1.0g", "let s11_max_db = vecmax(db(s_1_1))", "print s11_max_db"]
    cells = [rendered / "lna.spice", rendered / "lna_bias.spice"]
    deck = spice.deck(BENCHES / "sp.sp", typical, TEMP, cells, {"dut.spice": rendered / "dut.spice"}, control)
    print(f"running .op and .sp of the schematic at {CORNER} {TEMP} C")
    figures = spice.run(deck, tmp_path / "sp", [f"op_{name}" for name in NODES] + ["s11_max_db"])

    half = sizing.half_from_op(checked, library, CORNER, TEMP, {name: figures[f"op_{name}"] for name in NODES})
    model = equations.Pair(half, pair.SOURCE_OHM)
    worst = max(rf.reflection_db(pair.BAND, [model.zin(frequency) for frequency in pair.BAND], pair.SOURCE_OHM))
    print(f"S11 worst over the band: model {worst:.3f} dB, sp bench {figures['s11_max_db']:.3f} dB")
    assert worst == pytest.approx(figures["s11_max_db"], abs=0.1)
