"""Pelgrom estimates of drain-current mismatch"""

import math

from . import MisgmError


class MismatchError(MisgmError):
    """A gm/ID or a device mismatch that an estimate cannot use."""


def check_sigma(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise MismatchError(f"{what} must be a finite number of at least 0, not {value!r}")
    return float(value)


def current_sigma(gm_id, mismatch):
    """One-sigma relative spread of one device's drain current at this gm/ID (1/V).

    The threshold term is gm/ID times sigma(VT). The current factor term is the relative spread of toxe,
    since beta scales with Cox. mismatch is a kit.Mismatch.
    """
    if check_sigma(gm_id, "gm/ID") == 0:
        raise MismatchError("gm/ID must be positive")
    try:
        threshold, oxide = mismatch.vth0, mismatch.toxe
    except AttributeError:
        raise MismatchError(f"{mismatch!r} is not a device mismatch") from None
    threshold = check_sigma(threshold, "sigma(vth0)")
    oxide = check_sigma(oxide, "sigma(toxe)")
    return math.hypot(gm_id * threshold, oxide)


def pair_sigma(gm_id, first, second):
    """One-sigma relative spread of the current ratio of two devices at the same gm/ID, as in a mirror.

    The two devices vary independently, so their spreads add in quadrature.
    """
    return math.hypot(current_sigma(gm_id, first), current_sigma(gm_id, second))
