# Kit names, layers and rules
import os
import sys
from pathlib import Path

# Devices
KIT = "sky130A"
NFET = "nfet_01v8"
PFET = "pfet_01v8"
MODEL_PREFIX = "sky130_fd_pr__"
RESISTOR = "res_xhigh_po"

# Supply range of the 1.8 V devices, in V: the rating plus and minus 10 %
# Both ends are rounded to 1 uV, so that a table's 1.62 V and 1.98 V compare
# equal to them rather than a float's width outside.
RATED_SUPPLY = 1.8
SUPPLY_TOLERANCE = 0.10
SUPPLY_RANGE = tuple(round(RATED_SUPPLY * (1 + side * SUPPLY_TOLERANCE), 6) for side in (-1, 1))

# Drawable single-finger sizes in um, shared by the sizer and the layout
# The upper ends are those of the cell's layout script, which draws every
# device as one finger of the kit's generator.
DRAWN_WIDTH = {NFET: (0.42, 2.5), PFET: (0.42, 2.5)}
DRAWN_LENGTH = {NFET: (0.15, 0.5), PFET: (0.15, 0.5)}

# Sizes that the sizing may give the periphery, each device one finger
# stacked up the column. Each periphery layout script refuses, naming the
# device, a size in this range that does not fit its block.
PERIPHERY_WIDTH = {NFET: (0.42, 5.0), PFET: (0.42, 5.0)}
PERIPHERY_LENGTH = {NFET: (0.15, 1.0), PFET: (0.15, 1.0)}
GRID = 0.005

# Step of the sizes that the sizing writes, in um
# Magic's generators draw a size that is an odd multiple of 5 nm 5 nm larger.
SIZE_STEP = 0.01

# Kit files, relative to the kit folder
CORNERS_FILE = "libs.tech/combined/sky130.lib.spice"
XSCHEM_RC = "libs.tech/xschem/xschemrc"
XSCHEM_SYMBOLS = {NFET: "sky130_fd_pr/nfet_01v8.sym", PFET: "sky130_fd_pr/pfet_01v8.sym"}
MAGIC_RC = "libs.tech/magic/{kit}.magicrc"

# Passive corners of the combined library: the nominal files of a section and
# the files that replace them
PASSIVE_FILES = {
    side: (("parameters_res_nom", f"parameters_res_{side}"), ("parameters_cap_nom", f"parameters_cap_{side}"),
           ("res_typical__cap_typical", f"res_{side}__cap_{side}"))
    for side in ("high", "low")
}

# ngspice start-up lines the kit's models need
NGSPICE_INIT = ("set ngbehavior=hsa",)

# Magic generators and layers
# Every device is one finger with no guard ring and no metal of its own,
# because the layout scripts draw all wiring.
MAGIC_GENERATOR = "sky130::" + MODEL_PREFIX + "{device}"
MAGIC_MOSFET_OPTIONS = {"nf": 1, "m": 1, "guard": 0, "topc": 0, "botc": 0, "viasrc": 0, "viadrn": 0,
                        "viagate": 0, "full_metal": 0}
MAGIC_TAPS = {"ptap": ("psc", "psd"), "ntap": ("nsc", "nsd")}
MAGIC_LOCAL_INTERCONNECT = "li"

# GDS layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
LI_PIN = (67, 16)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
DBU_UM = 0.001

# Routing layers of the LEF: name, drawing, pin
LEF_METALS = [
    ("li1", LI, LI_PIN),
    ("met1", MET1, MET1_PIN),
    ("met2", MET2, MET2_PIN),
]

# Logic rules and the drawn sizes that follow from them, in nm
DIFF_SPACE = 270
POLY_SPACE = 210
CONTACT = 170
CONTACT_HALF = 85
POLY_CONTACT_TO_DIFF = 190
POLY_CONTACT_TO_PDIFF = 235
NPC_ENCLOSURE = 100
NPC_TO_GATE = 90
PAD_END = 165  # contact half width plus the 0.08 um end enclosure of poly and li
PAD_SIDE = 135  # contact half width plus the 0.05 um side enclosure of poly
LI_SPACE = 170
LI_PAST_DIFF = 20
M1_WIDTH = 140
M1_SPACE = 140
MCON_M1_SIDE = 30
MCON_M1_END = 60
VIA_HALF = 75
VIA_ENCLOSURE = 55
RAIL_HALF = 130
STRAP_HALF = 75
POLY_TO_TAP = 75
VIA_PAD_HALF_WIDTH = 130
VIA_PAD_HALF_HEIGHT = 160
MCON_SPACE_HALF = 95
TAP_TO_NWELL = 130
TAP_HALF_LENGTH = 215
NWELL_ENCLOSURE = 180
NDIFF_TO_NWELL = 340
IMPLANT_ENCLOSURE = 125
IMPLANT_SPACE = 380
NWELL_SPACE = 1270
POLY_TO_DIFF = 75
M2_SPACE = 140
M2_WIDE_SPACE = 280  # met2 spacing to a shape wider than 3 um

