# Two-row count on a schematic column: levels, data kept, rail, with mismatch
#
# One deck holds four columns, one for each pair of weights in rows 0 and 1,
# each on its own rail (the spec table's tap through the rail's Thevenin
# resistance, decoupled by its capacitor). The columns run one sequence of
# writes and counts, so that every count comes right after a write and the
# rail's recovery is part of every level. VDD carries the supply square in
# one of its two phases, and every control line swings to VDD as it moves.
import math
from dataclasses import dataclass
from pathlib import Path

from sopwise.column import COLUMN_SUBCKT as COLUMN
from sopwise.ngspice import Corner, RunError

WEIGHTS = ((0, 0), (0, 1), (1, 0), (1, 1))
ROWS = 16
COUNT_ROWS = (0, 1)
WRITE_ROW = 2
EDGE = 50e-12
STEP = 50e-12

# One cycle each: a write of WRITE_ROW with its data, or a count with the
# inputs of rows 0 and 1. Each count with a raised row follows a write.
SEQUENCE = (("write", 0), ("write", 1), ("count", (1, 1)), ("write", 0), ("count", (1, 0)),
            ("write", 1), ("count", (0, 1)), ("count", (0, 0)))
INPUTS = tuple(step for kind, step in SEQUENCE if kind == "count")

# Supply square: VDD steps between its quiet level (the high phase) and
# SQUARE below it (the low phase, 1.52 V at a 1.62 V corner, as the plan's
# section "The column" names it), with 1 ns edges in the middle of the
# precharge, so that the whole access from the release of the bitlines to the
# strobe lies in one phase. The ladder's taps follow the supply slowly through
# their decoupling (the plan's section "Supply noise"), so a threshold is its
# ratio times the mean supply over the square.
SQUARE = 0.1
SQUARE_EDGE = 1e-9
SQUARE_EDGE_START = 4.5e-9
PHASES = {"high": 0.0, "low": -1.0}


def phase_supply(vdd, phase):
    """Return VDD in one phase of the square."""
    return vdd + PHASES[phase] * SQUARE


def threshold_supply(vdd):
    """Return the supply that a ladder tap divides: the mean over the square."""
    return vdd - SQUARE / 2

# BLB samples after the word line's 50 % point for the settling study, in s
SETTLE_FROM = 0.3e-9
SETTLE_STEP = 0.05e-9

# A level has settled once it stays within this much of its last sample
SETTLED = 0.01

DECK = """* sopwise two-row count, supply square in its {phase} phase{sample_note}
{seed}.param supply={vdd:g}
vdd vdd 0 pwl({square})
vss vss 0 0
{shapes}
{controls}
{column}
{rails}
{columns}
.ic {bitlines}
{states}
.control
tran {step:g} {stop:g}
{measures}
.endc
.end
"""


class CountError(RunError):
    """A count run is missing, garbled or cannot be judged."""


@dataclass(frozen=True)
class Window:
    """Times of one count cycle in s, from the word line's 50 % point."""
    early: float
    late: float
    word_line: float


def strobe_window(timing):
    """Return the strobe's two ends and the long word line, from the word line's 50 % point.

    The early end pairs a word line that rises late with a strobe that rises
    early, the late end the reverse; the long word line rises early and falls
    late. The deck runs the long word line and reads both ends from its rise,
    since the bitlines sit at the precharge level until the word line rises.
    """
    wl, cmp = timing.word_line, timing.cmp_en
    early = (cmp.rise - cmp.tolerance) - (wl.rise + wl.tolerance)
    late = (cmp.rise + cmp.tolerance) - (wl.rise - wl.tolerance)
    width = (wl.fall + wl.tolerance) - (wl.rise - wl.tolerance)
    if not 0 < early < late < width:
        raise CountError(f"the strobe ends {early * 1e12:.0f} and {late * 1e12:.0f} ps do not lie inside "
                         f"the word line of {width * 1e12:.0f} ps")
    return Window(early, late, width)


def count_of(inputs, weights):
    """Return the count of one combination: the sum of input AND weight."""
    return sum(i & w for i, w in zip(inputs, weights))


def name(weights, inputs):
    """Return the figure stem of one combination."""
    return f"w{weights[0]}{weights[1]}_i{inputs[0]}{inputs[1]}"


