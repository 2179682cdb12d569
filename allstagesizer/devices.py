# Kit devices and their size rules

import math
from dataclasses import dataclass

from .layout.tech import KitError, kit_rule

KITS = ("ihp-sg13g2",)

# IHP SG13G2 figures used by the estimates
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
MIM_LARGEST_F = 8e-12
RPPD_OHM_PER_SQUARE = 260.0
RPPD_HEAD_OHM_UM = 35.0
RPPD_KAPPA = 1.85
RPPD_BEND_SPACE_UM = 0.18
GRID_UM = 0.005

# Most units of one capacitor. This is the generator's own bound against a typo, not a kit rule.
MIM_MOST_UNITS = 100

# Activ of the nmos PCell along its fingers
MOS_END_UM = 0.34
MOS_BETWEEN_UM = 0.38

# The layout's MOS block from the PCell's Activ to the outer Activ edge of its guard ring.
# The layout refuses a block that outgrows these.
BLOCK_SIDE_UM = 1.65
BLOCK_BELOW_UM = 2.85
BLOCK_ABOVE_UM = 2.30

# The isolbox PCell's n-well ring width (its wellwidth), which the kit's isolbox model also assumes,
# and how far the PCell's nBuLay reaches from the opening into that ring
ISOLBOX_RING_UM = 1.05
ISOLBOX_BURIED_UM = 0.65

# Rules that keep the guard ring's Activ off the n-well ring, and the nBuLay enclosure of that Activ
ISOLBOX_SPACE_RULES = ("NW.f", "nmosi.c")
ISOLBOX_ENCLOSURE_RULE = "nmosi.b"


class SizeError(ValueError):
    """A size or kit that the generator refuses."""


def check_kit(kit):
    if kit not in KITS:
        raise SizeError(f"unknown kit {kit!r}, the known kits are {', '.join(KITS)}")


def _on_grid(value, step):
    ratio = value / step
    return math.isfinite(ratio) and abs(ratio - round(ratio)) < 1e-6


