# First sizes of the bit cell
import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

from sopwise import kit
from sopwise.limits import LIMITS_FILE, LimitsError, binding_row, read_corners
from sopwise.ngspice import RunError, run_deck
from sopwise.schematic import cell_schematic, cell_symbol
from sopwise.sizes import CELL_ROLES, SizesError, check_device

# Keep the read bump to a quarter of Vtn. At half of Vtn the equations gave a
# pull-down as narrow as the access device, and the low-side unity-gain margin
# of eq. (2) went negative at sf on the schematic.
READ_BUMP = 0.25
REFERENCE_WIDTH = kit.DRAWN_WIDTH[kit.NFET][0]
REFERENCE_LENGTH = kit.DRAWN_LENGTH[kit.NFET][0]
SNM_FIGURES = ("read_snm_mv", "read_snm_eq2_mv")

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


def read_limits(path=LIMITS_FILE):
    """Return {figure: (row, least, greatest)} of the SNM rows the sizer confirms."""
    return {figure: binding_row(f"snm.{figure}", path) for figure in SNM_FIGURES}


def misses(results, limits):
    """Return (corner, figure, value, bound) for every figure outside its row's bounds."""
    found = []
    for corner, values in results.items():
        for figure, (_row, least, greatest) in limits.items():
            value = values[figure]
            if least is not None and value < least:
                found.append((corner, figure, value, least))
            elif greatest is not None and value > greatest:
                found.append((corner, figure, value, greatest))
    return found


def operating_point(corner, folder):
    """Return threshold and transconductance factor of both devices at a corner."""
    deck = OP_DECK.format(nfet=kit.model_name(kit.NFET), pfet=kit.model_name(kit.PFET),
                          w=REFERENCE_WIDTH, l=REFERENCE_LENGTH)
    figures = run_deck(deck, folder, corner, expect=("vthn", "gmn", "vthp", "gmp"))
    aspect = REFERENCE_WIDTH / REFERENCE_LENGTH
    vthn, vthp = figures["vthn"], abs(figures["vthp"])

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


def netlist_cell(sizes, folder):
    """Type out and netlist the cell schematic; return the netlist path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sopwise_cell.sch").write_text(cell_schematic(sizes, "candidate sizes"))
    (folder / "sopwise_cell.sym").write_text(cell_symbol("candidate sizes"))
    rcfile = kit.kit_file(kit.XSCHEM_RC)
    netlist = folder / "sopwise_cell.spice"

    # Make the .xschem folder in HOME first, because xschem may exit
    # without a netlist where it is missing.
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(folder.resolve()), "-N", netlist.name, "sopwise_cell.sch"]
    subprocess.run(command, cwd=folder, check=False, capture_output=True)
    if not netlist.is_file() or ".subckt sopwise_cell" not in netlist.read_text():
        raise SizingError(f"xschem wrote no netlist of the cell in {folder}")
    return netlist


def confirm(sizes, corners, folder, bench="benches/snm.spice"):
    """Run the SNM bench on the schematic at every corner; return figures."""
    netlist = netlist_cell(sizes, Path(folder) / "schematic")
    deck = Path(bench).read_text()
    results = {}
    for corner in corners:
        print(f"cellsize: SNM bench at {corner.name}", flush=True)
        results[corner.name] = run_deck(deck, Path(folder) / f"snm_{corner.name}", corner,
                                        includes=[netlist], expect=SNM_FIGURES,
                                        post=f"{sys.executable} -m sopwise.snm")
    return results


def worst(results, figure):
    """Return (value, corner) of the least value of a figure."""
    corner = min(results, key=lambda name: results[name][figure])
    return results[corner][figure], corner


def sizes_document(design, sizes, points, beta, ratio, results, limits, command):
    """Return the text of a confirmed sizes file."""
    data = {
        "design": design,
        "command": command,
        "cell": {role: {"w": w, "l": l} for role, (w, l) in sizes.items()},
        "equations": {
            "read_bump_of_vthn": READ_BUMP,
            "beta_ratio_least": round(beta, 3),
            "pull_up_ratio_largest": round(ratio, 3),
            "corners": {name: {key: float(f"{value:.6g}") for key, value in p.items()} for name, p in points.items()},
        },
        "confirmed": {},
    }
    for figure, (_row, least, greatest) in limits.items():
        value, corner = worst(results, figure)
        entry = {"worst": round(value, 1), "corner": corner}
        if least is not None:
            entry["limit_min"] = least
        if greatest is not None:
            entry["limit_max"] = greatest
        data["confirmed"][figure] = entry
    header = "# Generated by sopwise.cellsize; do not edit by hand.\n"
    return header + yaml.safe_dump(data, sort_keys=False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the bit cell and confirm its read SNM.")
    parser.add_argument("--design", default="column16")
    parser.add_argument("--out", default=None, help="sizes file to write (default sizes/<design>.yaml)")
    parser.add_argument("--work", default="build/size")
    parser.add_argument("--limits", default=LIMITS_FILE, help="the specification's limits file")
    args = parser.parse_args(argv)
    out = Path(args.out or f"sizes/{args.design}.yaml")
    work = Path(args.work)
    if work.exists():
        shutil.rmtree(work)
    try:
        corners = read_corners(args.limits)
        limits = read_limits(args.limits)
        points = {}
        for corner in corners:
            print(f"cellsize: operating points at {corner.name}", flush=True)
            point = operating_point(corner, work / f"op_{corner.name}")
            points[corner.name] = dict(point, vdd=corner.vdd)
        sizes, beta, ratio = equation_sizes(points)
        print(f"cellsize: beta ratio {beta:.3f} or more, pull-up ratio {ratio:.3f} or less", flush=True)
        for role, (w, l) in sizes.items():
            print(f"cellsize: {role} W={w:g} L={l:g}", flush=True)
        results = confirm(sizes, corners, work)
    except (RunError, SizingError, LimitsError, OSError, kit.KitError) as error:
        print(f"cellsize: {error}; nothing written", file=sys.stderr)
        return 1
    failing = misses(results, limits)
    for corner, values in results.items():
        print(f"cellsize: {corner} read_snm_mv={values['read_snm_mv']:.1f} "
              f"read_snm_eq2_mv={values['read_snm_eq2_mv']:.1f}", flush=True)
    if failing:
        for corner, figure, value, bound in failing:
            side = "short of" if value < bound else "over"
            print(f"cellsize: {figure} at {corner} is {value:.1f} mV, {abs(bound - value):.1f} mV "
                  f"{side} the specification's {bound:g} mV; nothing written", file=sys.stderr)
        return 1
    command = "python3 -m sopwise.cellsize --design " + args.design
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizes_document(args.design, sizes, points, beta, ratio, results, limits, command))
    print(f"cellsize: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
