# Count study: one sizing point judged on nominal devices and in mismatch samples
#
# A point is a count rule (count.RULE's keys). The sizing step sizes the
# column around it and confirms it on nominal devices, and this driver adds
# what only the study runs: the count sequence in fixed-seed mismatch
# samples, T_C at fs through the project's write driver by bisection, and
# the disturb trip of a cell in many samples. The study "Count levels with
# mismatch" reports its runs.
import argparse
import dataclasses
import json
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sopwise import cellsize, count, kit, size
from sopwise.ngspice import RunError, run_deck, run_decks, workers
from sopwise.spec import SpecError, choose, read_spec

SEEDS = tuple(range(1, 31))
MISMATCH_CORNERS = ("tt", "sf", "fs")

# Comparator offset budget: the least distance of any level to its threshold
# in 30 samples at tt and fs must exceed it. The comparators are to be held
# to a mean offset within 5 mV and a sigma within 5 mV, and the budget is the
# mean plus three sigma.
COMPARATOR_MEAN = 5e-3
COMPARATOR_SIGMA = 5e-3
COMPARATOR_BUDGET = COMPARATOR_MEAN + 3 * COMPARATOR_SIGMA

# Room that the DC write trip at fs must keep above the level at which the
# write driver holds the bitline, on nominal devices
WRITE_ROOM = 0.05

# T_C: the least word-line width that writes, by bisection on whole ps
TC_LIMIT = 500e-12
TC_SHORTEST = 20e-12
TC_LONGEST = 1000e-12
TC_STEP = 1e-12

# Disturb: the count 1 level must lie above the mean disturb trip by more
# than DISTURB_SIGMAS sigma of the trip
DISTURB_SIGMAS = 6
DISTURB_SAMPLES = 300
DISTURB_STEP = 1e-3
DISTURB_SEED = 1

# Read SNM on nominal devices at every corner
SNM_LEAST = 150.0

WRITE_DECK = """* sopwise write of one row by the column's write driver, word line {width_ps:.0f} ps
{seed}.param supply={vdd:g}
vdd vdd 0 {vdd:g}
vss vss 0 0
vpre pre_b 0 pwl(0 0 {pre_rise:g} 0 {pre_rise_end:g} {vdd:g} {pre_fall:g} {vdd:g} {pre_fall_end:g} 0)
vwl wl0 0 pwl(0 0 {wl_rise:g} 0 {wl_rise_end:g} {vdd:g} {wl_fall:g} {vdd:g} {wl_fall_end:g} 0)
vwe we 0 pwl(0 0 {we_rise:g} 0 {we_rise_end:g} {vdd:g} {we_fall:g} {vdd:g} {we_fall_end:g} 0)
vdin din 0 {din:g}
etap tap 0 vdd 0 {tap:g}
rth tap rail {thevenin:g}
cdec rail 0 {decoupling:g}
vrail rail vcl 0
{column}
xcol bl blb wl0 vss vss vss we din pre_b vss vcl vdd vss sopwise_column
.ic v(bl)={vdd:g} v(blb)={vdd:g} v(rail)={rail:.6g}
{states}
.control
tran 10p {stop:g}
meas tran written find v(xcol.xc0.q) at={judged:g}
echo "written_q_v = $&written"
.endc
.end
"""

# Both bitlines sit at the count 1 level in a two-row count 1, since each of
# the two rows pulls one of them, so both are swept down together.
TRIP_DECK = """* sopwise disturb trip of {count} cells: BL and BLB swept down together, WL at VDD
{seed}.param supply={vdd:g}
vdd vdd 0 {vdd:g}
vwl wl 0 {vdd:g}
vcl vcl 0 {vcl:.6g}
vsw sw 0 {vdd:g}
{cells}
.control
dc vsw {vdd:g} 0 -{step:g}
{measures}
.endc
.end
"""


class StudyError(RunError):
    """A study run failed or cannot be judged."""


def corner_named(spec, name):
    """Return the spec table's corner of that name."""
    for corner in spec.corners:
        if corner.name == name:
            return corner
    raise StudyError(f"{spec.path} has no corner {name}")


def column_area_height(context, rows):
    """Return the height in um of the column's bitline run, the study's measure of its area."""
    from sopwise import column
    return column.column_height(rows, context["pitch"], context["blocks"])


