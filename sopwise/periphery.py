# Periphery sizes of the column
import re
from pathlib import Path

from sopwise import kit
from sopwise.cellsize import SizingError, netlist_block, round_up
from sopwise.ngspice import RunError
from sopwise.sizes import BLOCK_ROLES, SizesError, check_device

OFFSET_BENCH = "benches/offset.spice"
LEAST_WIDTH = kit.PERIPHERY_WIDTH[kit.NFET][0]
LEAST_LENGTH = kit.PERIPHERY_LENGTH[kit.NFET][0]

# Restore a bitline from 0 V within this share of the precharge window
PRECHARGE_SHARE = 0.25

# Highest level, as a share of VDD, at which the write driver may hold the
# bitline it pulls down against the written row's clamp and cell
WRITE_LEVEL = 0.1

# Latch devices of the sense amplifier
# At 0.5 um the latch did not resolve a 15 mV input within the sense window at
# sf, -40 C, where Vtn + |Vtp| exceeds VDD, and at 0.15 um the 30-sample offset
# sigma was 18 mV with a 2.0 um pair; 0.25 um gave 8 mV with a 3.0 um pair.
LATCH_LENGTH = 0.25
LATCH_PULL_UP_SHARE = 0.5

# Matching coefficient of the sense amplifier's offset, in V um
# The 30-sample offset sigma of a 3.0/0.25 um pair (pull-ups 1.5/0.25 um) was
# 8.30 mV at sf on the schematic, so sigma * sqrt(W L) is 7.19 mV um.
LATCH_MATCHING = 7.19e-3

# Share of the offset target given to the input pair's matching
OFFSET_SHARE = 0.8

# Isolation and output devices
ISOLATION = (0.84, LEAST_LENGTH)
OUTPUT_N = (LEAST_WIDTH, LEAST_LENGTH)
OUTPUT_P = (2 * LEAST_WIDTH, LEAST_LENGTH)

# Least Q, as a share of VDD, of the level run's cell before the write
WRITE_START_Q = 0.9

# Level run: WE rises at WRITE_START, and the run ends at WRITE_END, in ns
WRITE_START = 1.0
WRITE_END = 6.0

# Write-driver level and write-trip decks of one cell and its clamps
# VCL is an ideal source at the tap, a stand-in for the ladder. The cell
# starts with Q at 1 and the driver pulls BL towards 0 V; BLB is left to the
# cell and its clamp, as a precharged bitline would be.
# The level deck is a transient from Q at 1 with WE low for the first
# nanosecond, because an operating point of the latch can settle in either
# state or at its metastable point whatever the driver does. At ff the
# operating point with WE low gave Q = QB = 0.43 VDD.
LEVEL_DECK = """* sopwise write driver level against the clamps
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0
vcl vcl 0 {{{tap}*supply}}
vwl wl 0 {{supply}}
vwe we 0 pwl 0 0 {start}n 0 {rise}n {{supply}}
vdin din 0 0
xcell bl blb wl vcl vdd vss sopwise_cell
xdriver bl blb din we vdd vss sopwise_write
.ic v(xcell.q)={{supply}} v(xcell.qb)=0
.control
tran 10p {end}n
meas tran write_start_q_v find v(xcell.q) at={start}n
let last = length(time) - 1
let level = v(bl)[last]
let stored = v(xcell.q)[last]
echo "write_level_v = $&level"
echo "write_q_v = $&stored"
.endc
.end
"""

TRIP_DECK = """* sopwise write-trip voltage of the cell
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0
vcl vcl 0 {{{tap}*supply}}
vwl wl 0 {{supply}}
vbl bl 0 {{supply}}
xcell bl blb wl vcl vdd vss sopwise_cell
.nodeset v(xcell.q)={{supply}} v(xcell.qb)=0
.control
op
let top = v(vdd)
set top = "$&top"
dc vbl $top 0 -1m
meas dc write_trip_v find v(bl) when v(xcell.q)={half}*v(vdd) fall=1
.endc
.end
"""


def snap_up(value):
    """Round a size in um up to the sizing step."""
    return round(round_up(value, kit.SIZE_STEP), 3)


def precharge_window(timing):
    """Return the time in s that PRE_B is low in each cycle.

    Both PRE_B edges sit at the ends of their tolerance that shorten it.
    """
    return timing.cycle - (timing.pre_b.fall - timing.pre_b.rise) - 2 * timing.pre_b.tolerance