# Metal1 parasitics, in aF/um2 and aF/um
# Magic couples two parallel edges by sidewall * length / (space + offset).
MET1_AREA_CAPACITANCE = 25.78  # the kit's Magic technology file, extraction style ngspice(), defaultareacap
MET1_PERIMETER_CAPACITANCE = 40.57  # the kit's Magic technology file, extraction style ngspice(), defaultperimeter
MET1_SIDEWALL_CAPACITANCE = 44.0  # the kit's Magic technology file, extraction style ngspice(), defaultsidewall
MET1_SIDEWALL_OFFSET = 0.25  # um, the kit's Magic technology file, extraction style ngspice(), defaultsidewall

# Fringe shielding of Magic's extractor
# A neighbour at space s leaves 2/pi * atan(this * areacap * s) of an edge's
# fringe on the substrate. The factor is FRINGE_MULT of Magic's own
# extract/ExtTech.c, not a value of the technology file.
MAGIC_FRINGE_SHIELD = 0.02

# Bitline track and its shield space, in nm
BITLINE_WIDTH = M1_WIDTH
BITLINE_SHIELD_SPACE = M1_SPACE

# Single-contact tap of the Magic step, in um
# The diffusion extends 0.13 um past the contact along the long side only:
# 0.12 um is the least enclosure, and 0.13 um meets the least tap area.
TAP_CONTACT_HALF = 0.085
TAP_LI_END = 0.08
TAP_DIFF_PAST_LI = 0.05


class KitError(RuntimeError):
    """The kit is missing or lacks a file the tool needs."""


def kit_name():
    """Return the kit named by PDK, or the default."""
    return os.environ.get("PDK") or KIT


def kit_root():
    """Return the kit folder under PDK_ROOT, or raise."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit_name()
    if not root.is_dir():
        raise KitError(f"no kit folder {root}")
    return root


def kit_file(relative):
    """Return a file of the kit, or raise when it is missing."""
    path = kit_root() / relative.format(kit=kit_name())
    if not path.is_file():
        raise KitError(f"the kit has no file {path}")
    return path


def lib_sections(path=None):
    """Return the section names of the combined model library, in file order."""
    return tuple(read_library(path))


def read_library(path=None):
    """Return {section: its lines} of the combined model library, in file order.

    Only a .lib line with one name, outside a section, opens a section. A .lib
    line with a file and a section is a call.
    """
    # Read the library
    path = kit_file(CORNERS_FILE) if path is None else Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read the model library {path}: {error}") from error

    # Pair each .lib with its .endl
    sections = {}
    body = []
    open_name, open_line = None, 0
    for number, line in enumerate(text.splitlines(), start=1):
        # Drop an inline comment
        words = line.split()
        for index, word in enumerate(words):
            if word.startswith(("$", ";")):
                words = words[:index]
                break
        keyword = words[0].lower() if words else ""

        # Open, close or pass over
        if keyword == ".lib" and len(words) == 1:
            raise KitError(f"{path}:{number}: .lib with no name")
        if keyword == ".lib" and len(words) == 2:
            if open_name is not None:
                raise KitError(f"{path}:{number}: section {words[1]} opens inside section "
                               f"{open_name} of line {open_line}, which has no .endl")
            if words[1] in sections:
                raise KitError(f"{path}:{number}: section {words[1]} is defined twice")
            open_name, open_line, body = words[1], number, []
        elif keyword == ".endl":
            if open_name is None:
                raise KitError(f"{path}:{number}: .endl with no open section")
            if len(words) > 1 and words[1] != open_name:
                raise KitError(f"{path}:{number}: .endl {words[1]} closes section {open_name}")
            sections[open_name] = body
            open_name = None
        elif open_name is not None:
            body.append(line)

    # Refuse a cut or empty library
    if open_name is not None:
        raise KitError(f"{path}:{open_line}: section {open_name} has no .endl, so the file is cut short")
    if not sections:
        raise KitError(f"{path} defines no .lib section")
    return sections


def model_name(device):
    """Return the full SPICE name of a kit device."""
    return MODEL_PREFIX + device


# Threshold mismatch of one device in the kit's continuous models: a matching
# coefficient in V um over the root of the gate area, times for the nfet a
# size factor (la/L + lb)(wa/W + wb)(aa/(W L) + ab), with W and L in um, given
# here as ((la, lb), (wa, wb), (aa, ab)). The nfet's factor also scales its
# corner shift; the pfet's mismatch has no factor.
MISMATCH = {
    NFET: (3.356e-3, ((0.064, 0.992), (0.245, 0.965), (0.056, 0.999))),
    PFET: (5.856e-3, ((0.0, 1.0), (0.0, 1.0), (0.0, 1.0))),
}


def threshold_sigma(device, width, length):
    """Return the kit's threshold mismatch sigma in V of one device of width and length in um."""
    coefficient, ((la, lb), (wa, wb), (aa, ab)) = MISMATCH[device]
    factor = (la / length + lb) * (wa / width + wb) * (aa / (width * length) + ab)
    return coefficient / (width * length) ** 0.5 * factor


def generator(device):
    """Return the Magic generator of a kit device."""
    return MAGIC_GENERATOR.format(device=device)


# Files the build asks for by name
FILES = {"corners": CORNERS_FILE, "xschemrc": XSCHEM_RC, "magicrc": MAGIC_RC}


def main(argv=None):
    """Print the path of one kit file, for the Makefiles."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in FILES:
        print(f"usage: python3 -m sopwise.kit {{{','.join(FILES)}}}", file=sys.stderr)
        return 2
    try:
        print(kit_file(FILES[argv[0]]))
    except KitError as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