def with_timing(spec, changes):
    """Return the spec table with some edges of its timing set moved.

    changes maps "word_line_fall", "cmp_en_rise" and the like to a time in s.
    """
    timing = spec.timing
    for key, value in changes.items():
        edge_name, side = key.rsplit("_", 1)
        if side not in ("rise", "fall") or not hasattr(timing, edge_name):
            raise StudyError(f"the timing set has no edge {key}")
        timing = dataclasses.replace(timing, **{edge_name: dataclasses.replace(getattr(timing, edge_name),
                                                                               **{side: value})})
    return dataclasses.replace(spec, timing=timing)


def nominal(rule, spec, bias, work):
    """Size the column around a rule and confirm it on nominal devices; return the point's record."""
    work = Path(work)
    text, misses, context = size.size(spec, bias, work / "size", "count study", rule)
    record = {
        "rule": {key: list(value) if isinstance(value, tuple) else value for key, value in rule.items()},
        "misses": [f"{row.name} at {where}: {value:.1f} against {bound:g}" for row, where, value, bound in misses],
        "count": {key: value for key, value in context["count"].items() if key != "rule"},
        "write_driver": context["margins"],
        "read_snm_mv": {name: round(values["read_snm_mv"], 1) for name, values in context["results"].items()},
        "column_ff": {name: entry["column_ff"] for name, entry in context["loads"].items()},
        "row_pitch_um": context["pitch"],
        "column_height_um": column_area_height(context, spec.rows),
        "write_series": list(context["blocks"]["write"]["enable"]),
        "precharge_load": list(context["blocks"]["precharge"]["load"]),
    }
    (work / "sizes.yaml").write_text(text)
    return record, context


def sample_jobs(spec, bias, context, corner_names, seeds, work):
    """Return the count jobs of every corner, seed and phase in a fixed order."""
    jobs = []
    for name in corner_names:
        corner = corner_named(spec, name)
        for seed in seeds:
            for phase in count.PHASES:
                jobs.append(count.job(corner, phase, spec.timing, bias.vcl_tap, spec.rail, context["wire"],
                                      context["paths"], Path(work) / f"mc_{name}_{seed}_{phase}", seed, spec.rows))
    return jobs


def judge_samples(spec, corner_names, seeds, figures, ratios):
    """Return {corner: least margin, where, cells lost, samples with a loss} of the mismatch runs."""
    figures = list(figures)
    phases = tuple(count.PHASES)
    if len(figures) != len(corner_names) * len(seeds) * len(phases):
        raise StudyError(f"{len(figures)} sample runs came back for {len(corner_names)} corners, "
                         f"{len(seeds)} seeds and {len(phases)} phases")
    table = {}
    index = 0
    for name in corner_names:
        corner = corner_named(spec, name)
        runs, lost_samples, levels_by = [], set(), {}
        for seed in seeds:
            for phase in phases:
                values = figures[index]
                index += 1
                where = f"{name} seed {seed} {phase} phase"
                found = count.levels(values, where)
                runs.append((count.threshold_supply(corner.vdd), found, where))
                for level in found:
                    levels_by.setdefault((phase, level.weights, level.inputs, level.strobe), []).append(level.volts)
                if count.kept(values, count.phase_supply(corner.vdd, phase), where, spec.rows):
                    lost_samples.add(seed)
        least, where = count.least_margin(runs, ratios)
        sigma = max(statistics.stdev(values) for values in levels_by.values())
        table[name] = {"least_margin_mv": round(least * 1e3, 1), "least_at": where,
                       "samples_lost": sorted(lost_samples), "samples": len(seeds),
                       "level_sigma_mv_largest": round(sigma * 1e3, 1)}
    return table


