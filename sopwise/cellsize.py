# First sizes of the bit cell
import math
import subprocess
from pathlib import Path

from sopwise import kit
from sopwise.ngspice import RunError
from sopwise.schematic import write_block
from sopwise.sizes import CELL_ROLES, SizesError, check_device

# Keep the read bump to a quarter of Vtn. At half of Vtn the equations gave a
# pull-down as narrow as the access device, and the low-side unity-gain margin
# of eq. (2) went negative at sf on the schematic.
READ_BUMP = 0.25
REFERENCE_WIDTH = kit.DRAWN_WIDTH[kit.NFET][0]
REFERENCE_LENGTH = kit.DRAWN_LENGTH[kit.NFET][0]

# Row pitch of the drawn cell less the widths of the four stacked devices, in
# um. The cell's layout script stacks the clamp, access, pull-down and pull-up
# diffusions one above the other, so the pitch grows with their widths; the
# figure is that of the drawn cell at the sizes of sizes/column16.yaml.
ROW_PITCH_FIXED = 3.045
STACKED_ROLES = ("clamp", "access", "pull_down", "pull_up")

OP_DECK = """* sopwise device operating points
xn dn vdd 0 0 {nfet} W={w} L={l} nf=1
xp dp 0 vdd vdd {pfet} W={w} L={l} nf=1
vdd vdd 0 {{vdd}}
vdn vdd dn 0
vdp dp 0 0
.control
op
let vthn = @m.xn.m{nfet}[vth]
let gmn = @m.xn.m{nfet}[gm]
let vthp = @m.xp.m{pfet}[vth]
let gmp = @m.xp.m{pfet}[gm]
echo "vthn = $&vthn"
echo "gmn = $&gmn"
echo "vthp = $&vthp"
echo "gmp = $&gmp"
.endc
.end
"""


class SizingError(RuntimeError):
    """The cell could not be sized or confirmed."""


def operating_point_job(corner, folder):
    """Return the run_deck job of the devices' operating points at a corner."""
    deck = OP_DECK.format(nfet=kit.model_name(kit.NFET), pfet=kit.model_name(kit.PFET),
                          w=REFERENCE_WIDTH, l=REFERENCE_LENGTH)
    return {"deck_text": deck, "folder": folder, "corner": corner, "expect": ("vthn", "gmn", "vthp", "gmp")}


def operating_point_figures(corner, figures):
    """Return threshold and transconductance factor of both devices from the run's figures."""
    aspect = REFERENCE_WIDTH / REFERENCE_LENGTH
    missing = [name for name in ("vthn", "gmn", "vthp", "gmp") if name not in figures]
    if missing:
        raise RunError(f"the operating point at {corner.name} printed no {', '.join(missing)}")
    vthn, vthp = figures["vthn"], abs(figures["vthp"])

    # refuse a threshold outside the supply or a transconductance that is not positive
    for name, value in (("vthn", vthn), ("vthp", vthp)):
        if not 0 < value < corner.vdd:
            raise RunError(f"{name} at {corner.name} is {value:g} V, not a threshold below VDD = {corner.vdd:g} V")
    for name in ("gmn", "gmp"):
        if not figures[name] > 0:
            raise RunError(f"{name} at {corner.name} is {figures[name]:g} A/V, not a transconductance")

    # take k' from the square law, gm = k' (W/L) (VGS - VT)
    kn = figures["gmn"] / (corner.vdd - vthn) / aspect
    kp = figures["gmp"] / (corner.vdd - vthp) / aspect
    return {"vthn": vthn, "vthp": vthp, "kn": kn, "kp": kp}


def beta_ratio(vdd, vthn, bump=READ_BUMP):
    """Return the least pull-down to access ratio of the read condition.

    The access device is saturated and the pull-down in triode while the node
    holding 0 rises by V = bump * Vtn, so with equal k':
    beta = (VDD - V - Vtn)^2 / (2 ((VDD - Vtn) V - V^2 / 2)).
    """
    rise = bump * vthn
    return (vdd - rise - vthn) ** 2 / (2 * ((vdd - vthn) * rise - rise ** 2 / 2))


def pull_up_ratio(vdd, vthn, vthp, kn, kp):
    """Return the largest pull-up to access ratio of the write condition.

    The pull-up is saturated and the access device in triode while the node
    holding 1 is pulled down to Vtn:
    ratio = 2 (kn / kp) ((VDD - Vtn) Vtn - Vtn^2 / 2) / (VDD - |Vtp|)^2.
    """
    return 2 * (kn / kp) * ((vdd - vthn) * vthn - vthn ** 2 / 2) / (vdd - vthp) ** 2


def round_up(value, step=0.01):
    """Round a width up to the drawing step."""
    return math.ceil(value / step - 1e-9) * step


def equation_sizes(points):
    """Return cell sizes from the worst corner of each condition.

    A size outside the drawable range raises SizingError.
    """
    beta = max(beta_ratio(p["vdd"], p["vthn"]) for p in points.values())
    ratio = min(pull_up_ratio(p["vdd"], p["vthn"], p["vthp"], p["kn"], p["kp"]) for p in points.values())
    access = (kit.DRAWN_WIDTH[kit.NFET][0], kit.DRAWN_LENGTH[kit.NFET][0])
    pull_down_width = max(round_up(beta * access[0]), access[0])
    pull_down = (round(pull_down_width, 3), access[1])
    pull_up_width = kit.DRAWN_WIDTH[kit.PFET][0]
    pull_up_length = kit.DRAWN_LENGTH[kit.PFET][0]

    # lengthen a least-width pull-up that would win the write
    if pull_up_width / pull_up_length > ratio * access[0] / access[1]:
        pull_up_length = round(round_up(pull_up_width * access[1] / (ratio * access[0])), 3)
    sizes = {
        "pull_down": pull_down,
        "pull_up": (pull_up_width, pull_up_length),
        "access": access,
        "clamp": access,
    }

    # refuse what the layout cannot draw
    for role, (width, length) in sizes.items():
        try:
            check_device(role, CELL_ROLES[role], {"w": width, "l": length})
        except SizesError as error:
            raise SizingError(f"the equations give {error}") from error
    return sizes, beta, ratio


def row_pitch(sizes):
    """Return the estimated row pitch of the drawn cell in um."""
    return round(ROW_PITCH_FIXED + sum(sizes[role][0] for role in STACKED_ROLES), 3)


def netlist_cell(sizes, folder):
    """Type out and netlist the cell schematic; return the netlist path."""
    return netlist_block("sopwise_cell", sizes, folder)


def netlist_block(name, sizes, folder):
    """Type out and netlist one block's schematic from its section's sizes; return the netlist path."""
    folder = Path(folder)
    write_block(name, sizes, "candidate sizes", folder)
    rcfile = kit.kit_file(kit.XSCHEM_RC)
    netlist = folder / f"{name}.spice"

    # Make the .xschem folder in HOME first, because xschem may exit
    # without a netlist where it is missing.
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(folder.resolve()), "-N", netlist.name, f"{name}.sch"]
    subprocess.run(command, cwd=folder, check=False, capture_output=True)
    if not netlist.is_file() or f".subckt {name} " not in netlist.read_text():
        raise SizingError(f"xschem wrote no netlist of {name} in {folder}")
    return netlist