def precharge_sizes(points, column_farads, timing):
    """Return the precharge sizes and the worst corner.

    A saturated load restores the column's bitline from 0 V to VDD in the
    given share of the precharge window: W/L = C VDD / (t kp/2 (VDD - |Vtp|)^2).
    """
    time = PRECHARGE_SHARE * precharge_window(timing)

    def aspect(name):
        point = points[name]
        current = point["kp"] / 2 * (point["vdd"] - point["vthp"]) ** 2
        return column_farads[name] * point["vdd"] / (time * current)
    worst = max(points, key=aspect)
    load = (max(LEAST_WIDTH, snap_up(aspect(worst) * LEAST_LENGTH)), LEAST_LENGTH)
    return {"load": load, "equaliser": load}, worst, aspect(worst)


def write_aspect(point, cell):
    """Return the least W/L of each of the driver's two series nfets at one corner.

    The written row's clamp (gate at VDD, source on the bitline at 0 V) and the
    cell's pull-up through its access device feed the bitline, each as a
    saturated device. Two equal series nfets in deep triode hold the bitline at
    V = I 2 / (kn (W/L) (VDD - Vtn)), which must stay below WRITE_LEVEL VDD.
    """
    drive_n = point["vdd"] - point["vthn"]
    clamp = cell["clamp"][0] / cell["clamp"][1]
    pull_up = cell["pull_up"][0] / cell["pull_up"][1]
    current = point["kn"] / 2 * clamp * drive_n ** 2 + point["kp"] / 2 * pull_up * (point["vdd"] - point["vthp"]) ** 2
    return 2 * current / (point["kn"] * drive_n * WRITE_LEVEL * point["vdd"])


def write_level_estimate(point, cell, write):
    """Return the hand estimate in V of the bitline level that the driver holds with the clamp alone."""
    if write["enable"] != write["data"]:
        raise SizingError("the level estimate needs equal enable and data devices")
    clamp = cell["clamp"][0] / cell["clamp"][1]
    driver = write["enable"][0] / write["enable"][1]
    return clamp * (point["vdd"] - point["vthn"]) / driver


def write_sizes(points, cell):
    """Return the write-driver sizes and the worst corner."""
    worst = max(points, key=lambda name: write_aspect(points[name], cell))
    aspect = write_aspect(points[worst], cell)
    series = (max(LEAST_WIDTH, snap_up(aspect * LEAST_LENGTH)), LEAST_LENGTH)
    sizes = {"inverter_n": OUTPUT_N, "inverter_p": OUTPUT_P, "enable": series, "data": series}
    return sizes, worst, aspect


def sense_sizes(sigma_target):
    """Return the sense-amplifier sizes for an offset sigma target in V.

    The input pair takes OFFSET_SHARE of the target by Pelgrom's law,
    W L = (A / sigma)^2, at LATCH_LENGTH.
    """
    area = (LATCH_MATCHING / (OFFSET_SHARE * sigma_target)) ** 2
    pair = (snap_up(area / LATCH_LENGTH), LATCH_LENGTH)
    return {
        "isolation": ISOLATION,
        "input_bl": pair,
        "input_blb": pair,
        "latch_p": (max(LEAST_WIDTH, snap_up(LATCH_PULL_UP_SHARE * pair[0])), LATCH_LENGTH),
        "tail": (pair[0], LEAST_LENGTH),
        "output_n": OUTPUT_N,
        "output_p": OUTPUT_P,
    }


def sigma_target(spec):
    """Return the sense offset sigma target in V from the spec table's sense_offset row."""
    rows = [row for row in spec.specs if row.figure == "offset.offset_mv" and row.statistic == "sigma"]
    if len(rows) != 1 or rows[0].max is None:
        raise SizingError(f"{spec.path} needs one sigma row of offset.offset_mv with a max, "
                          f"and has {len(rows)}")
    return rows[0].max * 1e-3


def equation_sizes(spec, points, cell, column_farads, write_series=None):
    """Return ({section: sizes}, notes) of the precharge, write driver and sense amplifier.

    write_series, where given, sizes the write driver's enable and data
    devices in place of the equation, whose least aspect is still noted;
    the sizing step then judges the driver by simulation.
    """
    precharge, precharge_worst, precharge_aspect = precharge_sizes(points, column_farads, spec.timing)
    write, write_worst, aspect = write_sizes(points, cell)
    if write_series is not None:
        write = dict(write, enable=tuple(write_series), data=tuple(write_series))
    sense = sense_sizes(sigma_target(spec))
    sizes = {"precharge": precharge, "write": write, "sense": sense}

    # refuse what the layout cannot draw
    for section, roles in sizes.items():
        for role, (width, length) in roles.items():
            try:
                check_device(role, BLOCK_ROLES[section][role], {"w": width, "l": length}, section)
            except SizesError as error:
                raise SizingError(f"the equations give {error}") from error
    notes = {
        "precharge": {"worst_corner": precharge_worst, "load_aspect_least": round(precharge_aspect, 3),
                      "restore_share_of_window": PRECHARGE_SHARE},
        "write": {"worst_corner": write_worst, "series_aspect_least": round(aspect, 3),
                  "level_share_of_vdd": WRITE_LEVEL, "sized_by": "equation" if write_series is None else "count rule"},
        "sense": {"sigma_target_mv": round(sigma_target(spec) * 1e3, 3), "matching_v_um": LATCH_MATCHING,
                  "pair_share_of_target": OFFSET_SHARE},
    }
    return sizes, notes