def write_deck(corner, bias, spec, context, width, din, seed=None):
    """Return the deck of one write of row 0 with a word line of width s, at quiet VDD."""
    timing = spec.timing
    vdd = corner.vdd
    wl_rise = timing.word_line.rise
    rise, fall = wl_rise, wl_rise + width
    cells = "\n".join(f"xc{row} bl blb {'wl0' if row == 0 else 'vss'} vcl vdd vss sopwise_cell"
                      for row in range(spec.rows))
    stored = 0 if din else 1
    states = []
    for row in range(spec.rows):
        value = stored if row == 0 else row % 2
        high, low = ("q", "qb") if value else ("qb", "q")
        states.append(f".ic v(xcol.xc{row}.{high})={vdd:g} v(xcol.xc{row}.{low})=0")
    seed_line = "" if seed is None else f".option seed={seed}\n"
    edge = count.EDGE
    return WRITE_DECK.format(
        width_ps=width * 1e12, seed=seed_line, vdd=vdd, tap=bias.vcl_tap, thevenin=spec.rail.thevenin,
        decoupling=spec.rail.decoupling, rail=bias.vcl_tap * vdd,
        pre_rise=timing.pre_b.rise, pre_rise_end=timing.pre_b.rise + edge, pre_fall=fall + 0.5e-9,
        pre_fall_end=fall + 0.5e-9 + edge, wl_rise=rise, wl_rise_end=rise + edge, wl_fall=fall,
        wl_fall_end=fall + edge, we_rise=rise - 0.1e-9, we_rise_end=rise - 0.1e-9 + edge,
        we_fall=fall + 0.1e-9, we_fall_end=fall + 0.1e-9 + edge, din=vdd if din else 0.0,
        column=count.COLUMN.format(cells=cells, wire=context["wire"]), states="\n".join(states),
        judged=fall + 2.9e-9, stop=fall + 3e-9)


def written(corner, bias, spec, context, width, din, folder, seed=None):
    """Return whether a word line of width s writes din into row 0."""
    run_corner = corner if seed is None else count.mismatch_corner(corner)
    figures = run_deck(write_deck(corner, bias, spec, context, width, din, seed), folder, run_corner,
                       includes=[context["paths"][block] for block in ("cell", "clamp", "precharge", "write",
                                                                       "sense")],
                       expect=("written_q_v",))
    value = figures["written_q_v"]
    if abs(value - corner.vdd / 2) < 0.1 * corner.vdd:
        raise StudyError(f"the write of {width * 1e12:.0f} ps left Q at {value:.3f} V, undecided; see {folder}")
    return (value > corner.vdd / 2) == bool(din)


def bisect_tc(test, shortest=TC_SHORTEST, longest=TC_LONGEST, step=TC_STEP):
    """Return (T_C in s, runs) by bisection, or (None, runs) when the longest width does not write.

    test(width) says whether a width writes. The shortest width must not
    write, or StudyError is raised, since the bracket would then say nothing.
    """
    runs = 0
    low, high = round(shortest / step), round(longest / step)
    if not low < high:
        raise StudyError("the T_C bracket's ends are swapped or equal")
    runs += 1
    if test(low * step):
        raise StudyError(f"a word line of {low * step * 1e12:.0f} ps already writes, so the bracket says nothing")
    runs += 1
    if not test(high * step):
        return None, runs
    while high - low > 1:
        middle = (low + high) // 2
        runs += 1
        if test(middle * step):
            high = middle
        else:
            low = middle
    return high * step, runs


def tc(corner, bias, spec, context, folder, seed=None):
    """Return (T_C in s of the slower of writing 0 and 1, runs); None where a write fails at the longest width."""
    found, total = [], 0
    for din in (0, 1):
        sub = Path(folder) / f"din{din}"
        counter = [0]

        def test(width, din=din, sub=sub):
            counter[0] += 1
            return written(corner, bias, spec, context, width, din, sub / f"w{counter[0]}", seed)
        value, runs = bisect_tc(test)
        total += runs
        found.append(value)
    if any(value is None for value in found):
        return None, total
    return max(found), total


def tc_samples(corner, bias, spec, context, seeds, work):
    """Return {seed: T_C in s or None} at one corner, the nominal devices under seed None."""
    def one(seed):
        return tc(corner, bias, spec, context, Path(work) / f"tc_{corner.name}_{seed}", seed)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        results = list(pool.map(one, [None] + list(seeds)))
    return {seed: value for seed, (value, _runs) in zip([None] + list(seeds), results)}, \
        sum(runs for _value, runs in results)


def trip_deck(corner, tap, many, vdd, seed=None):
    """Return the deck of the disturb trip of many cells, each with its own draw under seed."""
    cells = []
    measures = []
    for index in range(many):
        cells.append(f"x{index} sw sw wl vcl vdd 0 sopwise_cell")
        cells.append(f".nodeset v(x{index}.q)={vdd:g} v(x{index}.qb)=0")
        measures.append(f"let high{index} = v(x{index}.q) gt {vdd / 2:.6g}")
        measures.append(f"let kept{index} = mean(high{index}) * length(high{index})")
        measures.append(f'echo "kept{index} = $&kept{index}"')
    seed_line = "" if seed is None else f".option seed={seed}\n"
    return TRIP_DECK.format(count=many, seed=seed_line, vdd=vdd, vcl=tap * vdd, cells="\n".join(cells),
                            step=DISTURB_STEP, measures="\n".join(measures))


