# Bitline load, write step and precharge restore of the column
from pathlib import Path

from sopwise import bitline, periphery
from sopwise.cellsize import SizingError
from sopwise.ngspice import RunError

FEMTO = 1e-15
EDGE = 50e-12
HALF = 0.5

# Level that a restored bitline must reach, as a share of VDD
RESTORED = 0.95

# Periphery heights in um: a fixed part plus the widths of the devices that
# the layout script stacks up the column, each as often as it is stacked. The
# fixed parts are those of the drawn blocks at the sizes of sizes/column16.yaml.
STACKED = {
    "precharge": ("load", "load", "equaliser"),
    "write": ("data", "enable", "enable", "data", "inverter_p", "inverter_n"),
    "sense": ("tail", "input_bl", "input_blb", "latch_p", "latch_p", "isolation", "isolation",
              "output_p", "output_p", "output_n", "output_n"),
}
HEIGHT_FIXED = {"precharge": 4.17, "write": 5.5, "sense": 11.24}

# Periphery blocks, each on a bitline pair of its own at rest
# At rest the precharge and the write driver are off, SAE is low, so the
# isolation devices join the latch nodes to the bitlines as in a read, and
# DWL is low with VCL at its tap.
PERIPHERY = {
    "precharge": "x{name} bl_{name} blb_{name} vdd vdd vss sopwise_precharge",
    "write": "x{name} bl_{name} blb_{name} vss vss vdd vss sopwise_write",
    "sense": "x{name} bl_{name} blb_{name} vss dout vdd vss sopwise_sense",
    "clamp": "x{name} bl_{name} blb_{name} vss vcl vss sopwise_clamp",
}

# Small-signal capacitance of each periphery block on BL and on BLB
# Every bitline sits at VDD, and one source at a time carries the AC drive.
LOAD_DECK = """* sopwise bitline capacitance of the periphery
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0
vcl vcl 0 {{{tap:g}*supply}}
{sources}
{instances}
.control
{measures}
.endc
.end
"""
LOAD_SOURCE = "v{node} {node} 0 dc {{supply}} ac 0"
LOAD_MEASURE = """alter @v{node}[acmag]=1
ac lin 1 {frequency:g} {frequency:g}
let on_{node} = -imag(i(v{node})) / (2 * pi * {frequency:g})
echo "{node}_f = $&on_{node}"
alter @v{node}[acmag]=0"""

# One column: the cells, the clamp row on DWL, the bitline wire, the
# precharge, the write driver and the sense amplifier. The cell lines put
# rows 0 to 2 on wl0 to wl2 or on VSS; every other row keeps its word line
# at 0 V.
COLUMN_SUBCKT = """.subckt sopwise_column bl blb wl0 wl1 wl2 dwl we din pre_b sae vcl vdd vss
{cells}
xclamp bl blb dwl vcl vss sopwise_clamp
cwire_bl bl vss {wire:.6g}
cwire_blb blb vss {wire:.6g}
xprecharge bl blb pre_b vdd vss sopwise_precharge
xwrite bl blb din we vdd vss sopwise_write
xsense bl blb sae dout vdd vss sopwise_sense
.ends"""

