"""Reflection from impedance, through scikit-rf"""

import numpy as np
import skrf

from . import MisgmError


class RFError(MisgmError):
    """Frequencies or impedances that cannot form a one-port."""


def reflection(frequency_hz, impedance_ohm, z0=50.0):
    """Complex S11 at each frequency of a one-port with the given impedance, in a z0 system."""
    frequency = np.asarray(frequency_hz, dtype=float)
    impedance = np.asarray(impedance_ohm, dtype=complex)

    # Check the points
    if frequency.ndim != 1 or frequency.size == 0 or impedance.shape != frequency.shape:
        raise RFError(f"need one impedance a frequency, got {impedance.shape} and {frequency.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise RFError("a frequency or impedance is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RFError("frequencies must be positive and rising")
    if not z0 > 0:
        raise RFError(f"reference impedance must be positive, got {z0}")

    # Convert with scikit-rf
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), z0=z0)
    network.z = impedance.reshape(-1, 1, 1)
    return network.s[:, 0, 0]


def reflection_db(frequency_hz, impedance_ohm, z0=50.0):
    """|S11| in dB at each frequency; an exact match gives minus infinity."""
    magnitude = np.abs(reflection(frequency_hz, impedance_ohm, z0))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude)