def trip_levels(figures, many, vdd, where):
    """Return the lowest BL level in V at which each cell kept Q high.

    keptN is the number of sweep points, from VDD down in DISTURB_STEP steps,
    at which cell N still held Q above VDD/2. A cell that held at no point
    did not keep its state even at VDD, which raises StudyError.
    """
    points = round(vdd / DISTURB_STEP) + 1
    levels = []
    for index in range(many):
        key = f"kept{index}"
        if key not in figures:
            raise StudyError(f"{where} printed no {key}")
        kept_points = figures[key]
        if abs(kept_points - round(kept_points)) > 1e-6 or not 0 <= kept_points <= points:
            raise StudyError(f"{where}: {key} = {kept_points:g} is not a count of sweep points")
        if round(kept_points) == 0:
            raise StudyError(f"{where}: cell {index} lost its state with BL at VDD")
        levels.append(vdd - (round(kept_points) - 1) * DISTURB_STEP)
    return levels


def disturb(corner, tap, context, many, work, phase, seed=DISTURB_SEED):
    """Return the disturb trip levels in V of many cells, each its own mismatch draw, at one corner and phase."""
    run_corner = count.mismatch_corner(corner)
    vdd = count.phase_supply(corner.vdd, phase)
    folder = Path(work) / f"trip_{corner.name}_{phase}_{many}_{seed}"
    figures = run_deck(trip_deck(corner, tap, many, vdd, seed), folder, run_corner,
                       includes=[context["paths"]["cell"]], expect=tuple(f"kept{index}" for index in range(many)))
    return trip_levels(figures, many, vdd, str(folder))


def disturb_room(level, trips):
    """Return (room in V, sigma of the trip in V, room in sigmas) of a count 1 level over the trips.

    Trips that do not spread at all came from runs that drew no mismatch,
    so they raise StudyError rather than give an endless room.
    """
    if len(trips) < 2:
        raise StudyError("the disturb room needs at least two trip samples")
    mean = statistics.fmean(trips)
    sigma = statistics.stdev(trips)
    if not sigma > 0:
        raise StudyError(f"the {len(trips)} trip samples do not spread, so no mismatch was drawn")
    room = level - mean
    return room, sigma, room / sigma


def held_level(context, corner, phase, work):
    """Return the two-row count 1 level in V that cells holding their data give, by the hand balance.

    The pieces run in DC at the phase's VDD with VCL at the lowest level the
    count runs saw at a strobe: one pulling cell against two clamps and one
    cell that stores 0 pushing through its access device.
    """
    vdd = count.phase_supply(corner.vdd, phase)
    supply = dataclasses.replace(corner, vdd=vdd)
    vcl = context["count"]["corners"][corner.name][phase]["vcl_lowest_mv"] * 1e-3
    folder = Path(work) / f"pieces_{corner.name}_{phase}"
    job, names = count.balance_job(supply, context["cell"], context["blocks"]["clamp_row"]["clamp"], vcl, folder)
    run_deck(**job)
    table = count.read_pieces(folder / "pieces.txt", names)
    return count.balance(table, 1, 2, 0, 1)


def count1_lowest(section, corner_name, phase):
    """Return the lowest level in V of BL or BLB in a two-row count 1 of one corner and phase.

    The level is taken from a sizes file's count section.
    """
    return section["corners"][corner_name][phase]["disturb_level_mv"] * 1e-3