# Three columns on one set of controls
# Columns low and high write 0 and 1 into row 0, float until PRE_B falls and
# then restore; every one of their rows stores the value that the write
# overturns. Column rest starts with both bitlines at 0 V and restores them
# on a PRE_B of its own, which falls with the others.
COLUMN_DECK = """* sopwise write step and precharge restore of a {rows}-row column
.param supply={vdd:g}
vdd vdd 0 {{supply}}
vss vss 0 0
vcl vcl 0 {{{tap:g}*supply}}
vpre pre_b 0 pwl(0 0 {pre_rise:g} 0 {pre_rise_end:g} {vdd:g} {pre_fall:g} {vdd:g} {pre_fall_end:g} 0)
vrest pre_rest 0 pwl(0 {vdd:g} {pre_fall:g} {vdd:g} {pre_fall_end:g} 0)
vwl wl 0 pwl(0 0 {wl_rise:g} 0 {wl_rise_end:g} {vdd:g} {wl_fall:g} {vdd:g} {wl_fall_end:g} 0)
vsae sae 0 pwl(0 0 {sae_rise:g} 0 {sae_rise_end:g} {vdd:g} {sae_fall:g} {vdd:g} {sae_fall_end:g} 0)
vhigh high 0 {vdd:g}
{column}
xlow bl_low blb_low wl vss vss vss wl vss pre_b sae vcl vdd vss sopwise_column
xhigh bl_high blb_high wl vss vss vss wl high pre_b sae vcl vdd vss sopwise_column
xrest bl_rest blb_rest vss vss vss vss vss vss pre_rest vss vcl vdd vss sopwise_column
.ic v(bl_low)={vdd:g} v(blb_low)={vdd:g} v(bl_high)={vdd:g} v(blb_high)={vdd:g} v(bl_rest)=0 v(blb_rest)=0
{states}
.control
tran 5p {stop:g}
meas tran held_low find v(bl_low) at={wl_fall:g}
meas tran held_high find v(blb_high) at={wl_fall:g}
meas tran lowest_low min v(bl_low) from={wl_fall:g} to={pre_fall:g}
meas tran lowest_high min v(blb_high) from={wl_fall:g} to={pre_fall:g}
meas tran stored_low find v(xlow.xc0.q) at={pre_fall:g}
meas tran stored_high find v(xhigh.xc0.q) at={pre_fall:g}
meas tran written_bl trig v(pre_b) val={half_vdd:.6g} fall=1 targ v(bl_low) val={restored:.6g} rise=1 td={pre_fall:g}
meas tran written_blb trig v(pre_b) val={half_vdd:.6g} fall=1 targ v(blb_high) val={restored:.6g} rise=1 td={pre_fall:g}
meas tran rest_bl trig v(pre_rest) val={half_vdd:.6g} fall=1 targ v(bl_rest) val={restored:.6g} rise=1
meas tran rest_blb trig v(pre_rest) val={half_vdd:.6g} fall=1 targ v(blb_rest) val={restored:.6g} rise=1
echo "held_bl_v = $&held_low"
echo "held_blb_v = $&held_high"
echo "step_bl_v = $&lowest_low"
echo "step_blb_v = $&lowest_high"
echo "stored_bl_v = $&stored_low"
echo "stored_blb_v = $&stored_high"
echo "restore_written_bl_s = $&written_bl"
echo "restore_written_blb_s = $&written_blb"
echo "restore_bl_s = $&rest_bl"
echo "restore_blb_s = $&rest_blb"
.endc
.end
"""
COLUMN_FIGURES = ("held_bl_v", "held_blb_v", "step_bl_v", "step_blb_v", "stored_bl_v", "stored_blb_v",
                  "restore_written_bl_s", "restore_written_blb_s", "restore_bl_s", "restore_blb_s")


def block_height(section, sizes):
    """Return the estimated height in um of a periphery block at its sizes."""
    return round(HEIGHT_FIXED[section] + sum(sizes[role][0] for role in STACKED[section]), 3)


# The clamp row is taken as one more row of cells in height until it is drawn
CLAMP_ROWS = 1


def column_height(rows, pitch, blocks):
    """Return the height in um of the bitline over the rows, the clamp row and the periphery."""
    return round((rows + CLAMP_ROWS) * pitch + sum(block_height(section, blocks[section]) for section in STACKED),
                 3)


def load_jobs(paths, corners, work, tap):
    """Return the periphery capacitance job of every corner, with VCL at tap VDD."""
    nodes = [f"{side}_{section}" for section in PERIPHERY for side in ("bl", "blb")]
    deck = LOAD_DECK.format(
        tap=tap, sources="\n".join(LOAD_SOURCE.format(node=node) for node in nodes),
        instances="\n".join(instance.format(name=section) for section, instance in PERIPHERY.items()),
        measures="\n".join(LOAD_MEASURE.format(node=node, frequency=bitline.FREQUENCY) for node in nodes))
    return [{"deck_text": deck, "folder": Path(work) / f"load_{corner.name}", "corner": corner,
             "includes": [paths[section] for section in PERIPHERY],
             "expect": tuple(f"{node}_f" for node in nodes)} for corner in corners]


