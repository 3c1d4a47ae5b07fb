# Sense amplifier offset study
import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import yaml

from sopwise.cellsize import SizingError, netlist_block
from sopwise import periphery
from sopwise.ngspice import Corner, RunError, run_decks
from sopwise.sizes import SizesError, read_block_sizes, read_cell_sizes
from sopwise.spec import SpecError, read_spec

CONFIG = "signoff/sopwise.toml"
BENCH = "offset"
ROWS = ("sense_offset_sys", "sense_offset", "sense_offset_mean")
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Latch sizes tried, as (input W, L, pull-up W, L) in um
VARIANTS = {
    "pair_2.0_0.50": (2.0, 0.5, 1.0, 0.5),
    "pair_2.0_0.15": (2.0, 0.15, 1.0, 0.15),
    "pair_4.0_0.15": (4.0, 0.15, 2.0, 0.15),
    "pair_2.0_0.30": (2.0, 0.3, 1.0, 0.3),
    "pair_3.0_0.25": (3.0, 0.25, 1.5, 0.25),
}


# Read of one row of a column on the schematic, for the common mode at SAE
# Row 0 stores 1 and reads; the other rows store 0 with their word lines off.
# VCL is an ideal source at 0.9 VDD, a stand-in for the ladder, the write
# driver is at rest, and each bitline carries the sizing step's met1 wire
# estimate over the rows and the periphery.
READ_DECK = """* sopwise schematic read of a {rows}-row column
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0
vcl vcl 0 {{{tap}*supply}}
vpre pre_b 0 pwl(0 0 {pre_rise}n 0 {pre_end}n {{supply}})
vwl wl0 0 pwl(0 0 {wl_rise}n 0 {wl_high}n {{supply}} {wl_fall}n {{supply}} {wl_low}n 0)
vsae sae 0 pwl(0 0 {sae_rise}n 0 {sae_high}n {{supply}})
voff wloff 0 0
{cells}
cwire_bl bl 0 {wire}f
cwire_blb blb 0 {wire}f
xprecharge bl blb pre_b vdd vss sopwise_precharge
xwrite bl blb vss vss vdd vss sopwise_write
xsense bl blb sae dout vdd vss sopwise_sense
.ic {states}
.control
tran 5p {stop}n
meas tran bl_at_sae find v(bl) at={sae_rise}n
meas tran blb_at_sae find v(blb) at={sae_rise}n
meas tran dout_end find v(dout) at={stop}n
let ratio = (bl_at_sae + blb_at_sae) / (2 * v(vdd)[0])
echo "common_mode_of_vdd = $&ratio"
.endc
.end
"""
EDGE_NS = 0.05
READ_FIGURES = ("bl_at_sae", "blb_at_sae", "dout_end", "common_mode_of_vdd")

# Crossings that the five corners leave out
CROSSINGS = [
    Corner("ss_cold", "ss", 1.62, -40),
    Corner("ff_hot_low_supply", "ff", 1.62, 125),
    Corner("ss_low_passives", "ss", 1.62, 125, "low"),
    Corner("ff_high_passives", "ff", 1.98, -40, "high"),
]


class StudyError(RuntimeError):
    """A study run failed or printed no figure."""


def say(text):
    print(f"sense study: {text}", flush=True)


def variant_sizes(sized, variant):
    """Return the sense sizes with the latch of one variant."""
    input_width, input_length, pull_up_width, pull_up_length = variant
    sizes = dict(sized)
    sizes["input_bl"] = sizes["input_blb"] = (input_width, input_length)
    sizes["latch_p"] = (pull_up_width, pull_up_length)
    sizes["tail"] = (input_width, sizes["tail"][1])
    return sizes


