# SG13G2 layers, rules and current limits

import functools
import json
import math
import os
from pathlib import Path

GRID_UM = 0.005
DBU_UM = 0.001

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "MIM": (36, 0),
}
PIN_DATATYPE = 2
LABEL_DATATYPE = 25

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


class Cut:
    """A via layer between two metals, with its size, array space and the enclosures of both metals."""

    def __init__(self, name, size, space, below, above):
        self.name = name
        self.size = size
        self.space = space
        self.below = below
        self.above = above

    @property
    def enclosure(self):
        return max(self.below, self.above)


# Via arrays use the larger array space (V1.b1, Vn.b1) and the endcap enclosure on every side
CUTS = {
    ("Metal1", "Metal2"): Cut("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Metal2", "Metal3"): Cut("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Metal3", "Metal4"): Cut("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Metal4", "Metal5"): Cut("Via4", 0.19, 0.29, 0.05, 0.05),
    ("Metal5", "TopMetal1"): Cut("TopVia1", 0.42, 0.42, 0.10, 0.42),
}
CONTACT = Cut("Cont", 0.16, 0.20, 0.07, 0.07)

MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20, "TopMetal1": 1.64}
MIN_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}

# Wide-metal spacing (M1.f, Mn.f) holds beside every plate of the block
WIDE_SPACE = 0.60

# MIM rules: Metal5 enclosure (MIM.c), MIM space (MIM.b) and TopMetal1 space to MIM (MIM.e)
MIM_METAL5_ENCLOSURE = 0.60
MIM_SPACE = 0.60
MIM_TOPMETAL_SPACE = 0.60

# Average-current limits of the process specification (11 years at 105 C), mA per um of width or per cut
MILLIAMP_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
MILLIAMP_PER_CUT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}

# Currents the wiring is sized for. The diode peak is a few mA at 2.45 GHz and is applied
# to the average-current limits above, which leaves margin because the mean is far lower.
DIODE_PEAK_MA = 5.0
LIMITER_MA = 1.0

# A capacitor unit carries at most the diode peak, and a small one no more than omega C V
RF_HZ = 2.45e9
RF_SWING_V = 2.0


# The rule values that the kit's PCells read, under the rule names with "_" for "."
KIT_RULES = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


class KitError(RuntimeError):
    """A kit file or rule that cannot be read."""


@functools.cache
def _kit_rules():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's layout rules cannot be read")
    path = Path(root) / KIT_RULES
    try:
        rules = json.loads(path.read_text())["techParams"]
    except FileNotFoundError:
        raise KitError(f"the kit's rule file {path} is missing") from None
    except (ValueError, KeyError, TypeError):
        raise KitError(f"the kit's rule file {path} holds no techParams table") from None
    if not isinstance(rules, dict):
        raise KitError(f"the kit's rule file {path} holds no techParams table")
    return rules


def kit_rule(name):
    """A layout rule of the kit in um, by its name in the layout rules (NW.f, NBL.c)."""
    value = _kit_rules().get(name.replace(".", "_"))
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"the kit gives no value in um for the rule {name}")
    return float(value)


def snap(value_um):
    """Nearest grid point, in database units."""
    step = round(GRID_UM / DBU_UM)
    return int(round(value_um / GRID_UM)) * step


def up(value_um, step=0.01):
    """Round up to a step, for widths."""
    return math.ceil(value_um / step - 1e-9) * step


def wire_width(metal, milliamps):
    return max(MIN_WIDTH[metal], up(milliamps / MILLIAMP_PER_UM[metal]))


def capacitor_milliamps(farad):
    return min(DIODE_PEAK_MA, 2 * math.pi * RF_HZ * farad * RF_SWING_V * 1e3)


def cuts_needed(cut, milliamps):
    return max(1, math.ceil(milliamps / MILLIAMP_PER_CUT[cut.name] - 1e-9))


def cuts_between(lower, upper):
    """The via layers from one metal up to another."""
    start, stop = METALS.index(lower), METALS.index(upper)
    return [CUTS[(METALS[index], METALS[index + 1])] for index in range(start, stop)]
