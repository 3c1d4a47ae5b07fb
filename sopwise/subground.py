# Bound of the bitline's sub-ground step
import argparse
import math
import sys
from pathlib import Path

from sopwise.cellsize import SizingError, netlist_block
from sopwise.ngspice import RunError, run_decks
from sopwise.sizes import SizesError, read_block_sizes
from sopwise.spec import SpecError, choose, read_spec

# Blocks of the column, by the name of their netlist: (section of the sizes file, block)
BLOCKS = {"cell": ("cell", "sopwise_cell"), "clamp": ("clamp_row", "sopwise_clamp"),
          "precharge": ("precharge", "sopwise_precharge"), "write": ("write", "sopwise_write"),
          "sense": ("sense", "sopwise_sense")}

# Share of the flip depth that the step may reach
FLIP_SHARE = 0.5

# Share of one cell's read current that the bitline's junctions may draw
JUNCTION_SHARE = 0.01

# Sweep steps in V
# At tt, 5 mV steps of the junction sweep put the crossing 0.05 mV from
# that of 1 mV steps, and the run took 4.8 s against 13.7 s.
FLIP_STEP = 1e-3
JUNCTION_STEP = 5e-3

# Disturb of an unselected cell storing Q = 1 on the BL side
# The word line and so both gates sit at 0 V, and the access device writes the
# cell with Vgs = -V(BL) as BL falls below ground. The sweep runs in two halves,
# and the second only while the cell holds, because below about -1.2 V every
# point needs gmin stepping (17.7 s for the whole sweep against 3.4 s for the
# first half at tt). The second half starts again from the nodeset.
FLIP_DECK = """* sopwise disturb of an unselected cell by a bitline below ground
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0
vcl vcl 0 {{{tap}*supply}}
vwl wl 0 0
vblb blb 0 {{supply}}
vbl bl 0 0
xcell bl blb wl vcl vdd vss sopwise_cell
.nodeset v(xcell.q)={{supply}} v(xcell.qb)=0
.control
dc vbl 0 {middle} -{step}
let start = v(xcell.q)[0]
echo "flip_start_q_v = $&start"
if start >= {half}
  if vecmin(v(xcell.q)) < {half}
    meas dc flip_bl_v find v(bl) when v(xcell.q)={half} fall=1
  else
    dc vbl {next} {bottom} -{step}
    let restart = v(xcell.q)[0]
    echo "flip_restart_q_v = $&restart"
    if restart >= {half}
      if vecmin(v(xcell.q)) < {half}
        meas dc flip_bl_v find v(bl) when v(xcell.q)={half} fall=1
      else
        echo "flip_kept = 1"
      end
    end
  end
end
.endc
.end
"""

# Read current of one accessed cell storing Q = 0 on the BL side
# VCL sits at VDD with BL, so the clamp carries nothing.
READ_DECK = """* sopwise read current of one accessed cell
.param supply={vdd}
vdd vdd 0 {supply}
vss vss 0 0
vcl vcl 0 {supply}
vwl wl 0 {supply}
vbl bl 0 {supply}
vblb blb 0 {supply}
xcell bl blb wl vcl vdd vss sopwise_cell
.nodeset v(xcell.q)=0 v(xcell.qb)={supply}
.control
op
let current = -i(vbl)
let stored = v(xcell.q)
echo "read_current_a = $&current"
echo "read_q_v = $&stored"
.endc
.end
"""

# Column at rest with BL swept below ground
# Every word line and DWL are at 0 V and every cell stores Q = 1. The precharge and the
# write driver are off and SAE is high, so the isolation devices are off. The
# current is that which the BL source takes from the bitline, positive below
# ground.
JUNCTION_DECK = """* sopwise bitline current of a {rows}-row column at rest below ground
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0
vcl vcl 0 {{{tap}*supply}}
vwl wl 0 0
vpre pre_b 0 {{supply}}
vwe we 0 0
vdin din 0 0
vsae sae 0 {{supply}}
vblb blb 0 {{supply}}
vbl bl 0 0
{cells}
xclamp bl blb vss vcl vss sopwise_clamp
xprecharge bl blb pre_b vdd vss sopwise_precharge
xwrite bl blb din we vdd vss sopwise_write
xsense bl blb sae dout vdd vss sopwise_sense
.nodeset {states}
.control
dc vbl 0 {bottom} -{step}
let current = i(vbl)
let first = current[0]
echo "junction_start_a = $&first"
{starts}
if first < {threshold}
  if vecmax(current) < {threshold}
    echo "junction_kept = 1"
  else
    meas dc junction_bl_v find v(bl) when i(vbl)={threshold} rise=1
  end
end
.endc
.end
"""


def volts(value):
    """Return a level in V as a deck gives it, to 0.1 mV."""
    return f"{value:.4f}"


def flip_deck(corner, tap):
    """Return the disturb deck of one corner."""
    half_sweep = round(corner.vdd / 2, 3)
    return FLIP_DECK.format(tap=tap, step=volts(FLIP_STEP), half=volts(corner.vdd / 2),
                            middle=volts(-half_sweep), next=volts(-half_sweep - FLIP_STEP),
                            bottom=volts(-corner.vdd))


