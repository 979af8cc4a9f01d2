"""SKY130 kit facts"""

import dataclasses
import math
import os
from pathlib import Path

KIT = "sky130A"
PREFIX = "sky130_fd_pr__"

# Magic's internal grid for sky130A is 5 nm; every coordinate here is in nm
GRID = 5

# The kit's transistor models are binned up to 100 um of width and of length, and ngspice finds no
# model for a finger past that
FINGER_MAX = 100


class KitError(ValueError):
    """A request that the kit or the generators refuse, worded as one line naming the argument."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    wmin: float
    lmin: float

    @property
    def model(self):
        return PREFIX + self.name


DEVICES = {
    device.name: device
    for device in (
        Device("nfet_01v8", "n", 0.42, 0.15),
        Device("nfet_01v8_lvt", "n", 0.42, 0.15),
        Device("pfet_01v8", "p", 0.42, 0.15),
        Device("pfet_01v8_lvt", "p", 0.42, 0.35),
        Device("pfet_01v8_hvt", "p", 0.42, 0.15),
    )
}

# Rules used by the generators (sky130 periphery rules), in nm
RULES = {
    "licon_size": 170,
    "licon_space": 170,
    "licon_tap_enclosure": 120,
    "li_width": 170,
    "li_licon_enclosure": 80,
    "mcon_size": 170,
    "mcon_space": 190,
    "m1_width": 140,
    "m1_space": 140,
    "m1_mcon_enclosure": 60,
    "via1_magic": 260,
    "m2_width": 140,
    "m2_space": 140,
    "diff_space": 270,
    "tap_diff_space": 130,
    "nwell_tap_enclosure": 180,
    "nwell_diff_enclosure": 180,
}

# GDS layer and datatype numbers
GDS_LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "met1": (68, 20),
              "poly.res": (66, 13), "diff.res": (65, 13)}


def check_kit(kit):
    if kit != KIT:
        raise KitError(f"--kit: {kit} is not available here; only {KIT} is")


def device(name):
    short = name[len(PREFIX):] if name.startswith(PREFIX) else name
    if short not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise KitError(f"--dev: unknown device {name} (known: {known})")
    return DEVICES[short]


def nm(value, argument):
    """A length in um as whole nm on the kit's grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{argument}: {value!r} is not a length in um")
    if not math.isfinite(value):
        raise KitError(f"{argument}: {value} is not a finite length in um")
    scaled = round(value * 1000)
    if abs(scaled - value * 1000) > 1e-6 or scaled % GRID:
        raise KitError(f"{argument}: {value} um is off the kit's {GRID} nm grid")
    return scaled


def finger(value, argument):
    """A transistor finger's width or length in nm, refused past the kit's largest model bin."""
    size = nm(value, argument)
    if size > FINGER_MAX * 1000:
        raise KitError(f"{argument}: {value:g} um is over the {FINGER_MAX} um that the kit's models reach")
    return size


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, KIT)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT: {path} does not exist")
    return path


def magicrc():
    return pdk_root() / "libs.tech/magic/sky130A.magicrc"
