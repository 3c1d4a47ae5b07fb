# Sub-ground step bound tests
import math
from pathlib import Path

import numpy
import pytest

from sopwise import cellsize, kit, subground
from sopwise.ngspice import Corner, RunError, run_decks
from sopwise.sizes import read_cell_sizes
from sopwise.spec import read_spec

SIZES = Path("sizes/column16.yaml")
TABLE = Path("specs/column16.yaml")
TT = Corner("tt", "tt", 1.8, 27)
# The committed cell keeps its data to -VDD at tt, ss and ff, so the flip's
# second simulations run at sf, where it flips
SF = Corner("sf", "sf", 1.62, -40)
TAP = 0.9
ROWS = 16

# Current threshold of the column run in the tests, in A
# It stands in for a share of the read current, so that the column runs
# beside the read rather than after it.
THRESHOLD = 1e-6

# Diffusion terms of the schematic's devices
# The flip depth depends on them: without the six terms the device pair below
# crossed at 1086 mV at tt instead of 898 mV.
DIFFUSION = ("ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' "
             "nrs='0.29 / W'")

# Access device and pull-up alone, each with its drain held at VDD/2
# The access device's source is swept below ground with its gate and body at
# 0 V, and the pull-up's gate is at 0 V, as QB holds it before the flip.
PAIR_DECK = """* access device against the pull-up
vdd vdd 0 {vdd}
vq q 0 {half}
vqp qp 0 {half}
vbl bl 0 0
xaccess q 0 bl 0 {nfet} W={access_w} L={access_l} nf=1 {diffusion}
xpull qp 0 vdd vdd {pfet} W={pull_w} L={pull_l} nf=1 {diffusion}
.control
dc vbl 0 -{vdd} -1m
let balance = -i(vq) - i(vqp)
meas dc pair_bl_v find v(bl) when balance=0 cross=1
.endc
.end
"""

# Access device over the pull-down, both gates and the access drain at VDD
STACK_DECK = """* access device over the pull-down
vbl bl 0 {vdd}
xaccess bl bl q 0 {nfet} W={access_w} L={access_l} nf=1 {diffusion}
xpull q bl 0 0 {nfet} W={down_w} L={down_l} nf=1 {diffusion}
.control
op
let current = -i(vbl)
echo "stack_current_a = $&current"
.endc
.end
"""

# Column at rest on a coarse grid of BL levels, written out for interpolation
COARSE_DECK = """* column at rest on a coarse grid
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
dc vbl 0 -{bottom} -25m
wrdata coarse.txt i(vbl)
let count = length(v(bl))
echo "coarse_points = $&count"
.endc
.end
"""


def sizes():
    """Return the committed cell sizes as a deck takes them."""
    cell = read_cell_sizes(SIZES)
    return {"access_w": cell["access"][0], "access_l": cell["access"][1], "pull_w": cell["pull_up"][0],
            "pull_l": cell["pull_up"][1], "down_w": cell["pull_down"][0], "down_l": cell["pull_down"][1],
            "nfet": kit.model_name(kit.NFET), "pfet": kit.model_name(kit.PFET), "diffusion": DIFFUSION}


def coarse_deck():
    """Return the coarse column deck at tt."""
    cells = "\n".join(f"xrow{row} bl blb wl vcl vdd vss sopwise_cell" for row in range(ROWS))
    states = " ".join(f"v(xrow{row}.q)={{supply}} v(xrow{row}.qb)=0" for row in range(ROWS))
    return COARSE_DECK.format(tap=TAP, cells=cells, states=states, bottom=TT.vdd / 2)


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    """Run the three figures of the module and their checks at tt, all at once."""
    folder = tmp_path_factory.mktemp("subground")
    print("netlisting the committed schematics and running the tt decks")
    paths = subground.netlists(SIZES, folder / "schematic")
    values = sizes()
    jobs = [
        subground.flip_job(SF, paths, TAP, folder / "flip"),
        subground.read_job(TT, paths, folder / "read"),
        subground.junction_job(TT, paths, TAP, ROWS, THRESHOLD, folder / "junction"),
        cellsize.operating_point_job(TT, folder / "op"),
        {"deck_text": PAIR_DECK.format(vdd=SF.vdd, half=SF.vdd / 2, **values), "folder": folder / "pair",
         "corner": SF, "expect": ("pair_bl_v",)},
        cellsize.operating_point_job(SF, folder / "op_sf"),
        {"deck_text": STACK_DECK.format(vdd=TT.vdd, **values), "folder": folder / "stack", "corner": TT,
         "expect": ("stack_current_a",)},
        {"deck_text": coarse_deck(), "folder": folder / "coarse", "corner": TT, "includes": list(paths.values()),
         "expect": ("coarse_points",)},
    ]
    stuck = folder / "stuck.spice"
    stuck.write_text(".subckt sopwise_cell BL BLB WL VCL VDD VSS\nrq q vss 1k\nrqb qb vdd 1k\n.ends\n")
    jobs.append(subground.flip_job(TT, {"cell": stuck}, TAP, folder / "stuck"))
    names = ("flip", "read", "junction", "op", "pair", "op_sf", "stack", "coarse", "stuck")
    runs = dict(zip(names, run_decks(jobs)))
    runs["point"] = cellsize.operating_point_figures(TT, runs["op"])
    runs["point_sf"] = cellsize.operating_point_figures(SF, runs["op_sf"])
    runs["coarse_file"] = folder / "coarse" / "coarse.txt"
    return runs