def junction_deck(corner, tap, rows, threshold):
    """Return the deck of the column at rest, with the current threshold in A."""
    cells = "\n".join(f"xcell{row} bl blb wl vcl vdd vss sopwise_cell" for row in range(rows))
    states = " ".join(f"v(xcell{row}.q)={{supply}} v(xcell{row}.qb)=0" for row in range(rows))
    starts = "\n".join(f'let stored = v(xcell{row}.q)[0]\necho "junction_q{row}_start_v = $&stored"'
                       for row in range(rows))
    return JUNCTION_DECK.format(rows=rows, tap=tap, cells=cells, states=states, starts=starts,
                                step=volts(JUNCTION_STEP), bottom=volts(-corner.vdd / 2),
                                threshold=f"{threshold:.6e}")


def netlists(sizes_path, folder):
    """Netlist the cell and periphery schematics from a sizes file; return {block: path}."""
    return {name: netlist_block(block, read_block_sizes(sizes_path, section), folder)
            for name, (section, block) in BLOCKS.items()}


def flip_job(corner, paths, tap, folder):
    """Return the disturb job of one corner."""
    return {"deck_text": flip_deck(corner, tap), "folder": Path(folder), "corner": corner,
            "includes": [paths["cell"]], "expect": ("flip_start_q_v",)}


def read_job(corner, paths, folder):
    """Return the read-current job of one corner."""
    return {"deck_text": READ_DECK, "folder": Path(folder), "corner": corner, "includes": [paths["cell"]],
            "expect": ("read_current_a", "read_q_v")}


def junction_job(corner, paths, tap, rows, threshold, folder):
    """Return the job of the column at rest at one corner, with the current threshold in A."""
    return {"deck_text": junction_deck(corner, tap, rows, threshold), "folder": Path(folder), "corner": corner,
            "includes": [paths[name] for name in BLOCKS], "expect": ("junction_start_a",)}