def load_table(rows, corners, cell_rows, load_figures, heights, pitch):
    """Return {corner: load of each part and of the whole column in fF}.

    cell_rows is {corner: one row's figures from bitline.row_figures}, and
    load_figures the figures of load_jobs in their order. Each block counts
    with the larger of its BL and BLB figures, and the wire runs over every
    row, the clamp row and every periphery block.
    """
    load_figures = list(load_figures)
    if len(load_figures) != len(corners):
        raise RunError(f"{len(load_figures)} load runs came back for {len(corners)} corners")
    periphery_wire = bitline.wire_capacitance(sum(heights.values()) + CLAMP_ROWS * pitch) / FEMTO
    table = {}
    for corner, figures in zip(corners, load_figures):
        row = cell_rows[corner.name]
        entry = {"row_device_ff": round(row["device_ff"], 4), "row_wire_ff": round(row["wire_ff"], 4),
                 "cells_ff": round(rows * row["total_ff"], 3)}
        total = rows * row["total_ff"]
        for section in PERIPHERY:
            sides = []
            for side in ("bl", "blb"):
                name = f"{side}_{section}_f"
                if name not in figures:
                    raise RunError(f"the load run at {corner.name} printed no {name}")
                if not 0 < figures[name] < 1e-12:
                    raise RunError(f"{name} at {corner.name} is {figures[name]:g} F, not a bitline capacitance")
                sides.append(figures[name] / FEMTO)
            entry[f"{section}_ff"] = round(max(sides), 3)
            total += max(sides)
        entry["periphery_wire_ff"] = round(periphery_wire, 3)
        entry["column_ff"] = round(total + periphery_wire, 3)
        table[corner.name] = entry
    return table


def cell_lines(rows):
    """Return the cell instances of the column subcircuit; row 0 is on wl0, the others on VSS."""
    return "\n".join(f"xc{index} bl blb {'wl0' if index == 0 else 'vss'} vcl vdd vss sopwise_cell"
                     for index in range(rows))


def cell_states(rows, vdd):
    """Return the start states: Q = 1 in column low and rest, Q = 0 in column high."""
    states = []
    for column, high in (("xlow", "q"), ("xhigh", "qb"), ("xrest", "q")):
        low = "qb" if high == "q" else "q"
        for index in range(rows):
            states.append(f".ic v({column}.xc{index}.{high})={vdd:g} v({column}.xc{index}.{low})=0")
    return "\n".join(states)


def wire_farads(rows, pitch, heights):
    """Return the wire capacitance in F of one bitline over the column and its clamp row."""
    return bitline.wire_capacitance((rows + CLAMP_ROWS) * pitch + sum(heights.values()))


def edges(edge, late_fall=False):
    """Return the rise, rise end, fall and fall end in s of one timing edge.

    The fall is taken at the late end of its tolerance when late_fall is set.
    """
    fall = edge.fall + (edge.tolerance if late_fall else 0.0)
    return edge.rise, edge.rise + EDGE, fall, fall + EDGE