def judge_point(point, base, bias, stage, seeds, corner_names, trips, work):
    """Return the record of one point; a point whose run fails is recorded as failed.

    point is a count rule with a name and, where it moves edges of the
    timing set, a "timing" entry. The nominal stage sizes the column around
    the rule, confirms it on nominal devices and draws the disturb trip of
    trips cells at sf in both phases of the square; the samples stage adds
    the count sequence in each seed at each corner and T_C at fs in each seed.
    """
    point = dict(point)
    name = point.pop("name")
    changes = point.pop("timing", {})
    rule = {key: tuple(value) if isinstance(value, list) else value for key, value in point.items()}
    work = Path(work) / name
    try:
        spec = with_timing(base, changes)
        record, context = nominal(rule, spec, bias, work)
        record["name"] = name
        record["timing"] = changes
        ratios = {"vth1": record["count"]["vth1_of_vdd"], "vth2": record["count"]["vth2_of_vdd"]}
        if stage == "samples":
            figures = run_decks(sample_jobs(spec, bias, context, corner_names, seeds, work))
            record["samples"] = judge_samples(spec, corner_names, seeds, figures, ratios)
            record["count_runs"] = len(figures)
            fs = corner_named(spec, "fs")
            found, runs = tc_samples(fs, bias, spec, context, seeds, work)
            record["tc_fs_ps"] = {str(seed): (None if value is None else round(value * 1e12)) for seed, value
                                  in found.items()}
            record["tc_runs"] = runs
        sf = corner_named(spec, "sf")
        record["disturb_sf"] = {}
        decks = range(DISTURB_SEED, DISTURB_SEED + math.ceil(trips / 30))
        jobs = [(phase, seed) for phase in count.PHASES for seed in decks]
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            found = list(pool.map(lambda item: disturb(sf, bias.vcl_tap, context, 30, work, item[0], item[1]), jobs))
        for phase in count.PHASES:
            levels = [level for (which, _seed), part in zip(jobs, found) if which == phase for level in part]
            # A cell that starts to give way lets its bitline rise, so the level of the run
            # alone would flatter the room; the lower of it and the balance of holding cells counts.
            run_level = count1_lowest(context["count"], "sf", phase)
            hand = held_level(context, sf, phase, work)
            level = min(run_level, hand)
            room, sigma, sigmas = disturb_room(level, levels)
            record["disturb_sf"][phase] = {
                "count1_lowest_mv": round(level * 1e3, 1), "run_level_mv": round(run_level * 1e3, 1),
                "held_level_mv": round(hand * 1e3, 1),
                "disturbed_node_lowest_mv": context["count"]["corners"]["sf"][phase]["disturbed_node_lowest_mv"],
                "trips": len(levels),
                "trip_mean_mv": round(statistics.fmean(levels) * 1e3, 1), "trip_sigma_mv": round(sigma * 1e3, 2),
                "room_mv": round(room * 1e3, 1), "room_sigmas": round(sigmas, 2)}
    except (RunError, cellsize.SizingError, kit.KitError, OSError) as error:
        record = {"name": name, "rule": point, "timing": changes, "failed": str(error)}
    return record


def score(record):
    """Return the least room in mV of a point over the study's nominal bounds; failed points score None.

    The bounds are the count margin of the sizing, the write margin at fs
    over WRITE_ROOM, and the disturb room at sf over DISTURB_SIGMAS sigma of
    the trip in the worse phase.
    """
    if "failed" in record:
        return None
    count_room = record["count"]["least_margin_mv"] - 50.0
    write_room = record["write_driver"]["fs"]["margin_mv"] - WRITE_ROOM * 1e3
    disturb_room_mv = min(entry["room_mv"] - DISTURB_SIGMAS * entry["trip_sigma_mv"]
                          for entry in record["disturb_sf"].values())
    return round(min(count_room, write_room, disturb_room_mv), 1)


# Steps of the search, each knob's sizes in order. The clamp row's length
# follows the cell clamp's.
KNOBS = {
    "access_w": [0.84, 1.05, 1.26],
    "access_l": [0.28, 0.35, 0.42, 0.5],
    "pull_up_w": [1.26, 1.68, 2.1, 2.5],
    "pull_up_l": [0.15, 0.18, 0.2, 0.25, 0.3],
    "pull_down_w": [0.93, 1.26, 1.68, 2.1, 2.5],
    "clamp_w": [0.84, 1.05, 1.26, 1.68, 2.1],
    "clamp_l": [0.18, 0.25, 0.3, 0.42, 0.5],
}


def rank(record):
    """Return the sort key of a point: first whether the sizing's nominal checks hold, then its score.

    A failed point ranks below every point that ran.
    """
    value = score(record)
    if value is None:
        return (-1, 0.0)
    return (0 if record["misses"] else 1, value)


def knob_value(point, knob):
    role, side = knob.rsplit("_", 1)
    return point[role][0 if side == "w" else 1]


def moved(point, knob, value):
    """Return the point with one knob moved; the clamp row's length follows the clamp's."""
    role, side = knob.rsplit("_", 1)
    point = json.loads(json.dumps(point))
    index = 0 if side == "w" else 1
    point[role][index] = value
    if knob == "clamp_l":
        point["clamp_row"][1] = value
    return point


