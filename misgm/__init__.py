"""misgm: gm/ID and design-equation sizing for low-power RF front ends on SKY130."""


class MisgmError(ValueError):
    """An input, table or result that misgm refuses; every misgm error derives from it."""