def column_jobs(rows, corners, paths, work, tap, timing, pitch, heights):
    """Return the write-step and restore job of every corner.

    The word line and WE fall at the late end of their tolerance, the long
    word line of a write; the step and the restore do not depend on the
    other edges' ends.
    """
    wire = wire_farads(rows, pitch, heights)
    pre_rise, pre_rise_end, pre_fall, pre_fall_end = edges(timing.pre_b)
    wl_rise, wl_rise_end, wl_fall, wl_fall_end = edges(timing.word_line, late_fall=True)
    sae_rise, sae_rise_end, sae_fall, sae_fall_end = edges(timing.sae)
    subckt = COLUMN_SUBCKT.format(cells=cell_lines(rows), wire=wire)
    jobs = []
    for corner in corners:
        deck = COLUMN_DECK.format(
            rows=rows, vdd=corner.vdd, tap=tap, column=subckt, states=cell_states(rows, corner.vdd),
            pre_rise=pre_rise, pre_rise_end=pre_rise_end, pre_fall=pre_fall, pre_fall_end=pre_fall_end,
            wl_rise=wl_rise, wl_rise_end=wl_rise_end, wl_fall=wl_fall, wl_fall_end=wl_fall_end,
            sae_rise=sae_rise, sae_rise_end=sae_rise_end, sae_fall=sae_fall, sae_fall_end=sae_fall_end,
            half_vdd=HALF * corner.vdd, restored=RESTORED * corner.vdd, stop=timing.cycle)
        jobs.append({"deck_text": deck, "folder": Path(work) / f"column_{corner.name}", "corner": corner,
                     "includes": [paths[name] for name in ("cell", "clamp", "precharge", "write", "sense")],
                     "expect": COLUMN_FIGURES})
    return jobs


def restore_target(timing, share):
    """Return the time in s within which the precharge must restore the bitlines, share of the PRE_B window."""
    return share * periphery.precharge_window(timing)


def column_results(corners, figures, target):
    """Return ({corner: write levels and steps}, {corner: restore times}) from column_jobs' figures.

    A missing figure, a write that left its cell unwritten, a step above the
    level held, or a restore time that is not positive raises RunError.
    """
    figures = list(figures)
    if len(figures) != len(corners):
        raise RunError(f"{len(figures)} column runs came back for {len(corners)} corners")
    steps, restores = {}, {}
    for corner, values in zip(corners, figures):
        missing = [name for name in COLUMN_FIGURES if name not in values]
        if missing:
            raise RunError(f"the column run at {corner.name} printed no {', '.join(missing)}")

        # refuse a write that did not overturn its cell
        for side, written_high in (("bl", False), ("blb", True)):
            stored = values[f"stored_{side}_v"]
            if (stored > HALF * corner.vdd) != written_high:
                raise RunError(f"the write with {side.upper()} low at {corner.name} left Q at {stored:.3f} V, "
                               "so the cell was not written")
            if values[f"step_{side}_v"] > values[f"held_{side}_v"]:
                raise RunError(f"the lowest {side.upper()} after the write at {corner.name} lies above the "
                               "level held during it")
        steps[corner.name] = {
            "bl_held_mv": round(values["held_bl_v"] * 1e3, 1), "bl_step_mv": round(values["step_bl_v"] * 1e3, 1),
            "blb_held_mv": round(values["held_blb_v"] * 1e3, 1),
            "blb_step_mv": round(values["step_blb_v"] * 1e3, 1),
            "lowest_mv": round(min(values["step_bl_v"], values["step_blb_v"]) * 1e3, 1),
        }

        # keep the slowest of the four restores
        names = ("restore_bl_s", "restore_blb_s", "restore_written_bl_s", "restore_written_blb_s")
        for name in names:
            if values[name] <= 0:
                raise RunError(f"{name} at {corner.name} is {values[name]:g} s, not a restore time")
        slowest = max(values[name] for name in names)
        restores[corner.name] = {
            "from_0v_ps": round(max(values["restore_bl_s"], values["restore_blb_s"]) * 1e12, 1),
            "after_write_ps": round(max(values["restore_written_bl_s"], values["restore_written_blb_s"]) * 1e12, 1),
            "slowest_ps": round(slowest * 1e12, 1), "target_ps": round(target * 1e12, 1),
            "meets": bool(slowest <= target),
        }
    return steps, restores


def slowest(restores):
    """Return (corner, entry) of the slowest restore."""
    if not restores:
        raise SizingError("no restore run to judge")
    name = max(restores, key=lambda corner: restores[corner]["slowest_ps"])
    return name, restores[name]