def flip_figures(**changes):
    """Return the figures of a disturb run that flips at -0.8875 V at tt, with changes."""
    figures = {"flip_start_q_v": 1.8, "flip_bl_v": -0.8875}
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


def junction_figures(**changes):
    """Return the figures of a column run that crosses at -0.3942 V at tt, with changes."""
    figures = {f"junction_q{row}_start_v": 1.8 for row in range(ROWS)}
    figures.update({"junction_start_a": 3.7e-11, "junction_bl_v": -0.3942})
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


def entry(bound_mv=320.7, binds="junction"):
    return {"corner": "ss", "bound_mv": bound_mv, "binds": binds}


# Bound and verdict

@pytest.mark.parametrize("flip, junction, expected, binds", [
    (0.80, 0.30, 0.30, "junction"),
    (0.50, 0.30, 0.25, "flip"),
    (0.60, 0.30, 0.30, "junction"),
])
def test_bound_takes_the_lesser(flip, junction, expected, binds):
    print(f"flip depth {flip} V and junction bias {junction} V bound the step at {expected} V, set by {binds}")
    value, setter = subground.bound(flip, junction)
    assert value * 1e3 == pytest.approx(expected * 1e3, abs=1e-9)
    assert setter == binds


@pytest.mark.parametrize("level, holds, margin", [(-0.3206, True, 0.1), (-0.3208, False, -0.1)])
def test_step_just_inside_and_outside_the_bound(level, holds, margin):
    print(f"a step to {level * 1e3:.1f} mV against a bound of 320.7 mV {'holds' if holds else 'is a miss'}")
    verdict = subground.judge(level, entry())
    print(f"  {verdict['text']}")
    assert verdict["holds"] is holds
    assert verdict["margin_mv"] == pytest.approx(margin, abs=1e-6)
    assert verdict["text"] == (f"ss: the bitline steps to {level * 1e3:.1f} mV, 0.1 mV "
                               f"{'inside' if holds else 'beyond'} the bound of 320.7 mV set by the junction bias")


def test_step_names_the_flip_depth():
    print("a miss against a bound set by the flip depth names the flip depth")
    verdict = subground.judge(-0.5, entry(325.0, "flip"))
    assert not verdict["holds"] and verdict["text"].endswith("set by the flip depth")


@pytest.mark.parametrize("level", [None, "-0.06", float("nan"), float("-inf"), True, 0.061])
def test_garbled_step_fails(level):
    print(f"a measured step of {level!r} fails")
    with pytest.raises(RunError):
        subground.judge(level, entry())


def test_garbled_bound_entry_fails():
    print("a bound entry without its bound fails")
    with pytest.raises(RunError, match="lacks"):
        subground.judge(-0.06, {"corner": "ss", "binds": "flip"})


@pytest.mark.parametrize("flip, junction", [(None, 0.3), (0.8, float("nan")), (0.8, 0.0), ("0.8", 0.3),
                                            (-0.8, 0.3)])
def test_garbled_bound_figures_fail(flip, junction):
    print(f"a bound of flip depth {flip!r} and junction bias {junction!r} fails")
    with pytest.raises(RunError, match="not a positive number"):
        subground.bound(flip, junction)


# Figures of the runs

def test_flip_depth_from_the_crossing():
    print("a disturb run that crosses at -887.5 mV gives a depth of 887.5 mV")
    depth, kept = subground.flip_depth(TT, flip_figures())
    assert depth * 1e3 == pytest.approx(887.5, abs=1e-6) and not kept