def figure(corner, figures, name):
    """Return one finite figure of a run, or raise RunError."""
    if name not in figures:
        raise RunError(f"{corner.name}: the run printed no {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"{corner.name}: {name} = {value!r} is not a number")
    return float(value)


def flip_depth(corner, figures):
    """Return (depth in V below ground at which the unselected cell flips, whether it kept its data).

    A cell that keeps Q high down to -VDD is given a depth of VDD.
    """
    # Refuse a wrong start state of either half of the sweep
    starts = ["flip_start_q_v"] + (["flip_restart_q_v"] if "flip_restart_q_v" in figures else [])
    for name in starts:
        stored = figure(corner, figures, name)
        if stored < corner.vdd / 2:
            raise RunError(f"{corner.name}: Q started at {stored:.3f} V in the disturb run ({name}), "
                           f"not high, so the run is refused")

    return crossing(corner, figures, "disturb", "flip_bl_v", "flip_kept", corner.vdd, FLIP_STEP, "-VDD")


def crossing(corner, figures, run, crossed, kept, depth, step, end):
    """Return (depth in V of a sweep's crossing, whether the sweep kept on to depth without one).

    The run prints either the crossing's level or that it kept, never both.
    """
    found, held = crossed in figures, kept in figures
    if found == held:
        raise RunError(f"{corner.name}: the {run} run printed {'both' if found else 'neither'} {crossed} and {kept}")
    if held:
        figure(corner, figures, kept)
        return depth, True
    level = figure(corner, figures, crossed)
    if not -depth - step <= level < 0:
        raise RunError(f"{corner.name}: {crossed} = {level:g} V lies outside the sweep from 0 V to {end}")
    return -level, False


def read_current(corner, figures):
    """Return the read current in A of one accessed cell."""
    stored = figure(corner, figures, "read_q_v")
    if stored >= corner.vdd / 2:
        raise RunError(f"{corner.name}: Q of the read cell stood at {stored:.3f} V, not low, so the run is refused")
    current = figure(corner, figures, "read_current_a")
    if current <= 0:
        raise RunError(f"{corner.name}: the read cell drew {current:g} A from BL")
    return current


def junction_bias(corner, figures, threshold, rows):
    """Return (forward bias in V at which the bitline's current reaches threshold, whether it never did).

    A bitline whose current stays below threshold down to -VDD/2 is given a
    bias of VDD/2.
    """
    # Refuse a wrong start state
    for row in range(rows):
        stored = figure(corner, figures, f"junction_q{row}_start_v")
        if stored < corner.vdd / 2:
            raise RunError(f"{corner.name}: Q of row {row} started at {stored:.3f} V in the column run, not high, "
                           f"so the run is refused")
    start = figure(corner, figures, "junction_start_a")
    if start >= threshold:
        raise RunError(f"{corner.name}: the bitline drew {start:g} A at 0 V, not below the threshold of "
                       f"{threshold:g} A")

    return crossing(corner, figures, "column", "junction_bl_v", "junction_kept", corner.vdd / 2, JUNCTION_STEP,
                    "-VDD/2")


def bound(flip, junction):
    """Return (bound in V, the figure that sets it) of a step below ground.

    The bound is the lesser of FLIP_SHARE of the flip depth and the junction
    bias; at a tie the junction bias is named.
    """
    for name, value in (("flip depth", flip), ("junction bias", junction)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RunError(f"the {name} {value!r} is not a positive number of volts")
    share = FLIP_SHARE * flip
    if share < junction:
        return share, "flip"
    return float(junction), "junction"


def judge(level, entry):
    """Return the verdict of a measured bitline level in V against one corner's entry of bounds().

    The margin is the bound less the step's depth, in mV; a step beyond the
    bound does not hold. A level above ground is refused, because the step is
    a negative level.
    """
    if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
        raise RunError(f"the measured bitline level {level!r} is not a number of volts")
    if level > 0:
        raise RunError(f"the measured bitline level {level * 1e3:.1f} mV is above ground; give the step's "
                       f"negative level in V")
    try:
        corner, limit, binds = entry["corner"], entry["bound_mv"], entry["binds"]
    except (KeyError, TypeError) as error:
        raise RunError(f"the bound entry {entry!r} lacks corner, bound_mv or binds") from error
    depth = -level * 1e3
    margin = limit - depth
    holds = margin >= 0
    setter = "flip depth" if binds == "flip" else "junction bias"
    side = "inside" if holds else "beyond"
    text = (f"{corner}: the bitline steps to {level * 1e3:.1f} mV, {abs(margin):.1f} mV {side} the bound of "
            f"{limit:.1f} mV set by the {setter}")
    return {"corner": corner, "level_mv": round(level * 1e3, 3), "bound_mv": limit, "binds": binds,
            "margin_mv": round(margin, 3), "holds": holds, "text": text}


def bounds(corners, paths, tap, rows, work):
    """Return {corner: flip depth, read current, junction bias and bound} from runs at every corner."""
    # Disturb and read runs
    work = Path(work)
    jobs = [flip_job(corner, paths, tap, work / f"flip_{corner.name}") for corner in corners]
    jobs += [read_job(corner, paths, work / f"read_{corner.name}") for corner in corners]
    figures = run_decks(jobs)
    count = len(corners)
    flips = {corner.name: flip_depth(corner, figures[index]) for index, corner in enumerate(corners)}
    reads = {corner.name: read_current(corner, figures[count + index]) for index, corner in enumerate(corners)}

    # Column runs against a share of the read current
    thresholds = {name: JUNCTION_SHARE * current for name, current in reads.items()}
    jobs = [junction_job(corner, paths, tap, rows, thresholds[corner.name], work / f"junction_{corner.name}")
            for corner in corners]
    junctions = {corner.name: junction_bias(corner, found, thresholds[corner.name], rows)
                 for corner, found in zip(corners, run_decks(jobs))}

    # Bound each corner
    table = {}
    for corner in corners:
        depth, kept = flips[corner.name]
        bias, junction_kept = junctions[corner.name]
        limit, binds = bound(depth, bias)
        table[corner.name] = {
            "corner": corner.name,
            "flip_depth_mv": round(depth * 1e3, 1),
            "flip_kept": kept,
            "read_current_ua": round(reads[corner.name] * 1e6, 2),
            "junction_bias_mv": round(bias * 1e3, 1),
            "junction_kept": junction_kept,
            "bound_mv": round(limit * 1e3, 1),
            "binds": binds,
        }
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopwise.subground",
                                     description="Bound the bitline's step below ground at every corner.")
    parser.add_argument("--spec", default="specs/column16.yaml")
    parser.add_argument("--sizes", default="sizes/column16.yaml")
    parser.add_argument("--bias", default="default", help="named bias of the spec table")
    parser.add_argument("--work", default="build/subground/column16")
    args = parser.parse_args(argv)
    try:
        spec = read_spec(args.spec)
        tap = choose(spec, spec.rows, args.bias).vcl_tap
        paths = netlists(args.sizes, Path(args.work) / "schematic")
        table = bounds(list(spec.corners), paths, tap, spec.rows, args.work)
    except (SpecError, SizesError, SizingError, RunError, OSError) as error:
        print(f"subground: {error}", file=sys.stderr)
        return 1

    print("| Corner | Flip depth (mV) | Read current (uA) | Junction bias (mV) | Bound (mV) | Set by |")
    print("|---|---|---|---|---|---|")
    for entry in table.values():
        depth = f"{entry['flip_depth_mv']:.1f}" + (", kept to -VDD" if entry["flip_kept"] else "")
        bias = f"{entry['junction_bias_mv']:.1f}" + (", kept to -VDD/2" if entry["junction_kept"] else "")
        print(f"| {entry['corner']} | {depth} | {entry['read_current_ua']:.2f} | {bias} | {entry['bound_mv']:.1f} | "
              f"{entry['binds']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
