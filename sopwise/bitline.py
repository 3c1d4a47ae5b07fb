# Bitline capacitance per row
import math
from pathlib import Path

from sopwise import kit
from sopwise.ngspice import RunError, run_deck, run_decks

CELL = "sopwise_cell"
FREQUENCY = 10e6
AC_AMPLITUDE = 1.0
CLAMP_RAIL_OF_VDD = 0.9
HELD_OF_VDD = 0.9
DEVICE_FIGURE = "bitline_device_f"
STORED_FIGURE = "bitline_q_v"
FEMTO = 1e-15
ATTO = 1e-18
NM_UM = 1e-3

# Hold Q high on the access device under test
# The access device then sits in accumulation with both ends at VDD. At tt
# the figure with Q low differs by under 0.01 %, and Q high is the larger.
DEVICE_DECK = """* sopwise bitline capacitance of one row
xcell bl blb wl vcl vdd 0 {cell}
vdd vdd 0 {{vdd}}
vwl wl 0 0
vcl vcl 0 {{{rail}*vdd}}
vbl bl 0 dc {bias} ac {amplitude:g}
vblb blb 0 {bias}
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
.control
op
let stored = v(xcell.q)
echo "{stored_figure} = $&stored"
ac lin 1 {frequency:g} {frequency:g}
let capacitance = -imag(i(vbl)) / (2 * pi * {frequency:g} * {amplitude:g})
echo "{device_figure} = $&capacitance"
.endc
.end
"""


def device_deck(corner, bias=None):
    """Return the deck that measures one row's devices on BL."""
    level = "{vdd}" if bias is None else f"{bias:g}"
    return DEVICE_DECK.format(cell=CELL, rail=CLAMP_RAIL_OF_VDD, bias=level, amplitude=AC_AMPLITUDE,
                              vdd=f"{corner.vdd:g}", frequency=FREQUENCY,
                              stored_figure=STORED_FIGURE, device_figure=DEVICE_FIGURE)


def device_job(netlist, corner, folder, bias=None):
    """Return the run_deck job that measures one row's devices on BL."""
    return {"deck_text": device_deck(corner, bias), "folder": folder, "corner": corner,
            "includes": [netlist], "expect": (STORED_FIGURE, DEVICE_FIGURE)}


def device_result(corner, figures, folder):
    """Return the capacitance in F of one row's devices from the run's figures.

    A cell that lost its state or a figure that is not a capacitance raises
    RunError.
    """
    # refuse a cell that lost its state
    if figures[STORED_FIGURE] < HELD_OF_VDD * corner.vdd:
        raise RunError(f"the cell did not hold Q high at {corner.name}: "
                       f"Q = {figures[STORED_FIGURE]:g} V; see {folder}/run.log")
    capacitance = figures[DEVICE_FIGURE]
    if capacitance <= 0:
        raise RunError(f"{DEVICE_FIGURE} is {capacitance:g} at {corner.name}, not a capacitance")
    return capacitance


def device_capacitance(netlist, corner, folder, bias=None):
    """Return the small-signal capacitance in F that one row puts on BL.

    WL is at 0 V, VCL at 0.9 VDD, Q is held high by the cell itself, and
    BL and BLB sit at bias (the precharge level VDD by default). The figure
    is imag(I) / (2 pi f Vac) of the BL source at one frequency, so it
    holds the access and clamp junctions, their overlap and fringe, and
    anything else of the cell on BL.
    """
    figures = run_deck(**device_job(netlist, corner, folder, bias))
    return device_result(corner, figures, folder)


def wire_capacitance(length_um):
    """Return the capacitance in F of a met1 bitline between two grounded neighbours.

    The bitline and both neighbours lie at the least met1 width and space.
    In Magic's model every um of the line carries:
      area      Ca * w
      fringe    2 * Cp * (2 / pi) * atan(k * Ca * s), the part the neighbours leave
      sidewall  2 * Csw / (s + offset), the coupling to both neighbours
    with Ca, Cp, Csw and offset from the kit's Magic technology file and k
    the fringe shielding factor of Magic's extractor. The ends of the line
    are left out, because a row is a piece of a longer line.
    """
    # take the track from the rules
    width = kit.BITLINE_WIDTH * NM_UM
    space = kit.BITLINE_SHIELD_SPACE * NM_UM

    # add the three parts per um
    area = kit.MET1_AREA_CAPACITANCE * width
    unshielded = 2 / math.pi * math.atan(kit.MAGIC_FRINGE_SHIELD * kit.MET1_AREA_CAPACITANCE * space)
    fringe = 2 * kit.MET1_PERIMETER_CAPACITANCE * unshielded
    sidewall = 2 * kit.MET1_SIDEWALL_CAPACITANCE / (space + kit.MET1_SIDEWALL_OFFSET)
    return length_um * (area + fringe + sidewall) * ATTO


def row_figures(device, height_um):
    """Return the device, wire and total capacitance of one row in fF."""
    device = device / FEMTO
    wire = wire_capacitance(height_um) / FEMTO
    return {"device_ff": device, "wire_ff": wire, "total_ff": device + wire}


def per_row_all(netlist, corners, work, height_um):
    """Return {corner: capacitances of one row in fF}, one run a corner at once."""
    folders = [Path(work) / f"bitline_{corner.name}" for corner in corners]
    jobs = [device_job(netlist, corner, folder) for corner, folder in zip(corners, folders)]
    found = {}
    for corner, folder, figures in zip(corners, folders, run_decks(jobs)):
        found[corner.name] = row_figures(device_result(corner, figures, folder), height_um)
    return found