def test_kept_cell_takes_vdd():
    print("a cell that keeps its data to -VDD is given a depth of VDD")
    figures = flip_figures(flip_bl_v=None, flip_restart_q_v=1.41, flip_kept=1.0)
    depth, kept = subground.flip_depth(TT, figures)
    assert depth * 1e3 == pytest.approx(1800.0, abs=1e-6) and kept


def test_kept_junction_takes_half_vdd():
    print("a bitline that stays under the threshold to -VDD/2 is given a bias of VDD/2")
    bias, kept = subground.junction_bias(TT, junction_figures(junction_bl_v=None, junction_kept=1.0),
                                         THRESHOLD, ROWS)
    assert bias * 1e3 == pytest.approx(900.0, abs=1e-6) and kept


@pytest.mark.parametrize("figures, message", [
    (flip_figures(flip_start_q_v=None), "printed no flip_start_q_v"),
    (flip_figures(flip_bl_v=None), "printed neither"),
    (flip_figures(flip_kept=1.0), "printed both"),
    (flip_figures(flip_bl_v="-0.88"), "is not a number"),
    (flip_figures(flip_bl_v=float("nan")), "is not a number"),
    (flip_figures(flip_bl_v=0.2), "outside the sweep"),
    (flip_figures(flip_bl_v=-1.9), "outside the sweep"),
])
def test_missing_or_garbled_flip_figures_fail(figures, message):
    print(f"disturb figures {figures} fail: {message}")
    with pytest.raises(RunError, match=message):
        subground.flip_depth(TT, figures)


@pytest.mark.parametrize("figures, message", [
    ({"read_q_v": 0.16}, "printed no read_current_a"),
    ({"read_current_a": 1.37e-4}, "printed no read_q_v"),
    ({"read_current_a": -1.37e-4, "read_q_v": 0.16}, "drew"),
    ({"read_current_a": None, "read_q_v": 0.16}, "is not a number"),
])
def test_missing_or_garbled_read_figures_fail(figures, message):
    print(f"read figures {figures} fail: {message}")
    with pytest.raises(RunError, match=message):
        subground.read_current(TT, figures)


@pytest.mark.parametrize("figures, message", [
    (junction_figures(junction_q15_start_v=None), "printed no junction_q15_start_v"),
    (junction_figures(junction_start_a=None), "printed no junction_start_a"),
    (junction_figures(junction_bl_v=None), "printed neither"),
    (junction_figures(junction_kept=1.0), "printed both"),
    (junction_figures(junction_bl_v=-0.95), "outside the sweep"),
    (junction_figures(junction_bl_v=float("inf")), "is not a number"),
])
def test_missing_or_garbled_junction_figures_fail(figures, message):
    print(f"a column run with {message} fails")
    with pytest.raises(RunError, match=message):
        subground.junction_bias(TT, figures, THRESHOLD, ROWS)


@pytest.mark.parametrize("run, figures", [
    ("flip", flip_figures(flip_start_q_v=0.0)),
    ("flip", flip_figures(flip_bl_v=None, flip_restart_q_v=0.05, flip_kept=1.0)),
    ("read", {"read_current_a": 1.37e-4, "read_q_v": 1.8}),
    ("junction", junction_figures(junction_q7_start_v=0.01)),
    ("junction", junction_figures(junction_start_a=2e-6)),
])
def test_wrong_start_state_fails(run, figures):
    print(f"a {run} run from the wrong state is refused")
    with pytest.raises(RunError, match="refused|not below the threshold"):
        if run == "flip":
            subground.flip_depth(TT, figures)
        elif run == "read":
            subground.read_current(TT, figures)
        else:
            subground.junction_bias(TT, figures, THRESHOLD, ROWS)


def test_cell_stuck_at_zero_is_refused(tt_runs):
    print("a disturb run on a cell whose Q sits at 0 V prints its start state and is refused")
    print(f"  {tt_runs['stuck']}")
    assert set(tt_runs["stuck"]) == {"flip_start_q_v"}
    with pytest.raises(RunError, match="Q started at 0.000 V"):
        subground.flip_depth(TT, tt_runs["stuck"])


# Runs at tt against hand estimates and second runs

def square_law_flip(point, cell):
    """Return the access device's Vgs in V at which its saturated current equals the pull-up's."""
    access = cell["access"][0] / cell["access"][1]
    pull_up = cell["pull_up"][0] / cell["pull_up"][1]
    return point["vthn"] + (point["vdd"] - point["vthp"]) * math.sqrt(point["kp"] * pull_up / (point["kn"] * access))