def _positive(what, name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise SizeError(f"{what}: {name} must be a number, not {value!r}")
    try:
        finite = math.isfinite(value)
    except OverflowError:
        raise SizeError(f"{what}: {name} is too large to be a size") from None
    if not finite:
        raise SizeError(f"{what}: {name} must be a finite number, not {value}")
    if not value > 0:
        raise SizeError(f"{what}: {name} must be positive, not {value}")


@dataclass(frozen=True)
class Mosfet:
    """A multi-finger sg13_lv_nmos. Width is per finger."""

    finger_width_um: float
    length_um: float
    fingers: int
    model: str = "sg13_lv_nmos"

    def check(self, what):
        _positive(what, "finger_width_um", self.finger_width_um)
        _positive(what, "length_um", self.length_um)
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 1:
            raise SizeError(f"{what}: fingers must be a whole number of 1 or more, not {self.fingers!r}")

        # The PCell draws no contacts on a finger under 0.3 um or off the 10 nm grid
        if self.finger_width_um < 0.3 - 1e-9:
            raise SizeError(f"{what}: finger width {self.finger_width_um} um is under 0.3 um")
        if not _on_grid(self.finger_width_um, 0.01):
            raise SizeError(f"{what}: finger width {self.finger_width_um} um is off the 10 nm grid")
        if self.length_um < 0.13 - 1e-9:
            raise SizeError(f"{what}: length {self.length_um} um is under 0.13 um")
        if not _on_grid(self.length_um, GRID_UM):
            raise SizeError(f"{what}: length {self.length_um} um is off the 5 nm grid")
        if self.fingers > 100:
            raise SizeError(f"{what}: {self.fingers} fingers is more than the PCell's 100")

    @property
    def width_um(self):
        return round(self.finger_width_um * self.fingers, 6)

    @property
    def activ_length_um(self):
        """Length of the PCell's Activ across the fingers: end diffusions of 0.34 um and 0.38 um between fingers."""
        return round(self.fingers * self.length_um + 2 * MOS_END_UM + (self.fingers - 1) * MOS_BETWEEN_UM, 6)

    def spice(self, rf=True):
        # The kit's RF model adds the gate resistance and the non-quasi-static network, which matter at 2.45 GHz
        return f"w={self.width_um:g}u l={self.length_um:g}u ng={self.fingers} rfmode={int(rf)}"


@dataclass(frozen=True)
class MimCapacitor:
    """A cap_cmim, drawn as a number of equal units in parallel."""

    width_um: float
    length_um: float
    units: int = 1
    model: str = "cap_cmim"

    def check(self, what):
        _positive(what, "width_um", self.width_um)
        _positive(what, "length_um", self.length_um)
        if not isinstance(self.units, int) or isinstance(self.units, bool) or not 1 <= self.units <= MIM_MOST_UNITS:
            raise SizeError(f"{what}: units must be a whole number from 1 to {MIM_MOST_UNITS}, not {self.units!r}")
        for name, value in (("width", self.width_um), ("length", self.length_um)):
            if value < 1.14 - 1e-9:
                raise SizeError(f"{what}: {name} {value} um is under the MIM minimum of 1.14 um")
            if not _on_grid(value, GRID_UM):
                raise SizeError(f"{what}: {name} {value} um is off the 5 nm grid")
        if self.unit_farad > MIM_LARGEST_F:
            raise SizeError(f"{what}: one unit of {self.unit_farad * 1e12:.4g} pF is above the PCell's 8 pF; use more units")

    @property
    def unit_farad(self):
        area = self.width_um * self.length_um
        return area * MIM_AREA_F_PER_UM2 + 2 * (self.width_um + self.length_um) * MIM_PERIMETER_F_PER_UM

    @property
    def farad(self):
        return self.units * self.unit_farad

    def spice(self):
        return f"w={self.width_um:g}u l={self.length_um:g}u"


@dataclass(frozen=True)
class RppdResistor:
    """An rppd poly resistor folded into bends + 1 equal segments. Length is per segment, as the PCell's l."""

    width_um: float
    length_um: float
    bends: int = 0
    model: str = "rppd"

    def check(self, what):
        _positive(what, "width_um", self.width_um)
        _positive(what, "length_um", self.length_um)
        for name, value in (("width", self.width_um), ("length", self.length_um)):
            if value < 0.5 - 1e-9:
                raise SizeError(f"{what}: {name} {value} um is under the rppd minimum of 0.5 um")
            if not _on_grid(value, GRID_UM):
                raise SizeError(f"{what}: {name} {value} um is off the 5 nm grid")
        if not isinstance(self.bends, int) or isinstance(self.bends, bool) or not 0 <= self.bends <= 100:
            raise SizeError(f"{what}: bends must be a whole number from 0 to 100, not {self.bends!r}")

    @property
    def body_length_um(self):
        """Effective length of the folded body, as the kit's model takes it."""
        width = self.width_um + 0.006
        return (self.bends + 1) * self.length_um + (2 / RPPD_KAPPA * width + RPPD_BEND_SPACE_UM) * self.bends

    @property
    def ohm(self):
        return RPPD_OHM_PER_SQUARE * self.body_length_um / self.width_um + 2 * RPPD_HEAD_OHM_UM / self.width_um

    def spice(self):
        return f"w={self.width_um:g}u l={self.length_um:g}u b={self.bends}"


@dataclass(frozen=True)
class IsolatedWell:
    """An isolbox: an n-well ring over nBuLay around an isolated p-well. Sizes are the outer edges of the n-well.

    The PCell's l runs along x, across the fingers, and its w along y.
    """

    width_um: float
    length_um: float
    model: str = "isolbox"

    @classmethod
    def around(cls, mosfet):
        """The smallest well that holds the layout's block of a MOS, guard ring included."""
        margin = ISOLBOX_RING_UM + isolbox_space()
        length = mosfet.activ_length_um + 2 * BLOCK_SIDE_UM + 2 * margin
        width = mosfet.finger_width_um + BLOCK_BELOW_UM + BLOCK_ABOVE_UM + 2 * margin
        return cls(_up(width), _up(length))

    def check(self, what):
        _positive(what, "width_um", self.width_um)
        _positive(what, "length_um", self.length_um)

    def spice(self):
        return f"w={self.width_um:g}u l={self.length_um:g}u"


def isolbox_space(buried_um=ISOLBOX_BURIED_UM):
    """Space from the Activ of a guard ring in an isolbox to the inner edge of its n-well ring."""
    try:
        spaces = [kit_rule(rule) for rule in ISOLBOX_SPACE_RULES]
        enclosure = kit_rule(ISOLBOX_ENCLOSURE_RULE)
    except KitError as error:
        raise SizeError(f"isolbox: {error}") from None
    return max(*spaces, enclosure - buried_um)


def _up(value, step=GRID_UM * 2):
    return round(math.ceil(value / step - 1e-6) * step, 6)