def square_points(vdd, phase, cycles, cycle):
    """Return the pwl points of VDD with the square in the given phase."""
    level = phase_supply(vdd, phase)
    other = phase_supply(vdd, "low" if phase == "high" else "high")
    points = [(0.0, level)]
    for index in range(cycles):
        start = index * cycle + SQUARE_EDGE_START
        points += [(start, level), (start + SQUARE_EDGE, other), (start + cycle / 2 - SQUARE_EDGE, other),
                   (start + cycle / 2, level)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def pulse_points(windows):
    """Return the pwl points of a 0-to-1 shape that is 1 over each (start, end) window."""
    points = [(0.0, 0.0)]
    for start, end in windows:
        points += [(start, 0.0), (start + EDGE, 1.0), (end, 1.0), (end + EDGE, 0.0)]
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


def control_windows(timing):
    """Return {line: [(start, end)]} of the sequence's control lines, in s."""
    wl, pre = timing.word_line, timing.pre_b
    rise, fall = wl.rise - wl.tolerance, wl.fall + wl.tolerance
    lines = {"wl0": [], "wl1": [], "wl2": [], "dwl": [], "we": [], "din": [], "pre_b": []}
    for index, (kind, step) in enumerate(SEQUENCE):
        start = index * timing.cycle
        lines["pre_b"].append((start + pre.rise + pre.tolerance, start + pre.fall - pre.tolerance))
        if kind == "write":
            lines["wl2"].append((start + rise, start + fall))
            lines["we"].append((start + rise, start + fall))
            if step:
                lines["din"].append((start, start + timing.cycle - 2 * EDGE))
            continue
        for row, raised in zip(("wl0", "wl1"), step):
            if raised:
                lines[row].append((start + rise, start + fall))
        if sum(step) == 1:
            lines["dwl"].append((start + rise, start + fall))
    return lines


def stored_after(weights, rows=ROWS):
    """Return the value that each row holds at the end of the sequence."""
    writes = [step for kind, step in SEQUENCE if kind == "write"]
    return [weights[0], weights[1], writes[-1]] + [row % 2 for row in range(3, rows)]


def initial_states(tag, weights, rows=ROWS):
    """Return the .ic lines of one column's cells: the weights, then 1 in row 2, then alternating."""
    values = [weights[0], weights[1], 1] + [row % 2 for row in range(3, rows)]
    lines = []
    for row, value in enumerate(values):
        high, low = ("q", "qb") if value else ("qb", "q")
        lines.append(f".ic v(x{tag}.xc{row}.{high})={{supply}} v(x{tag}.xc{row}.{low})=0")
    return "\n".join(lines)


def disturbs(weights, inputs):
    """Return whether a combination is a two-row count 1, whose two rows each see a bitline pulled low."""
    return inputs == (1, 1) and weights in ((0, 1), (1, 0))


def cycle_of(inputs):
    """Return the index of the count cycle of the given inputs."""
    for index, (kind, step) in enumerate(SEQUENCE):
        if kind == "count" and step == inputs:
            return index
    raise CountError(f"no count cycle has inputs {inputs}")


def settle_times(window):
    """Return the BLB sample times of the settling study, from the word line's 50 % point."""
    times = []
    time = SETTLE_FROM
    while time < window.word_line - EDGE:
        times.append(round(time, 15))
        time += SETTLE_STEP
    return times


def measures(timing, window, rows=ROWS):
    """Return the measure and echo lines of the deck."""
    lines = []
    wl50 = timing.word_line.rise - timing.word_line.tolerance + EDGE / 2
    fall50 = timing.word_line.fall + timing.word_line.tolerance + EDGE / 2

    def find(figure, node, time):
        lines.append(f"meas tran {figure} find v({node}) at={time:.6g}")
        lines.append(f'echo "{figure} = ${figure}"'.replace("$", "$&"))

    for weights in WEIGHTS:
        tag = f"w{weights[0]}{weights[1]}"
        for inputs in INPUTS:
            stem = name(weights, inputs)
            start = cycle_of(inputs) * timing.cycle
            find(f"{stem}_early", f"blb_{tag}", start + wl50 + window.early)
            find(f"{stem}_late", f"blb_{tag}", start + wl50 + window.late)
            find(f"{stem}_bl_late", f"bl_{tag}", start + wl50 + window.late)
            find(f"{stem}_vcl_early", f"vcl_{tag}", start + wl50 + window.early)
            find(f"{stem}_vcl_late", f"vcl_{tag}", start + wl50 + window.late)
            if sum(inputs):
                for index, time in enumerate(settle_times(window)):
                    find(f"{stem}_s{index}", f"blb_{tag}", start + wl50 + time)
                lines.append(f"meas tran {stem}_charge integ i(vrail_{tag}) from={start + wl50:.6g} "
                             f"to={start + fall50:.6g}")
                lines.append(f"let {stem}_rail = {stem}_charge / {fall50 - wl50:.6g}")
                lines.append(f'echo "{stem}_rail_a = ${stem}_rail"'.replace("$", "$&"))
            after = start + timing.cycle - timing.pre_b.tolerance - 2 * EDGE
            for row in COUNT_ROWS:
                find(f"{stem}_q{row}", f"x{tag}.xc{row}.q", after)
            if disturbs(weights, inputs):
                # the high node of each disturbed row, at its lowest while the word line is up
                for row in COUNT_ROWS:
                    node = "q" if weights[row] else "qb"
                    figure_name = f"{stem}_held{row}"
                    lines.append(f"meas tran {figure_name} min v(x{tag}.xc{row}.{node}) from={start + wl50:.6g} "
                                 f"to={start + fall50:.6g}")
                    lines.append(f'echo "{figure_name} = $&{figure_name}"')
        for index, (kind, step) in enumerate(SEQUENCE):
            if kind != "write":
                continue
            start = index * timing.cycle
            after = start + timing.cycle - timing.pre_b.tolerance - 2 * EDGE
            find(f"{tag}_write{index}_q", f"x{tag}.xc{WRITE_ROW}.q", after)
            lines.append(f"meas tran {tag}_write{index}_charge integ i(vrail_{tag}) from={start + wl50:.6g} "
                         f"to={start + fall50:.6g}")
            lines.append(f"let {tag}_write{index}_rail = {tag}_write{index}_charge / {fall50 - wl50:.6g}")
            lines.append(f'echo "{tag}_write{index}_rail_a = ${tag}_write{index}_rail"'.replace("$", "$&"))
        end = len(SEQUENCE) * timing.cycle - timing.pre_b.tolerance - 2 * EDGE
        for row in range(rows):
            find(f"{tag}_end_q{row}", f"x{tag}.xc{row}.q", end)
    return "\n".join(lines)


def deck(corner, phase, timing, tap, rail, wire, seed=None, rows=ROWS):
    """Return the text of one count deck at one corner and supply phase.

    seed draws the kit's mismatch for one sample; None runs nominal devices.
    The corner's process must then be a mismatch section of the kit's library.
    """
    window = strobe_window(timing)
    vdd = corner.vdd
    cycles = len(SEQUENCE)
    stop = cycles * timing.cycle

    # control lines follow VDD: a 0-to-1 shape times v(vdd)
    shapes, controls = [], []
    for line, windows in control_windows(timing).items():
        # PRE_B is high, the precharge off, over each of its windows
        shape = pulse_points(windows)
        shapes.append(f"vs_{line} s_{line} 0 pwl({shape})")
        controls.append(f"b{line} {line} 0 v = v(vdd) * v(s_{line})")

    cells = "\n".join(f"xc{row} bl blb {'wl%d' % row if row <= WRITE_ROW else 'vss'} vcl vdd vss sopwise_cell"
                      for row in range(rows))
    rails, columns, bitlines, states = [], [], [], []
    for weights in WEIGHTS:
        tag = f"w{weights[0]}{weights[1]}"
        rails.append(f"etap_{tag} tap_{tag} 0 vdd 0 {tap:g}\n"
                     f"rth_{tag} tap_{tag} rail_{tag} {rail.thevenin:g}\n"
                     f"cdec_{tag} rail_{tag} 0 {rail.decoupling:g}\n"
                     f"vrail_{tag} rail_{tag} vcl_{tag} 0")
        columns.append(f"x{tag} bl_{tag} blb_{tag} wl0 wl1 wl2 dwl we din pre_b vss vcl_{tag} vdd vss "
                       "sopwise_column")
        # the rail starts where its tap divides this phase's supply
        bitlines += [f"v(bl_{tag})={{supply}}", f"v(blb_{tag})={{supply}}",
                     f"v(rail_{tag})={tap * phase_supply(vdd, phase):.6g}"]
        states.append(initial_states(tag, weights, rows))
    seed_line = "" if seed is None else f".option seed={seed}\n"
    note = "" if seed is None else f", mismatch sample of seed {seed}"
    return DECK.format(
        phase=phase, sample_note=note, seed=seed_line, vdd=phase_supply(vdd, phase),
        square=square_points(vdd, phase, cycles, timing.cycle), shapes="\n".join(shapes),
        controls="\n".join(controls), column=COLUMN.format(cells=cells, wire=wire),
        rails="\n".join(rails), columns="\n".join(columns), bitlines=" ".join(bitlines),
        states="\n".join(states), step=STEP, stop=stop, measures=measures(timing, window, rows))


def mismatch_corner(corner):
    """Return the corner with the kit's mismatch section of its process."""
    return Corner(corner.name, f"{corner.process}_mm", corner.vdd, corner.temp, corner.passives)


def expected(timing, rows=ROWS):
    """Return the names of every figure a count run must print."""
    window = strobe_window(timing)
    names = []
    for weights in WEIGHTS:
        tag = f"w{weights[0]}{weights[1]}"
        for inputs in INPUTS:
            stem = name(weights, inputs)
            names += [f"{stem}_{end}" for end in ("early", "late", "bl_late", "vcl_early", "vcl_late")]
            if sum(inputs):
                names += [f"{stem}_s{index}" for index in range(len(settle_times(window)))]
                names.append(f"{stem}_rail_a")
            names += [f"{stem}_q{row}" for row in COUNT_ROWS]
            if disturbs(weights, inputs):
                names += [f"{stem}_held{row}" for row in COUNT_ROWS]
        names += [f"{tag}_write{index}_q" for index, (kind, _) in enumerate(SEQUENCE) if kind == "write"]
        names += [f"{tag}_write{index}_rail_a" for index, (kind, _) in enumerate(SEQUENCE) if kind == "write"]
        names += [f"{tag}_end_q{row}" for row in range(rows)]
    return tuple(names)


def job(corner, phase, timing, tap, rail, wire, paths, folder, seed=None, rows=ROWS):
    """Return the run_deck job of one count deck."""
    run_corner = corner if seed is None else mismatch_corner(corner)
    return {"deck_text": deck(corner, phase, timing, tap, rail, wire, seed, rows), "folder": Path(folder),
            "corner": run_corner, "expect": expected(timing, rows),
            "includes": [paths[block] for block in ("cell", "clamp", "precharge", "write", "sense")]}


# Judging the runs

# Ratios of VDD are fitted on this grid
RATIO_STEP = 1e-4


@dataclass(frozen=True)
class Level:
    """BLB at one strobe end of one combination of one run."""
    weights: tuple
    inputs: tuple
    count: int
    strobe: str
    volts: float


def figure(figures, key, where):
    """Return one figure of a run; a missing one raises CountError."""
    if key not in figures:
        raise CountError(f"{where} printed no {key}")
    value = figures[key]
    if not math.isfinite(value):
        raise CountError(f"{where}: {key} is not a number")
    return value


def levels(figures, where):
    """Return the Level of every combination at both strobe ends of one run.

    All 16 combinations must be there, and each level must lie between
    -0.5 V and 2.5 V, which is 0.5 V outside ground and the highest supply
    that the kit's 1.8 V devices take (1.98 V).
    """
    found = []
    for weights in WEIGHTS:
        for inputs in INPUTS:
            for strobe in ("early", "late"):
                volts = figure(figures, f"{name(weights, inputs)}_{strobe}", where)
                if not -0.5 < volts < 2.5:
                    raise CountError(f"{where}: BLB of {name(weights, inputs)} at the {strobe} strobe is "
                                     f"{volts:g} V, not a bitline level")
                found.append(Level(weights, inputs, count_of(inputs, weights), strobe, volts))
    return found


def kept(figures, vdd, where, rows=ROWS):
    """Return the list of cells that lost their data in one run; empty when all kept it.

    Rows 0 and 1 are read after every count, row 2 after each of its writes,
    and every row at the end. A node within 10 % of VDD of the middle is
    counted as lost, since its state is undecided.
    """
    lost = []

    def judge(key, want):
        value = figure(figures, key, where)
        if abs(value - vdd / 2) < 0.1 * vdd or (value > vdd / 2) != bool(want):
            lost.append(f"{key}={value:.3f} V, not {want}")

    for weights in WEIGHTS:
        tag = f"w{weights[0]}{weights[1]}"
        for inputs in INPUTS:
            for row in COUNT_ROWS:
                judge(f"{name(weights, inputs)}_q{row}", weights[row])
        for index, (kind, step) in enumerate(SEQUENCE):
            if kind == "write":
                judge(f"{tag}_write{index}_q", step)
        for row, want in enumerate(stored_after(weights, rows)):
            judge(f"{tag}_end_q{row}", want)
    return lost


def margin(volts, count, vth1, vth2):
    """Return the signed distance in V of a level from the threshold it must clear.

    GE1 reads BLB below VTH1 as a count of at least 1, GE2 BLB below VTH2 as
    a count of 2. A negative margin is a wrong decision.
    """
    if not vth2 < vth1:
        raise CountError(f"VTH2 {vth2:g} V is not below VTH1 {vth1:g} V")
    if count == 0:
        return volts - vth1
    if count == 1:
        return min(vth1 - volts, volts - vth2)
    if count == 2:
        return vth2 - volts
    raise CountError(f"a two-row count cannot be {count}")


def fit_ratio(above, below):
    """Return (ratio, least distance in V) of the threshold ratio that best splits two sets of levels.

    above and below are lists of (level, vdd): levels that must lie above,
    and below, ratio times their corner's VDD. The ratio on a RATIO_STEP grid
    that keeps the largest least distance wins, the lowest one on a tie.
    """
    if not above or not below:
        raise CountError("a threshold needs levels on both sides")
    best = None
    steps = round(1 / RATIO_STEP)
    for index in range(steps + 1):
        ratio = index * RATIO_STEP
        least = min([level - ratio * vdd for level, vdd in above] + [ratio * vdd - level for level, vdd in below])
        if best is None or least > best[1] + 1e-12:
            best = (round(ratio, 4), least)
    return best


def fit_ratios(runs):
    """Return {"vth1": (ratio, least), "vth2": (ratio, least)} from [(vdd, [Level])].

    VTH1 splits count 0 from count 1 and VTH2 count 1 from count 2.
    """
    sides = {"vth1": ([], []), "vth2": ([], [])}
    for vdd, found in runs:
        for level in found:
            if level.count == 0:
                sides["vth1"][0].append((level.volts, vdd))
            elif level.count == 1:
                sides["vth1"][1].append((level.volts, vdd))
                sides["vth2"][0].append((level.volts, vdd))
            else:
                sides["vth2"][1].append((level.volts, vdd))
    return {key: fit_ratio(above, below) for key, (above, below) in sides.items()}


def least_margin(runs, ratios):
    """Return (least margin in V, where) over [(vdd, [Level], where)] at the given ratios."""
    worst = None
    for vdd, found, where in runs:
        vth1, vth2 = ratios["vth1"] * vdd, ratios["vth2"] * vdd
        for level in found:
            value = margin(level.volts, level.count, vth1, vth2)
            if worst is None or value < worst[0]:
                worst = (value, f"{where} {name(level.weights, level.inputs)} count {level.count} "
                                f"{level.strobe} strobe")
    if worst is None:
        raise CountError("no level to judge")
    return worst


def settle_time(samples, times):
    """Return the first time after which every sample stays within SETTLED V of the last one.

    samples and times run in step from the word line's 50 % point.
    """
    if len(samples) != len(times) or len(samples) < 2:
        raise CountError("a settling study needs at least two samples, one a time")
    last = samples[-1]
    settled = times[-1]
    for value, time in reversed(list(zip(samples, times))):
        if abs(value - last) > SETTLED:
            break
        settled = time
    return settled


def settling(figures, timing, where):
    """Return {combination: settle time in s} of every combination with a raised row."""
    times = settle_times(strobe_window(timing))
    found = {}
    for weights in WEIGHTS:
        for inputs in INPUTS:
            if sum(inputs):
                stem = name(weights, inputs)
                found[stem] = settle_time([figure(figures, f"{stem}_s{index}", where)
                                           for index in range(len(times))], times)
    return found


# The count rule: the sizes of the devices that set the count levels, the
# disturb and the write, which the count study chose (study "Count levels
# with mismatch"), and the write driver's enable and data devices. The sizing
# step takes them in place of the hand equations' cell and driver sizes.
RULE = {
    "access": (1.26, 0.42),
    "pull_up": (1.68, 0.15),
    "pull_down": (1.26, 0.15),
    "clamp": (1.26, 0.42),
    "clamp_row": (2.5, 0.42),
    "write_series": (5.0, 0.15),
}
CELL_RULE_ROLES = ("pull_down", "pull_up", "access", "clamp")


def rule_sizes(rule):
    """Return (cell sizes, clamp row sizes) of a count rule; a size the layout cannot draw raises CountError."""
    from sopwise.sizes import BLOCK_ROLES, SizesError, check_device
    missing = [key for key in CELL_RULE_ROLES + ("clamp_row", "write_series") if key not in rule]
    if missing:
        raise CountError(f"the count rule gives no {', '.join(missing)}")
    cell = {role: tuple(rule[role]) for role in CELL_RULE_ROLES}
    row = {"clamp": tuple(rule["clamp_row"])}
    try:
        for section, sizes in (("cell", cell), ("clamp_row", row)):
            for role, (width, length) in sizes.items():
                check_device(role, BLOCK_ROLES[section][role], {"w": width, "l": length}, section)
    except SizesError as error:
        raise CountError(f"the count rule gives {error}") from error
    return cell, row


def confirm(corners, figures, timing, rows, phases=tuple(PHASES)):
    """Return the count section of a sizes file from nominal runs, corner by corner and phase by phase.

    figures are the runs' figures in the order of corners, then phases.
    The section holds the fitted ratios, the least margin and where it
    lies, whether every cell kept its data, and per corner and phase the
    range of each count's levels, the slowest settling, the lowest VCL at a
    strobe and the rail current of a count of 2.
    """
    figures = list(figures)
    if len(figures) != len(corners) * len(phases):
        raise CountError(f"{len(figures)} count runs came back for {len(corners)} corners and "
                         f"{len(phases)} phases")
    runs, table, lost = [], {}, []
    for index, corner in enumerate(corners):
        table[corner.name] = {}
        for offset, phase in enumerate(phases):
            values = figures[index * len(phases) + offset]
            where = f"{corner.name} {phase} phase"
            found = levels(values, where)
            runs.append((threshold_supply(corner.vdd), found, where))
            lost += [f"{where}: {item}" for item in kept(values, phase_supply(corner.vdd, phase), where, rows)]
            ranges = {}
            for count in (0, 1, 2):
                volts = [level.volts for level in found if level.count == count]
                ranges[f"count{count}_mv"] = [round(min(volts) * 1e3, 1), round(max(volts) * 1e3, 1)]
            vcl = min(figure(values, f"{name(w, i)}_vcl_{end}", where)
                      for w in WEIGHTS for i in INPUTS for end in ("early", "late"))
            # the two rows of a two-row count 1 are disturbed by BL and BLB at the count 1 level
            disturbing = min(figure(values, f"{name(w, (1, 1))}_{side}", where)
                             for w in ((0, 1), (1, 0)) for side in ("late", "bl_late"))
            held = min(figure(values, f"{name(w, (1, 1))}_held{row}", where)
                       for w in ((0, 1), (1, 0)) for row in COUNT_ROWS)
            # a count of 2 and every write draw current from the rail
            rails = [f"{name((1, 1), (1, 1))}_rail_a"] + [f"w{w[0]}{w[1]}_write{index}_rail_a" for w in WEIGHTS
                                                          for index, (kind, _) in enumerate(SEQUENCE)
                                                          if kind == "write"]
            for key in rails:
                if not figure(values, key, where) > 0:
                    raise CountError(f"{where}: {key} is {figure(values, key, where):g} A, so the rail drew nothing")
            table[corner.name][phase] = dict(
                ranges, disturb_level_mv=round(disturbing * 1e3, 1), disturbed_node_lowest_mv=round(held * 1e3, 1),
                settle_ps=round(max(settling(values, timing, where).values()) * 1e12, 1),
                vcl_lowest_mv=round(vcl * 1e3, 1),
                count2_rail_ua=round(figure(values, f"{name((1, 1), (1, 1))}_rail_a", where) * 1e6, 2),
                write_rail_ua=round(max(figure(values, f"w{w[0]}{w[1]}_write{index}_rail_a", where)
                                        for w in WEIGHTS for index, (kind, _) in enumerate(SEQUENCE)
                                        if kind == "write") * 1e6, 2))
    ratios = fit_ratios([(vdd, found) for vdd, found, _ in runs])
    chosen = {key: ratio for key, (ratio, _least) in ratios.items()}
    least, where = least_margin(runs, chosen)
    return {
        "vth1_of_vdd": chosen["vth1"], "vth2_of_vdd": chosen["vth2"],
        "least_margin_mv": round(least * 1e3, 1), "least_at": where,
        "data_kept": not lost, "lost": lost,
        "strobe_after_word_line_ps": {key: round(value * 1e12, 1) for key, value in
                                      zip(("early", "late"), (strobe_window(timing).early,
                                                              strobe_window(timing).late))},
        "square_mv": round(SQUARE * 1e3, 1),
        "corners": table,
    }


# Hand calculation of the count levels from device currents
#
# Each piece of a count runs on its own in DC with the bitline swept: the
# pull of a cell that stores 1 (access device into the node held low, the
# pull-down under it with its gate at VDD), the push of a clamp from VCL with
# its gate at VDD, and the push of a cell that stores 0 (the pull-up feeding
# the high node, the access device into the bitline). A level is the bitline
# voltage at which the pulls balance the pushes. A device's threshold shift
# is its gate moved the other way by SHIFT, so each piece also runs with each
# of its gates moved up.
SHIFT = 0.01
BALANCE_STEP = 1e-3

BALANCE_DECK = """* sopwise count pieces in DC: cell pull, clamp, cell push and clamp row, bitline swept
.param supply={vdd:g}
vdd vdd 0 {vdd:g}
vcl vcl 0 {vcl:.6g}
vsw sw 0 0
{pieces}
.control
dc vsw 0 {vdd:g} {step:g}
{prints}
.endc
.end
"""


def balance_pieces(cell, clamp_row, nfet, pfet, vdd):
    """Return the device lines of every piece, each on its own sense source, and their names.

    cell is {role: (w, l)} and clamp_row (w, l). Each piece runs nominal and
    with each of its gates SHIFT up.
    """
    # the diffusion's squares of series resistance are those the schematic's netlist gives
    def device(name, model, d, g, s, b, size):
        w, l = size
        return f"x{name} {d} {g} {s} {b} {model} W={w:g} L={l:g} nf=1 nrd={0.29 / w:.6g} nrs={0.29 / w:.6g}"
    lines, names = [], []
    high = f"{vdd + SHIFT:.6g}"
    for variant, gates in (("nominal", {}), ("access", {"access": high}), ("pull_down", {"pull_down": high})):
        tag = f"pull_{variant}"
        ga = gates.get("access", "vdd")
        gp = gates.get("pull_down", "vdd")
        lines += [f"v{tag} sw b_{tag} 0", f"vg_{tag}_a ga_{tag} 0 {ga}", f"vg_{tag}_p gp_{tag} 0 {gp}",
                  device(f"{tag}_a", nfet, f"b_{tag}", f"ga_{tag}", f"n_{tag}", "0", cell["access"]),
                  device(f"{tag}_p", nfet, f"n_{tag}", f"gp_{tag}", "0", "0", cell["pull_down"])]
        names.append(tag)
    for variant, size in (("clamp", cell["clamp"]), ("row", clamp_row)):
        for shifted in (False, True):
            tag = f"{variant}_{'shifted' if shifted else 'nominal'}"
            gate = high if shifted else "vdd"
            lines += [f"v{tag} sw b_{tag} 0", f"vg_{tag} g_{tag} 0 {gate}",
                      device(tag, nfet, "vcl", f"g_{tag}", f"b_{tag}", "0", size)]
            names.append(tag)
    tag = "push_nominal"
    lines += [f"v{tag} sw b_{tag} 0",
              device(f"{tag}_a", nfet, f"b_{tag}", "vdd", f"n_{tag}", "0", cell["access"]),
              device(f"{tag}_u", pfet, f"n_{tag}", "0", "vdd", "vdd", cell["pull_up"])]
    names.append(tag)
    return "\n".join(lines), names


def balance_deck(cell, clamp_row, nfet, pfet, vdd, vcl):
    """Return the DC deck of the count pieces and the names of the currents it writes."""
    pieces, names = balance_pieces(cell, clamp_row, nfet, pfet, vdd)
    prints = ["set wr_singlescale", "set wr_vecnames", "wrdata pieces.txt " +
              " ".join(f"i(v{tag})" for tag in names), "let points = length(v(sw))", 'echo "points = $&points"']
    return BALANCE_DECK.format(vdd=vdd, vcl=vcl, pieces=pieces, step=BALANCE_STEP, prints="\n".join(prints)), names


def read_pieces(path, names):
    """Return {"v": volts, name: currents into the bitline in A} from the DC run's data file.

    Each sense source runs from the sweep into its piece, so its current is
    the current the piece takes from the bitline: a pull is positive and a
    push negative as written.
    """
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CountError(f"no pieces file {path}") from error
    if not lines:
        raise CountError(f"{path} is empty")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise CountError(f"{path} has {len(header)} columns, not {len(names) + 1}")
    for line in lines[1:]:
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise CountError(f"{path} has a garbled line {line.strip()!r}") from error
        if len(values) != len(header):
            raise CountError(f"{path} has a short line {line.strip()!r}")
        rows.append(values)
    if len(rows) < 10:
        raise CountError(f"{path} holds {len(rows)} sweep points")
    table = {"v": [row[0] for row in rows]}
    for index, key in enumerate(names):
        table[key] = [row[index + 1] for row in rows]
    return table


def crossing(volts, difference):
    """Return the voltage at which difference first changes sign, by straight-line interpolation."""
    for index in range(1, len(volts)):
        a, b = difference[index - 1], difference[index]
        if a == 0:
            return volts[index - 1]
        if (a < 0) != (b < 0):
            return volts[index - 1] + (volts[index] - volts[index - 1]) * a / (a - b)
    raise CountError("the pulls and pushes do not balance inside the sweep")


def balance(table, pulls, clamps, rows=0, pushes=0, shifted=None):
    """Return the bitline level at which pulls cells balance clamps cell clamps, rows clamp-row devices
    and pushes cells that store 0.

    shifted names one device whose gate is SHIFT up: "access", "pull_down",
    "clamp" or "row"; one of its kind takes the shifted curve.
    """
    curves = {"access": "pull_access", "pull_down": "pull_pull_down", "clamp": "clamp_shifted",
              "row": "row_shifted"}
    if shifted is not None and shifted not in curves:
        raise CountError(f"no piece has a shifted {shifted!r} device")

    def curve(kind):
        return curves[kind]
    total = []
    for index in range(len(table["v"])):
        pull = table["pull_nominal"][index] * pulls
        clamp = table["clamp_nominal"][index] * clamps
        row = table["row_nominal"][index] * rows
        push = table["push_nominal"][index] * pushes
        if shifted in ("access", "pull_down"):
            pull += table[curve(shifted)][index] - table["pull_nominal"][index]
        elif shifted == "clamp":
            clamp += table[curve(shifted)][index] - table["clamp_nominal"][index]
        elif shifted == "row":
            row += table[curve(shifted)][index] - table["row_nominal"][index]
        # pulls take current from the bitline, clamps and pushes feed it
        total.append(pull + clamp + row + push)
    return crossing(table["v"], total)


def balance_job(corner, cell, clamp_row, vcl, folder):
    """Return the run_deck job of the count pieces at one corner, VDD and VCL."""
    from sopwise import kit
    deck, names = balance_deck(cell, clamp_row, kit.model_name(kit.NFET), kit.model_name(kit.PFET), corner.vdd, vcl)
    return {"deck_text": deck, "folder": Path(folder), "corner": corner, "expect": ("points",)}, names


def predicted(table, cell, clamp_row, pulls, clamps, rows=0, pushes=0):
    """Return (level in V, sigma in V) of one count level from the pieces and the kit's threshold mismatch.

    Each nfet of the level, the pulling cells' access and pull-down devices,
    the clamps and the clamp row's device, moves the level by its slope
    times its threshold sigma, all independent. The pushing cells' devices
    are left out.
    """
    from sopwise import kit
    base = balance(table, pulls, clamps, rows, pushes)
    total = 0.0
    for kind, many, size in (("access", pulls, cell["access"]), ("pull_down", pulls, cell["pull_down"]),
                             ("clamp", clamps, cell["clamp"]), ("row", rows, clamp_row)):
        if not many:
            continue
        slope = (balance(table, pulls, clamps, rows, pushes, shifted=kind) - base) / SHIFT
        total += many * (slope * kit.threshold_sigma(kit.NFET, *size)) ** 2
    return base, math.sqrt(total)