def square_law_read(point, cell):
    """Return the read current in A of a saturated access device over a pull-down in triode."""
    access = cell["access"][0] / cell["access"][1]
    down = cell["pull_down"][0] / cell["pull_down"][1]
    drive = point["vdd"] - point["vthn"]

    # Bisect the rise of Q where the two currents meet
    low, high = 0.0, drive
    for _ in range(60):
        rise = (low + high) / 2
        if access / 2 * (drive - rise) ** 2 > down * (drive * rise - rise ** 2 / 2):
            low = rise
        else:
            high = rise
    return point["kn"] / 2 * access * (drive - low) ** 2


@pytest.mark.xfail(strict=True, reason="listed miss: the square law at zero body bias puts the flip at 1612 mV "
                   "below ground and the run at 1046 mV at sf, because the forward-biased body of the access "
                   "device lowers its threshold at the flip; at the earlier sizes it was 1510 against 888 mV at tt")
def test_flip_depth_against_square_law(tt_runs):
    print("flip depth at sf against the access Vgs at which the square law gives it the pull-up's current")
    estimate = square_law_flip(dict(tt_runs["point_sf"], vdd=SF.vdd), read_cell_sizes(SIZES))
    depth, kept = subground.flip_depth(SF, tt_runs["flip"])
    print(f"estimate {estimate * 1e3:.1f} mV, simulated {depth * 1e3:.1f} mV")
    assert not kept
    assert depth * 1e3 == pytest.approx(estimate * 1e3, abs=200)


def test_flip_depth_against_the_device_pair(tt_runs):
    print("flip depth at sf against the level at which the access device alone carries the pull-up's current")
    depth, kept = subground.flip_depth(SF, tt_runs["flip"])
    pair = -tt_runs["pair"]["pair_bl_v"]
    print(f"device pair {pair * 1e3:.1f} mV, cell {depth * 1e3:.1f} mV")
    assert not kept
    assert depth * 1e3 == pytest.approx(pair * 1e3, abs=30)


@pytest.mark.xfail(strict=True, reason="listed miss: the square law gives 81.9 uA and the run 221.2 uA at tt, "
                   "because kn comes from gm at full drive, where an op run of the access device alone gave a "
                   "current of 0.89 gm times the overdrive at the earlier sizes (71.4 against 137.1 uA), not the "
                   "half of it that the square law takes")
def test_read_current_against_square_law(tt_runs):
    print("read current at tt against a saturated access device over a pull-down in triode by the square law")
    estimate = square_law_read(dict(tt_runs["point"], vdd=TT.vdd), read_cell_sizes(SIZES))
    current = subground.read_current(TT, tt_runs["read"])
    print(f"estimate {estimate * 1e6:.1f} uA, simulated {current * 1e6:.1f} uA")
    assert current * 1e6 == pytest.approx(estimate * 1e6, abs=20)


def test_read_current_against_the_device_stack(tt_runs):
    print("read current at tt against the access device and pull-down alone")
    current = subground.read_current(TT, tt_runs["read"])
    stack = tt_runs["stack"]["stack_current_a"]
    print(f"device stack {stack * 1e6:.2f} uA, cell {current * 1e6:.2f} uA")
    assert current * 1e6 == pytest.approx(stack * 1e6, abs=2)


def test_junction_bias_against_the_coarse_grid(tt_runs):
    print(f"junction bias at tt for {THRESHOLD * 1e6:g} uA against a log interpolation of a 25 mV grid")
    bias, kept = subground.junction_bias(TT, tt_runs["junction"], THRESHOLD, ROWS)
    data = numpy.loadtxt(tt_runs["coarse_file"])
    levels, currents = data[:, 0], data[:, 1]
    assert len(levels) == tt_runs["coarse"]["coarse_points"]

    # Interpolate the logarithm of the current between the points around the threshold
    index = int(numpy.argmax(currents >= THRESHOLD))
    assert index > 0 and currents[index - 1] > 0, "the coarse grid does not straddle the threshold"
    share = math.log(THRESHOLD / currents[index - 1]) / math.log(currents[index] / currents[index - 1])
    coarse = -(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    print(f"coarse grid {coarse * 1e3:.1f} mV, sweep {bias * 1e3:.1f} mV")
    assert not kept
    assert bias * 1e3 == pytest.approx(coarse * 1e3, abs=5)


def test_tt_corner_is_the_table_corner():
    print("the tests' tt corner is that of specs/column16.yaml")
    assert read_spec(TABLE).corners[0] == TT