def netlists(sizes, cell_netlist, work):
    """Netlist the clamp row, sense amplifier, write driver and precharge schematics; return {block: path}.

    The cell's netlist, made by the sizing step before, is passed in and returned as "cell".
    """
    folder = Path(work) / "periphery"
    paths = {name: netlist_block(f"sopwise_{name}", sizes[name], folder)
             for name in ("precharge", "write", "sense")}
    paths["clamp"] = netlist_block("sopwise_clamp", sizes["clamp_row"], folder)
    paths["cell"] = Path(cell_netlist)
    return paths


def bench_common_mode(path=OFFSET_BENCH):
    """Return the offset bench's input common mode as a share of VDD."""
    found = re.findall(r"^\.param\s+common\s*=\s*\{\s*([0-9.]+)\s*\*\s*supply\s*\}\s*$",
                       Path(path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SizingError(f"{path} sets the common mode {len(found)} times in the form common={{share*supply}}")
    return float(found[0])


def offset_jobs(corners, sense_netlist, work):
    """Return the offset bench jobs of every corner on nominal devices."""
    deck = Path(OFFSET_BENCH).read_text()
    return [{"deck_text": deck, "folder": Path(work) / f"offset_{corner.name}", "corner": corner,
             "includes": [sense_netlist], "expect": ("offset_mv",)} for corner in corners]


def write_jobs(corners, paths, work, tap):
    """Return the write-level and write-trip jobs of every corner."""
    level = LEVEL_DECK.format(tap=tap, start=WRITE_START, rise=WRITE_START + 0.1, end=WRITE_END)
    trip = TRIP_DECK.format(tap=tap, half=0.5)
    jobs = []
    for corner in corners:
        jobs.append({"deck_text": level, "folder": Path(work) / f"write_level_{corner.name}", "corner": corner,
                     "includes": [paths["cell"], paths["write"]],
                     "expect": ("write_start_q_v", "write_level_v", "write_q_v")})
        jobs.append({"deck_text": trip, "folder": Path(work) / f"write_trip_{corner.name}", "corner": corner,
                     "includes": [paths["cell"]], "expect": ("write_trip_v",)})
    return jobs


def write_margins(corners, figures):
    """Return {corner: level, trip, margin and whether the cell flipped} from the write jobs' figures.

    A missing figure, a level or trip outside the supply, or a cell that
    holds Q below WRITE_START_Q VDD before the write raises RunError. A driver
    that leaves the cell unwritten is recorded as not written.
    """
    if len(figures) != 2 * len(corners):
        raise RunError(f"{len(figures)} write runs came back for {len(corners)} corners")
    table = {}
    for index, corner in enumerate(corners):
        level, trip = figures[2 * index], figures[2 * index + 1]
        missing = [name for name in ("write_start_q_v", "write_level_v", "write_q_v") if name not in level]
        missing += [name for name in ("write_trip_v",) if name not in trip]
        if missing:
            raise RunError(f"{corner.name}: the write runs printed no {', '.join(missing)}")
        for name, value in (("write_level_v", level["write_level_v"]), ("write_trip_v", trip["write_trip_v"]),
                            ("write_start_q_v", level["write_start_q_v"]), ("write_q_v", level["write_q_v"])):
            if not -0.01 <= value <= corner.vdd + 0.01:
                raise RunError(f"{corner.name}: {name} = {value:g} V lies outside the supply")

        # refuse a cell that did not start at 1
        if level["write_start_q_v"] < WRITE_START_Q * corner.vdd:
            raise RunError(f"{corner.name}: the level run's cell holds Q at {level['write_start_q_v']:g} V "
                           f"before the write, below {WRITE_START_Q:g} VDD, so it cannot show a write")
        flipped = level["write_q_v"] < 0.5 * corner.vdd
        table[corner.name] = {
            "level_mv": round(level["write_level_v"] * 1e3, 1),
            "trip_mv": round(trip["write_trip_v"] * 1e3, 1),
            "margin_mv": round((trip["write_trip_v"] - level["write_level_v"]) * 1e3, 1),
            "written": flipped,
        }
    return table