def read_values(path):
    """Return {row: value} of one corner from signoff's values.csv."""
    if not path.is_file():
        raise StudyError(f"signoff wrote no {path}")
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                values[entry["row"]] = float(entry["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise StudyError(f"{path}: unreadable line {entry}") from error
    missing = [row for row in ROWS if row not in values]
    if missing:
        raise StudyError(f"{path} has no value of {', '.join(missing)}")
    return values


def run_corner(folder, corner, cores):
    """Run the offset bench with its 30 samples at one corner on the netlists in folder."""
    out = folder / f"signoff_{corner}"
    command = ["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", corner, "-j", str(cores),
               "-D", f"netlists={folder}", "--out", str(out)]
    with open(folder / f"signoff_{corner}.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)
    # Take exit 1 as a missed row only where signoff sim ran to its closing line
    log = folder / f"signoff_{corner}.log"
    lines = log.read_text(errors="replace").splitlines()
    finished = bool(lines) and lines[-1].startswith("Not a sign-off")
    if result.returncode not in (0, 1) or not finished:
        raise StudyError(f"signoff sim exited {result.returncode}; see {log}")
    found = list(out.rglob("values.csv"))
    if len(found) != 1:
        raise StudyError(f"signoff sim left {len(found)} values.csv files in {out}")
    return read_values(found[0])


def read_deck(spec, wire_ff, tap=0.9):
    """Return the deck of a one-row read of the spec table's column; wire_ff is each bitline's wire."""
    timing = spec.timing
    cells = [f"xrow{row} bl blb {'wl0' if row == 0 else 'wloff'} vcl vdd vss sopwise_cell" for row in range(spec.rows)]
    states = " ".join(f"v(xrow{row}.q)={'{supply}' if row == 0 else 0} v(xrow{row}.qb)={0 if row == 0 else '{supply}'}"
                      for row in range(spec.rows))
    ns = 1e9
    return READ_DECK.format(
        rows=spec.rows, tap=tap, cells="\n".join(cells), states=states, wire=f"{wire_ff:.3f}",
        pre_rise=f"{timing.pre_b.rise * ns:g}", pre_end=f"{timing.pre_b.rise * ns + EDGE_NS:g}",
        wl_rise=f"{timing.word_line.rise * ns:g}", wl_high=f"{timing.word_line.rise * ns + EDGE_NS:g}",
        wl_fall=f"{timing.word_line.fall * ns:g}", wl_low=f"{timing.word_line.fall * ns + EDGE_NS:g}",
        sae_rise=f"{timing.sae.rise * ns:g}", sae_high=f"{timing.sae.rise * ns + EDGE_NS:g}",
        stop=f"{timing.sae.fall * ns - 0.1:g}")


def check_reads(corners, results):
    """Raise StudyError unless the read of a stored 1 at every corner gave every figure and read 1."""
    corners, results = list(corners), list(results)
    if len(results) != len(corners):
        raise StudyError(f"{len(results)} reads for {len(corners)} corners")
    for corner, figures in zip(corners, results):
        for name in READ_FIGURES:
            value = figures.get(name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise StudyError(f"the read at {corner.name} gave no number for {name}: {value!r}")

    # Refuse a common mode from a read that gave the wrong data
    wrong = [corner.name for corner, figures in zip(corners, results) if figures["dout_end"] < 0.5 * corner.vdd]
    if wrong:
        raise StudyError(f"the read of a stored 1 gave DOUT low at {', '.join(wrong)}")

    # Refuse bitlines the wrong way round, because the cell storing 1 pulls BLB
    swapped = [corner.name for corner, figures in zip(corners, results)
               if figures["bl_at_sae"] <= figures["blb_at_sae"]]
    if swapped:
        raise StudyError(f"the read of a stored 1 left BL at or below BLB at SAE at {', '.join(swapped)}")


def common_mode(args):
    """Print the common mode of BL and BLB at SAE in a schematic read at every corner."""
    try:
        spec = read_spec(args.spec)
        data = yaml.safe_load(Path(args.sizes).read_text())
        loads = data["bitline"]["corners"]
        wire = {name: spec.rows * entry["row_wire_ff"] + entry["periphery_wire_ff"] for name, entry in loads.items()}
        blocks = {name: read_block_sizes(args.sizes, name) for name in ("precharge", "write", "sense")}
        cell = read_cell_sizes(args.sizes)
    except (SpecError, SizesError, KeyError, TypeError, OSError, yaml.YAMLError) as error:
        print(f"sense study: {error}", file=sys.stderr)
        return 1
    folder = Path(args.work) / "common_mode"
    try:
        netlists = [netlist_block("sopwise_cell", cell, folder)]
        netlists += [netlist_block(f"sopwise_{name}", sizes, folder) for name, sizes in blocks.items()]
        corners = list(spec.corners)
        jobs = [{"deck_text": read_deck(spec, wire[corner.name]), "folder": folder / corner.name,
                 "corner": corner, "includes": netlists,
                 "expect": READ_FIGURES} for corner in corners]
        results = run_decks(jobs, args.cores)
        check_reads(corners, results)
    except (SizingError, RunError, StudyError, OSError) as error:
        print(f"sense study: {error}", file=sys.stderr)
        return 1
    print("| Corner | BL at SAE (V) | BLB at SAE (V) | Common mode of VDD | DOUT at the end (V) |")
    print("|---|---|---|---|---|")
    for corner, figures in zip(corners, results):
        print(f"| {corner.name} | {figures['bl_at_sae']:.3f} | {figures['blb_at_sae']:.3f} | "
              f"{figures['common_mode_of_vdd']:.3f} | {figures['dout_end']:.3f} |")
    return 0


def crossings(args):
    """Print the nominal offset of one sense netlist at the crossing corners."""
    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"sense study: no netlist {netlist}", file=sys.stderr)
        return 1
    try:
        jobs = periphery.offset_jobs(CROSSINGS, netlist.resolve(), Path(args.work) / "crossings")
        results = run_decks(jobs, args.cores)
    except (RunError, OSError) as error:
        print(f"sense study: {error}", file=sys.stderr)
        return 1
    print("| Crossing | Process | VDD (V) | Temperature (C) | Passives | Offset, nominal (mV) |")
    print("|---|---|---|---|---|---|")
    for corner, figures in zip(CROSSINGS, results):
        print(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.passives} | "
              f"{figures['offset_mv']:.2f} |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Study the sense amplifier's offset and its input common mode.")
    parser.add_argument("--sizes", default="sizes/column16.yaml")
    parser.add_argument("--spec", default="specs/column16.yaml")
    parser.add_argument("--work", default="build/study/sense_offset")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--common-mode", action="store_true",
                        help="run the schematic read of the column instead of the offset variants")
    parser.add_argument("--crossings", action="store_true",
                        help="run the offset bench on --netlist at the crossing corners instead")
    parser.add_argument("--netlist", default="build/extracted/sopwise_sense.spice")
    args = parser.parse_args(argv)
    if args.common_mode:
        return common_mode(args)
    if args.crossings:
        return crossings(args)
    try:
        sized = read_block_sizes(args.sizes, "sense")
    except SizesError as error:
        print(f"sense study: {error}", file=sys.stderr)
        return 1

    # The sized latch runs at every corner, the others at tt and sf
    cases = {"sized": (sized, CORNERS)}
    for name, variant in VARIANTS.items():
        cases[name] = (variant_sizes(sized, variant), ("tt", "sf"))
    half = dict(sized)
    width, length = sized["input_bl"]
    half["input_bl"] = (round(width / 2, 3), length)
    cases["sized_half_input_bl"] = (half, CORNERS)

    print("| Case | Input pair | Pull-ups | Corner | Offset, nominal (mV) | Sigma, 30 samples (mV) | Mean (mV) |")
    print("|---|---|---|---|---|---|---|")
    for name, (sizes, corners) in cases.items():
        folder = Path(args.work) / name
        try:
            netlist_block("sopwise_sense", sizes, folder)
            for corner in corners:
                say(f"{name} at {corner}")
                values = run_corner(folder.resolve(), corner, args.cores)
                pair = "{:g}/{:g}".format(*sizes["input_bl"])
                if sizes["input_bl"] != sizes["input_blb"]:
                    pair += " and {:g}/{:g}".format(*sizes["input_blb"])
                print(f"| {name} | {pair} | {sizes['latch_p'][0]:g}/{sizes['latch_p'][1]:g} | {corner} | "
                      f"{values['sense_offset_sys']:.2f} | {values['sense_offset']:.2f} | "
                      f"{values['sense_offset_mean']:.2f} |", flush=True)
        except (StudyError, SizingError, OSError) as error:
            print(f"sense study: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
