"""Hand checks of the LNA pair at the typical corner"""

import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from misgm import kit, netlist, spice

BENCHES = kit.ROOT / "benches"
TEMP = 27
SPOT = 0.9e9
PORT_OHM = 50
LOAD_FARAD = 100e-15

# Devices of half P that the gain formula reads
CG, CASCODE, LOAD = "xm1p", "xm3p", "xrlp"
SMALL_SIGNAL = ("gm", "gmbs", "gds", "cdd", "cgdo", "capbd")


def control(*lines):
    return ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def bench_text(bench, rendered, own_control=True):
    """A bench deck on the rendered bias currents, with or without its own control block."""
    text = spice.bench(BENCHES / f"{bench}.sp", {"bias.spice": rendered / "benches" / "bias.spice"})
    return text if own_control else text[:text.index(".control")]


def instances(cell):
    """Name, nodes and model of every instance line of the cell."""
    found = []
    for line in cell.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            model = next(index for index, word in enumerate(words) if word.startswith(kit.PREFIX))
            found.append((words[0].lower(), words[1:model], words[model][len(kit.PREFIX):]))
    return found


def vss_currents(cell, bench):
    """ngspice expressions of the DC currents that flow into VSS through the cell and the bench sources."""
    expressions = []
    for line in bench.splitlines():
        words = line.lower().split()
        if words and words[0].startswith("i"):
            for node, sign in zip(words[1:3], ("-", "")):
                if node == "vss":
                    expressions.append(f"{sign}@{words[0]}[dc]")
    for name, nodes, model in instances(cell):
        if model.startswith("res_"):
            # Every kit resistor ends in the body element rbody, which runs from the inner node to r1
            for node, sign in zip(nodes[:2], ("-", "")):
                if node == "VSS":
                    expressions.append(f"{sign}@r.xdut.{name}.x0.rbody[i]")
        elif model.startswith("nfet_"):
            for node, sign in zip(nodes[:3:2], ("-", "")):
                if node == "VSS":
                    expressions.append(f"{sign}@m.xdut.{name}.m{kit.PREFIX}{model}[id]")
        elif model.startswith("pfet_"):
            assert "VSS" not in nodes[:3], f"{name} conducts into VSS, which this check does not sum"
    return expressions


@pytest.fixture(scope="module")
def runs(tmp_path_factory, rendered, typical):
    """The four runs of the module, two at a time."""
    cell_path = rendered / "cells" / "lna.spice"
    cell = cell_path.read_text()
    sizes = netlist.read_sizes()
    top = spice.header(typical["process"], TEMP, typical["vdd"]) + f".include {cell_path}\n"

    # Build the operating point readout
    readout = ["op", "let v_supply = v(vdd)", "let v_out = v(outp)", f"let i_load = @r.xdut.{LOAD}.x0.rbody[i]"]
    for role, name in (("cg", CG), ("cascode", CASCODE)):
        device = f"@m.xdut.{name}.m{kit.PREFIX}{sizes[role]['model']}"
        readout += [f"let {quantity}_{role} = {device}[{quantity}]" for quantity in SMALL_SIGNAL]
    into_vss = vss_currents(cell, bench_text("op", rendered, own_control=False))
    readout += [f"let i_vss = {' + '.join(into_vss)}",
                "print v_supply v_out i_load i_vss " + " ".join(
                    f"{quantity}_{role}" for role in ("cg", "cascode") for quantity in SMALL_SIGNAL)]

    # Build the S11 and input impedance readout
    reflection = [f"sp lin 1 {SPOT:g} {SPOT:g}", "let s11_re = real(s_1_1)", "let s11_im = imag(s_1_1)",
                  "print s11_re s11_im", f"ac lin 1 {SPOT:g} {SPOT:g}",
                  "let zhalf = v(inp) / i(v.xbal.vp)", "let zblock = (v(bp) - v(inp)) / i(v.xbal.vp)",
                  "let zhalf_re = real(zhalf)", "let zhalf_im = imag(zhalf)",
                  "let zblock_re = real(zblock)", "let zblock_im = imag(zblock)",
                  "print zhalf_re zhalf_im zblock_re zblock_im"]

    decks = {
        "ac": top + bench_text("ac", rendered),
        "op": top + bench_text("op", rendered),
        "readout": top + bench_text("op", rendered, own_control=False) + control(*readout),
        "reflection": top + bench_text("sp", rendered, own_control=False) + control(*reflection),
    }
    print(f"VSS currents summed: {', '.join(into_vss)}")
    pool = ThreadPoolExecutor(max_workers=2)
    futures = {name: pool.submit(spice.run, deck, tmp_path_factory.mktemp(name)) for name, deck in decks.items()}
    yield futures
    pool.shutdown(cancel_futures=True)


