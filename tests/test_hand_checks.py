"""Hand checks of the LNA pair at the typical corner"""

import math
from concurrent.futures import ThreadPoolExecutor

import pytest
from conftest import BENCHES, SIZES, TEMPLATES

from misgm import kit, sizes, spice

TEMP = 27
SPOT = 0.9e9
PORT_OHM = 50
LOAD_FARAD = 100e-15

# Devices of half P that the gain formula reads
CG, CASCODE, LOAD = "xm1p", "xm3p", "xrlp"
SMALL_SIGNAL = ("gm", "gmbs", "gds", "cdd", "cgdo", "capbd")


@pytest.fixture(scope="module")
def checked():
    return sizes.read(SIZES, TEMPLATES)


@pytest.fixture(scope="module")
def runs(tmp_path_factory, rendered, typical, checked):
    """The four runs of the module, two at a time."""
    cells, includes = [rendered / "lna.spice"], {"dut.spice": rendered / "dut.spice"}

    # Build the operating point readout
    readout = ["op", "let v_supply = v(vdd)", "let v_out = v(outp)", f"let i_load = @r.xdut.{LOAD}.x0.rbody[i]",
               f"let id_cg = @m.xdut.{CG}.m{kit.PREFIX}{checked['cg']['model']}[id]",
               f"let i_reference = @m.xbias.xmn1.m{kit.PREFIX}{checked['reference_unit']['model']}[id]"]
    for role, name in (("cg", CG), ("cascode", CASCODE)):
        device = f"@m.xdut.{name}.m{kit.PREFIX}{checked[role]['model']}"
        readout += [f"let {quantity}_{role} = {device}[{quantity}]" for quantity in SMALL_SIGNAL]
    readout.append("print v_supply v_out i_load id_cg i_reference " + " ".join(
        f"{quantity}_{role}" for role in ("cg", "cascode") for quantity in SMALL_SIGNAL))

    # Build the S11 and input impedance readout
    reflection = [f"sp lin 1 {SPOT:g} {SPOT:g}", "let s11_re = real(s_1_1)", "let s11_im = imag(s_1_1)",
                  "print s11_re s11_im", f"ac lin 1 {SPOT:g} {SPOT:g}",
                  "let zhalf = v(inp) / i(v.xbal.vp)", "let zblock = (v(bp) - v(inp)) / i(v.xbal.vp)",
                  "let zhalf_re = real(zhalf)", "let zhalf_im = imag(zhalf)",
                  "let zblock_re = real(zblock)", "let zblock_im = imag(zblock)",
                  "print zhalf_re zhalf_im zblock_re zblock_im"]

    decks = {
        "ac": spice.deck(BENCHES / "ac.sp", typical, TEMP, cells, includes),
        "op": spice.deck(BENCHES / "op.sp", typical, TEMP, cells, includes),
        "readout": spice.deck(BENCHES / "op.sp", typical, TEMP, cells, includes, control=readout),
        "reflection": spice.deck(BENCHES / "sp.sp", typical, TEMP, cells, includes, control=reflection),
    }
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


def test_supply_current_from_mirror_ratios(runs, checked):
    """Supply current of op.sp against the CG devices' current and the bias block's copies by their widths.

    Each half draws its CG current from VDD through its load and boost source, since every CG microamp leaves
    through the input resistor. The bias block draws its reference twice in the core, once in the distribution
    diode, and again in each copy by the copy's width over its diode's.
    """
    idd = runs["op"].result()["idd_ua"]
    found = runs["readout"].result()
    reference, cg = found["i_reference"] * 1e6, found["id_cg"] * 1e6

    def width(name):
        return checked[name]["w"] * checked[name]["nf"]

    copies = width("cg_feed") / width("reference_mirror") + 3
    copies += (width("boost_sink") + width("cascode_sink")) / width("reference_unit")
    hand = 2 * cg + copies * reference
    print(f"supply current: op.sp {idd:.2f} uA, hand {hand:.2f} uA from {cg:.2f} uA a CG device and "
          f"{copies:.2f} copies of the {reference:.3f} uA reference, op over hand {idd / hand:.3f}")

    # Expect op.sp within a few percent of the hand figure: the copies run at their own VDS and the start-up
    # pull-up adds about 0.3 uA. Half or twice the hand figure fails.
    assert 0.95 * hand < idd <= 1.05 * hand
