"""S11 from the ac bench's impedance through scikit-rf, against the sp bench"""

import math
from pathlib import Path

import numpy as np
import pytest
from conftest import BENCHES

from misgm import rf, spice

CASES = Path(__file__).parent / "cases" / "loads"
PORT_OHM = 50
BLOCK_FARAD = 10e-9
POINTS = "lin 61 0.4g 1.0g"
TOLERANCE_GAMMA = 1e-3
TOLERANCE_DB = 0.1

# Impedance at the balun port: the balun shows the port one half plus its DC block
IMPEDANCE = ["let zb = v(bal) / ((v(src) - v(bal)) / 50)", "let zb_re = real(zb)", "let zb_im = imag(zb)",
             "set wr_singlescale", "set wr_vecnames", "wrdata zin.txt zb_re zb_im"]
REFLECTION = ["let s_re = real(s_1_1)", "let s_im = imag(s_1_1)",
              "set wr_singlescale", "set wr_vecnames", "wrdata s11.txt s_re s_im"]


def impedance_run(folder, corner, cells, includes):
    deck = spice.deck(BENCHES / "ac.sp", corner, 27, cells, includes, control=[f"ac {POINTS}"] + IMPEDANCE)
    spice.run(deck, folder)
    table = spice.columns(folder / "zin.txt", ["frequency", "zb_re", "zb_im"])
    return np.array(table["frequency"]), np.array(table["zb_re"]) + 1j * np.array(table["zb_im"])


def reflection_run(folder, corner, cells, includes):
    deck = spice.deck(BENCHES / "sp.sp", corner, 27, cells, includes, control=[f"sp {POINTS}"] + REFLECTION)
    spice.run(deck, folder)
    table = spice.columns(folder / "s11.txt", ["frequency", "s_re", "s_im"])
    return np.array(table["frequency"]), np.array(table["s_re"]) + 1j * np.array(table["s_im"])


# Check the conversion on known loads
@pytest.mark.parametrize("half_ohm, farad", [(50, 0), (100, 0), (25, 0), (50, 2e-12)])
def test_known_loads(tmp_path, half_ohm, farad):
    caps = f"Cp inp 0 {farad:g}\nCn inn 0 {farad:g}" if farad else "* none"
    dut = tmp_path / "dut.spice"
    dut.write_text((CASES / "dut.spice").read_text().replace("{{R}}", str(half_ohm)).replace("{{CAPS}}", caps))
    ideal = {"name": "ideal", "vdd": 1.2}
    includes = {"dut.spice": dut}
    frequency, impedance = impedance_run(tmp_path / "ac", ideal, [], includes)
    sp_frequency, sp_gamma = reflection_run(tmp_path / "sp", ideal, [], includes)

    # Reflect the load and its DC block in closed form, as the balun maps one half to the port
    omega = 2 * math.pi * frequency
    load = half_ohm / (1 + 1j * omega * half_ohm * farad)
    hand_impedance = load + 1 / (1j * omega * BLOCK_FARAD)
    hand = (hand_impedance - PORT_OHM) / (hand_impedance + PORT_OHM)

    gamma = rf.reflection(frequency, impedance, PORT_OHM)
    print(f"{half_ohm} ohm, {farad:g} F: at 0.4 GHz hand {hand[0]:.4f}, scikit-rf {gamma[0]:.4f}, "
          f"sp {sp_gamma[0]:.4f}")
    assert np.allclose(sp_frequency, frequency)
    assert np.max(np.abs(gamma - hand)) < TOLERANCE_GAMMA
    assert np.max(np.abs(sp_gamma - hand)) < TOLERANCE_GAMMA


# Cross-check S11 of the pair
def test_pair_s11_from_impedance_matches_sp(tmp_path, rendered, typical):
    cells, includes = [rendered / "lna.spice"], {"dut.spice": rendered / "dut.spice"}
    frequency, impedance = impedance_run(tmp_path / "ac", typical, cells, includes)
    sp_frequency, sp_gamma = reflection_run(tmp_path / "sp", typical, cells, includes)
    converted = rf.reflection_db(frequency, impedance, PORT_OHM)
    simulated = 20 * np.log10(np.abs(sp_gamma))
    error = np.abs(converted - simulated)
    print(f"tt 27 C: S11 worst {converted.max():.3f} dB from Zin, {simulated.max():.3f} dB from sp; "
          f"largest gap {error.max():.4f} dB at {frequency[error.argmax()] / 1e9:.2f} GHz")
    assert np.allclose(sp_frequency, frequency)
    assert error.max() < TOLERANCE_DB


# Refuse what is not a one-port
@pytest.mark.parametrize("frequency, impedance, z0", [
    ([1e9, 2e9], [50], 50),
    ([1e9, 2e9], [50, float("nan")], 50),
    ([2e9, 1e9], [50, 50], 50),
    ([0.0, 1e9], [50, 50], 50),
    ([1e9], [50], 0),
    ([], [], 50),
])
def test_reflection_refuses_bad_points(frequency, impedance, z0):
    with pytest.raises(rf.RFError):
        rf.reflection(frequency, impedance, z0)


def test_reflection_signs():
    # A factor of 2 or a swapped sign would move these far past the tolerance
    gamma = rf.reflection([1e9, 2e9, 3e9], [100, 25, 50], 50)
    assert np.allclose(gamma, [1 / 3, -1 / 3, 0])


# Read wrdata files
def test_columns_refuse_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.columns(tmp_path / "none.txt", ["frequency"])
    path = tmp_path / "z.txt"
    path.write_text(" frequency zb_re\n 1e9 50\n")
    with pytest.raises(spice.SpiceError, match="holds no zb_im"):
        spice.columns(path, ["frequency", "zb_re", "zb_im"])
    path.write_text(" frequency zb_re\n 1e9 5O\n")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.columns(path, ["frequency", "zb_re"])
    path.write_text(" frequency zb_re\n 1e9\n")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.columns(path, ["frequency", "zb_re"])
    path.write_text(" frequency zb_re\n 1e9 50\n 2e9 60\n")
    assert spice.columns(path, ["zb_re"]) == {"zb_re": [50.0, 60.0]}