def test_s11_from_impedance(runs):
    sp = runs["reflection"].result()
    simulated = 20 * math.log10(abs(complex(sp["s11_re"], sp["s11_im"])))

    # Reflect the port off one half, since the balun shows it exactly one half in differential drive
    impedance = complex(sp["zhalf_re"], sp["zhalf_im"]) + complex(sp["zblock_re"], sp["zblock_im"])
    hand = 20 * math.log10(abs((impedance - PORT_OHM) / (impedance + PORT_OHM)))
    print(f"S11 at 0.9 GHz: .sp {simulated:.3f} dB, from {impedance:.2f} ohm at the balun {hand:.3f} dB, "
          f"error {simulated - hand:+.3f} dB")
    assert simulated == pytest.approx(hand, abs=0.5)


def hand_gain(point, frequency):
    """Gain of one half and the load resistance, from the operating point."""
    load_ohm = (point["v_supply"] - point["v_out"]) / point["i_load"]

    # Add the overlap and junction parts, which the BSIM4 cdd of ngspice leaves out
    drain_farad = point["cdd_cascode"] + point["cgdo_cascode"] + point["capbd_cascode"]
    load = 1 / load_ohm + 2j * math.pi * frequency * (LOAD_FARAD + drain_farad)

    cascode = point["gm_cascode"] + point["gmbs_cascode"] + point["gds_cascode"]
    drive = 2 * point["gm_cg"] + point["gmbs_cg"] + point["gds_cg"] * (1 + point["gm_cascode"] / cascode)
    return abs(drive / (load + point["gds_cg"] * (point["gds_cascode"] + load) / cascode)), load_ohm


def test_gain_from_operating_point(runs):
    """Differential gain at 0.9 GHz from ac.sp against a hand formula on the operating point of half P.

    Each half is a common-gate stage whose gate and cascode gate are driven from the opposite input,
    so the CG device sees twice the input across its gate and source. Its signal current, 2 gm plus
    gmb times the input, flows through the cascode into the load admittance YL, which is 1/RL plus
    j omega times the 100 fF load and the cascode's drain capacitance. RL is the load's DC voltage
    over its DC current. The gds of both devices are kept by solving the node equations at the
    cascode source and at the output exactly, which gives

        gain = (2 gm1 + gmb1 + gds1 (1 + gm3 / G3)) / (YL + gds1 (gds3 + YL) / G3)

    with G3 = gm3 + gmb3 + gds3, 1 for the CG device and 3 for the cascode. The gain of one half
    equals the differential gain.
    """
    simulated = runs["ac"].result()["gain_db"]
    gain, load_ohm = hand_gain(runs["readout"].result(), SPOT)
    hand = 20 * math.log10(gain)
    print(f"gain at 0.9 GHz: ac.sp {simulated:.3f} dB, hand {hand:.3f} dB with RL = {load_ohm:.1f} ohm, "
          f"error {simulated - hand:+.3f} dB")

    # Allow 2 dB, because the formula leaves out the capacitive dividers at both gates and the cascode
    # source node, which make it read about 1 dB high. A factor of 2 is 6 dB.
    assert simulated == pytest.approx(hand, abs=2.0)


def test_supply_current_by_kcl(runs):
    idd = runs["op"].result()["idd_ua"]
    into_vss = runs["readout"].result()["i_vss"] * 1e6
    print(f"supply current: op.sp {idd:.2f} uA, into VSS {into_vss:.2f} uA, "
          f"error {100 * (idd - into_vss) / into_vss:+.3f} %")
    assert idd == pytest.approx(into_vss, rel=0.01)