def neighbours(point):
    """Return the points one step away on each knob, in a fixed order."""
    found = []
    for knob, steps in KNOBS.items():
        value = knob_value(point, knob)
        if value not in steps:
            raise StudyError(f"{knob} = {value} is not one of the search's steps {steps}")
        index = steps.index(value)
        for other in (index - 1, index + 1):
            if 0 <= other < len(steps):
                found.append((f"{knob}={steps[other]:g}", moved(point, knob, steps[other])))
    return found


def search(start, base, bias, iterations, trips, work, results):
    """Climb from start by one knob step at a time to the best score; return the best record.

    Each iteration judges every neighbour of the best point so far, two at
    a time, and moves to the best one that ranks higher (rank). The search
    stops after the given number of iterations or where no neighbour ranks
    higher.
    """
    best = judge_point(start, base, bias, "nominal", (), (), trips, work)
    log(results, best)
    if score(best) is None:
        raise StudyError(f"the start point failed: {best['failed']}")
    seen = {json.dumps({k: v for k, v in start.items() if k != "name"}, sort_keys=True)}
    point = start
    for iteration in range(1, iterations + 1):
        trials = []
        for label, other in neighbours(point):
            key = json.dumps({k: v for k, v in other.items() if k != "name"}, sort_keys=True)
            if key in seen:
                continue
            seen.add(key)
            other["name"] = f"i{iteration}_{label}"
            trials.append(other)
        with ThreadPoolExecutor(max_workers=2) as pool:
            records = list(pool.map(lambda other: judge_point(other, base, bias, "nominal", (), (), trips, work),
                                    trials))
        moved_to = None
        for other, record in zip(trials, records):
            log(results, record)
            if rank(record) > rank(best):
                best, moved_to = record, other
        if moved_to is None:
            break
        point = moved_to
    return best


def summary(record):
    """Return the short form of a record that the study's report keeps."""
    short = {"name": record["name"], "rule": record["rule"], "timing": record.get("timing", {})}
    if "failed" in record:
        short["failed"] = record["failed"]
        return short
    section = record["count"]
    short.update({
        "score_mv": score(record), "misses": record["misses"],
        "vth1_of_vdd": section["vth1_of_vdd"], "vth2_of_vdd": section["vth2_of_vdd"],
        "least_margin_mv": section["least_margin_mv"], "least_at": section["least_at"],
        "write_fs": record["write_driver"]["fs"], "read_snm_least_mv": min(record["read_snm_mv"].values()),
        "column_height_um": record["column_height_um"], "row_pitch_um": record["row_pitch_um"],
        "column_ff_largest": max(record["column_ff"].values()), "disturb_sf": record["disturb_sf"],
        "settle_ss_ps": max(entry["settle_ps"] for entry in section["corners"]["ss"].values()),
        "count2_rail_ua_largest": max(entry["count2_rail_ua"] for phases in section["corners"].values()
                                      for entry in phases.values()),
    })
    for key in ("samples", "tc_fs_ps", "count_runs", "tc_runs"):
        if key in record:
            short[key] = record[key]
    return short


def log(results, record):
    """Append one record to the results file and print its score."""
    with open(results, "a") as handle:
        handle.write(json.dumps(record) + "\n")
    print(f"count study: {record['name']} scores {score(record)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopwise.count_study",
                                     description="Judge count rules on the schematic column.")
    parser.add_argument("points", help="JSON file: a list of count rules, each with a name")
    parser.add_argument("--spec", default="specs/column16.yaml")
    parser.add_argument("--work", default="build/studies/count")
    parser.add_argument("--stage", choices=("nominal", "samples", "search"), default="nominal")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--corners", default=",".join(MISMATCH_CORNERS))
    parser.add_argument("--trips", type=int, default=30, help="disturb trip samples, in decks of 30")
    parser.add_argument("--iterations", type=int, default=3, help="steps of the search")
    args = parser.parse_args(argv)
    try:
        spec = read_spec(args.spec)
        bias = choose(spec, spec.rows, "default")
    except (SpecError, kit.KitError) as error:
        print(f"count study: {error}", file=sys.stderr)
        return 2
    points = json.loads(Path(args.points).read_text())
    results = Path(args.work) / "results.jsonl"
    results.parent.mkdir(parents=True, exist_ok=True)
    if args.stage == "search":
        best = search(points[0], spec, bias, args.iterations, args.trips, args.work, results)
        print(json.dumps(best, indent=1))
        return 0
    for point in points:
        record = judge_point(point, spec, bias, args.stage, SEEDS[:args.seeds], args.corners.split(","),
                             args.trips, args.work)
        log(results, record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
