# Kit names and rules
import os
from pathlib import Path

KIT = "sky130A"
NFET = "nfet_01v8"
PFET = "pfet_01v8"
MODEL_PREFIX = "sky130_fd_pr__"
RESISTOR = "res_xhigh_po"

# drawn limits of the 1.8 V devices, in um
MIN_WIDTH = {NFET: 0.42, PFET: 0.42}
MIN_LENGTH = {NFET: 0.15, PFET: 0.15}
GRID = 0.005

CORNERS_FILE = "libs.tech/combined/sky130.lib.spice"
XSCHEM_RC = "libs.tech/xschem/xschemrc"
XSCHEM_SYMBOLS = {NFET: "sky130_fd_pr/nfet_01v8.sym", PFET: "sky130_fd_pr/pfet_01v8.sym"}


class KitError(RuntimeError):
    """The kit is missing or does not hold what the tool needs."""


def kit_root():
    """Return the kit folder under PDK_ROOT, or raise."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / os.environ.get("PDK", KIT)
    if not root.is_dir():
        raise KitError(f"no kit folder {root}")
    return root


def kit_file(relative):
    """Return a file of the kit, or raise when it is missing."""
    path = kit_root() / relative
    if not path.is_file():
        raise KitError(f"the kit has no file {path}")
    return path


def model_name(device):
    """Return the full SPICE name of a kit device."""
    return MODEL_PREFIX + device
