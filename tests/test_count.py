# Count levels, decode, margins and the study's judging code
import math

import pytest

from count_runs import count_run
from sopwise import count, count_study
from sopwise.ngspice import RunError, parse_figures
from sopwise.spec import Edge, Timing

TIMING = Timing(cycle=10e-9, word_line=Edge(1.0e-9, 2.0e-9, 50e-12), pre_b=Edge(0.8e-9, 4.0e-9, 50e-12),
                sae=Edge(1.8e-9, 4.0e-9, 50e-12), cmp_en=Edge(1.95e-9, 3.0e-9, 50e-12))
VDD = 1.8
LEVEL = {0: 1.8, 1: 0.7, 2: 0.45}


def run_figures(level=None, q=None, rows=16):
    """Return the figures of one count run with every level at LEVEL and every cell kept."""
    figures = count_run(VDD, LEVEL, TIMING, rows, by_stem=level)
    figures.update(q or {})
    return figures


def test_every_combination_is_counted():
    print("the sequence holds every input pair once, and four columns give the 16 combinations")
    assert sorted(count.INPUTS) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    combos = {(w, i) for w in count.WEIGHTS for i in count.INPUTS}
    assert len(combos) == 16
    assert sorted(count.count_of(i, w) for w, i in combos) == [0] * 9 + [1] * 6 + [2]


def test_each_count_follows_a_write():
    print("every count with a raised row comes right after a write")
    for index, (kind, step) in enumerate(count.SEQUENCE):
        if kind == "count" and sum(step):
            assert count.SEQUENCE[index - 1][0] == "write"


def test_clamp_row_rises_for_one_input_only():
    print("DWL rises in the counts with exactly one raised row, and with their word lines")
    lines = count.control_windows(TIMING)
    assert len(lines["dwl"]) == 2
    single = [index for index, (kind, step) in enumerate(count.SEQUENCE) if kind == "count" and sum(step) == 1]
    starts = sorted(round(start / TIMING.cycle) for start, _end in lines["dwl"])
    assert starts == single
    assert set(lines["dwl"]) <= set(lines["wl0"]) | set(lines["wl1"])


def test_strobe_ends_from_the_timing_set():
    print("early end 0.85 ns and late end 1.05 ns after the word line, on a 1.1 ns word line")
    window = count.strobe_window(TIMING)
    assert window.early * 1e12 == pytest.approx(850.0, abs=1e-6)
    assert window.late * 1e12 == pytest.approx(1050.0, abs=1e-6)
    assert window.word_line * 1e12 == pytest.approx(1100.0, abs=1e-6)


def test_strobe_after_the_word_line_fails():
    print("a strobe that rises after the word line has fallen is refused")
    late = Timing(cycle=10e-9, word_line=Edge(1.0e-9, 2.0e-9, 50e-12), pre_b=TIMING.pre_b, sae=TIMING.sae,
                  cmp_en=Edge(2.5e-9, 3.0e-9, 50e-12))
    with pytest.raises(count.CountError):
        count.strobe_window(late)


@pytest.mark.parametrize("count_value, volts, sign", [
    (0, 1.26 + 0.001, 1), (0, 1.26 - 0.001, -1),
    (1, 1.26 - 0.001, 1), (1, 1.26 + 0.001, -1),
    (1, 0.54 + 0.001, 1), (1, 0.54 - 0.001, -1),
    (2, 0.54 - 0.001, 1), (2, 0.54 + 0.001, -1),
])
def test_level_just_past_each_threshold(count_value, volts, sign):
    print(f"count {count_value} at {volts:.3f} V against VTH1 1.26 V and VTH2 0.54 V decides by 1 mV")
    value = count.margin(volts, count_value, 1.26, 0.54)
    assert value * 1e3 == pytest.approx(sign * 1.0, abs=1e-6)


def test_thresholds_in_the_wrong_order_fail():
    print("VTH2 above VTH1 is refused")
    with pytest.raises(count.CountError):
        count.margin(0.5, 1, 0.5, 0.6)


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_is_kept(order):
    print("two runs with unequal margins, given in both orders, keep the smaller")
    near = count.levels(run_figures({count.name((1, 1), (1, 1)): 0.52}), "near")
    far = count.levels(run_figures(), "far")
    runs = [(VDD, near, "near"), (VDD, far, "far")]
    if order:
        runs.reverse()
    least, where = count.least_margin(runs, {"vth1": 0.7, "vth2": 0.3})
    assert least * 1e3 == pytest.approx(540 - 520, abs=1e-6)
    assert where.startswith("near")


def test_missing_combination_fails():
    print("a run without one combination's level is refused")
    figures = run_figures()
    del figures[f"{count.name((0, 1), (1, 1))}_late"]
    with pytest.raises(count.CountError):
        count.levels(figures, "run")


def test_garbled_output_fails():
    print("a garbled level line in a run's output is refused")
    with pytest.raises(RunError):
        parse_figures("w01_i11_early = 0.7x\n")


def test_level_outside_the_supply_fails():
    print("a level far above the supply is not taken as a bitline level")
    with pytest.raises(count.CountError):
        count.levels(run_figures({count.name((0, 0), (0, 0)): 9.0}), "run")


def test_lost_cell_is_found():
    print("a weight that flipped during a count is reported, a kept one is not")
    assert count.kept(run_figures(), VDD, "run") == []
    lost = count.kept(run_figures(q={f"{count.name((0, 1), (1, 1))}_q0": VDD}), VDD, "run")
    assert len(lost) == 1 and "w01_i11_q0" in lost[0]


def test_undecided_cell_is_lost():
    print("a node near the middle of the supply counts as lost")
    lost = count.kept(run_figures(q={"w11_end_q5": 0.5 * VDD}), VDD, "run")
    assert lost and "w11_end_q5" in lost[0]


def test_fit_ratio_hand_value():
    print("levels 0.6 V above and 0.4 V below at 1.8 V split at 0.2778 VDD with 100 mV each side")
    ratio, least = count.fit_ratio([(0.6, 1.8)], [(0.4, 1.8)])
    assert ratio == pytest.approx(0.2778, abs=1e-9)
    assert least * 1e3 == pytest.approx(100.0, abs=0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_fit_ratio_holds_the_worst_corner(order):
    print("two corners in both orders: the ratio serves the tighter one")
    above = [(0.60, 1.8), (0.50, 1.62)]
    below = [(0.40, 1.8), (0.36, 1.62)]
    if order:
        above.reverse()
        below.reverse()
    ratio, least = count.fit_ratio(above, below)
    distances = [a - ratio * v for a, v in above] + [ratio * v - b for b, v in below]
    assert min(distances) == pytest.approx(least, abs=1e-12)
    assert least * 1e3 == pytest.approx(70.0, abs=0.2)


def test_fit_ratio_without_a_side_fails():
    print("a threshold with levels on one side only cannot be fitted")
    with pytest.raises(count.CountError):
        count.fit_ratio([(0.6, 1.8)], [])


def test_settle_time():
    print("a level that stops moving by more than 10 mV at the third sample settles there")
    assert count.settle_time([0.9, 0.7, 0.518, 0.515, 0.51], [1, 2, 3, 4, 5]) == 3


def test_settle_time_of_a_level_still_moving():
    print("a level that moves to the last sample settles only at the last")
    assert count.settle_time([0.9, 0.8, 0.7, 0.6], [1, 2, 3, 4]) == 4


def test_confirm_needs_every_run():
    print("a corner's missing run is refused")
    corners = [count.Corner("tt", "tt", VDD, 27.0)]
    with pytest.raises(count.CountError):
        count.confirm(corners, [run_figures()], TIMING, 16)


def test_confirm_hand_ratios():
    print("levels 1.8, 0.7 and 0.45 V in both phases split at 1.25 and 0.575 V, 0.7143 and 0.3286 of the 1.75 V "
          "mean supply")
    corners = [count.Corner("tt", "tt", VDD, 27.0)]
    section = count.confirm(corners, [run_figures(), run_figures()], TIMING, 16)
    assert section["vth1_of_vdd"] == pytest.approx(0.7143, abs=1e-9)
    assert section["vth2_of_vdd"] == pytest.approx(0.3286, abs=1e-9)
    assert section["least_margin_mv"] == pytest.approx(125.0, abs=0.1)
    assert section["data_kept"]


def test_deck_raises_only_the_count_rows():
    print("the deck's column holds 16 cells, rows 0 to 2 on their word lines and the rest on VSS")
    deck = count.deck(count.Corner("tt", "tt", VDD, 27.0), "high", TIMING, 0.9,
                      count_study_rail(), 20e-15)
    lines = [line for line in deck.splitlines() if line.startswith("xc") and line[2].isdigit()]
    assert len(lines) == 16
    assert [line.split()[3] for line in lines[:4]] == ["wl0", "wl1", "wl2", "vss"]
    assert "sopwise_clamp" in deck and deck.count(" sopwise_column\n") >= 4


def count_study_rail():
    from sopwise.spec import Rail
    return Rail(thevenin=7000.0, decoupling=2e-12)


def test_square_phases():
    print("VDD is at its quiet level over the access in the high phase and 100 mV under it in the low phase")
    high = count.square_points(VDD, "high", 1, 10e-9).split()
    low = count.square_points(VDD, "low", 1, 10e-9).split()
    assert float(high[1]) == pytest.approx(1.8, abs=1e-9)
    assert float(low[1]) == pytest.approx(1.7, abs=1e-9)
    assert float(high[5]) == pytest.approx(1.7, abs=1e-9)
    assert count.threshold_supply(1.62) == pytest.approx(1.57, abs=1e-9)


# The study's own judging code

def test_bisection_finds_the_least_width():
    print("a write that needs 337 ps is found to the ps")
    value, runs = count_study.bisect_tc(lambda width: round(width * 1e12) >= 337)
    assert value * 1e12 == pytest.approx(337.0, abs=1e-6)
    assert runs <= 12


def test_bisection_with_swapped_ends_fails():
    print("a bracket whose ends are swapped is refused")
    with pytest.raises(count_study.StudyError):
        count_study.bisect_tc(lambda width: True, shortest=1e-9, longest=20e-12)


def test_bisection_whose_shortest_end_writes_fails():
    print("a bracket that does not straddle the write, its shortest width already writing, is refused")
    with pytest.raises(count_study.StudyError):
        count_study.bisect_tc(lambda width: True)


def test_bisection_with_no_write_gives_none():
    print("a cell that the longest width does not write has no T_C")
    assert count_study.bisect_tc(lambda width: False)[0] is None


def test_trip_levels_from_kept_points():
    print("a cell kept at 1421 of the sweep's points, from 1.62 V down in 1 mV steps, trips at 0.2 V")
    levels = count_study.trip_levels({"kept0": 1421.0, "kept1": 1621.0}, 2, 1.62, "run")
    assert levels[0] * 1e3 == pytest.approx(200.0, abs=1e-6)
    assert levels[1] * 1e3 == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("figures", [{"kept0": 0.0}, {"kept0": 12.5}, {}, {"kept0": 5000.0}])
def test_bad_trip_figures_fail(figures):
    print(f"trip figures {figures} are refused")
    with pytest.raises(count_study.StudyError):
        count_study.trip_levels(figures, 1, 1.62, "run")


def test_disturb_room_hand_value():
    print("a level of 0.5 V over trips of 0.2 +- 0.01 V has 300 mV of room, 30 sigma")
    room, sigma, sigmas = count_study.disturb_room(0.5, [0.19, 0.20, 0.21])
    assert room * 1e3 == pytest.approx(300.0, abs=1e-6)
    assert sigma * 1e3 == pytest.approx(10.0, abs=1e-6)
    assert sigmas == pytest.approx(30.0, abs=1e-6)


def test_disturb_room_needs_samples():
    print("one trip sample gives no sigma")
    with pytest.raises(count_study.StudyError):
        count_study.disturb_room(0.5, [0.2])


def test_budget_is_mean_and_three_sigma():
    print("the comparator budget is 5 mV of mean offset and three 5 mV sigmas, 20 mV")
    assert count_study.COMPARATOR_BUDGET * 1e3 == pytest.approx(20.0, abs=1e-9)
    assert math.isclose(count_study.WRITE_ROOM, 0.05)


# Second simulations on the committed sizes

def committed_sizes():
    from pathlib import Path

    from sopwise.sizes import read_block_sizes
    sizes = Path(__file__).resolve().parents[1] / "sizes" / "column16.yaml"
    return {section: read_block_sizes(sizes, section)
            for section in ("cell", "clamp_row", "precharge", "write", "sense")}


@pytest.fixture(scope="module")
def typical_count(tmp_path_factory):
    """Run the count sequence at tt on nominal devices in the high phase, at the committed sizes."""
    import yaml

    from sopwise import column
    from sopwise.cellsize import netlist_block, row_pitch
    from sopwise.ngspice import run_deck
    from sopwise.spec import read_spec
    print("netlisting the committed column and running its count sequence at tt")
    root = __import__("pathlib").Path(__file__).resolve().parents[1]
    spec = read_spec(root / "specs" / "column16.yaml")
    sizes = committed_sizes()
    folder = tmp_path_factory.mktemp("count")
    blocks = {"cell": "sopwise_cell", "clamp_row": "sopwise_clamp", "precharge": "sopwise_precharge",
              "write": "sopwise_write", "sense": "sopwise_sense"}
    paths = {section: netlist_block(name, sizes[section], folder) for section, name in blocks.items()}
    paths["clamp"] = paths.pop("clamp_row")
    heights = {section: column.block_height(section, sizes[section]) for section in column.STACKED}
    wire = column.wire_farads(16, row_pitch(sizes["cell"]), heights)
    corner = next(corner for corner in spec.corners if corner.name == "tt")
    figures = run_deck(**count.job(corner, "high", spec.timing, 0.9, spec.rail, wire, paths, folder / "run"))
    section = yaml.safe_load((root / "sizes" / "column16.yaml").read_text())["count"]
    return corner, sizes, figures, section, folder


def test_count_levels_against_the_device_currents(typical_count):
    print("the count levels at tt against the balance of the cell's pull and the clamps' push in DC")
    corner, sizes, figures, _section, folder = typical_count
    vcl = figures[f"{count.name((1, 1), (1, 1))}_vcl_late"]
    job, names = count.balance_job(corner, sizes["cell"], sizes["clamp_row"]["clamp"], vcl, folder / "pieces")
    from sopwise.ngspice import run_deck
    run_deck(**job)
    table = count.read_pieces(folder / "pieces" / "pieces.txt", names)
    row = sizes["clamp_row"]["clamp"]
    for weights, inputs, args in (((1, 1), (1, 1), (2, 2)), ((0, 1), (1, 1), (1, 2, 0, 1)),
                                  ((1, 1), (1, 0), (1, 1, 1, 0))):
        hand, _sigma = count.predicted(table, sizes["cell"], row, *args)
        level = figures[f"{count.name(weights, inputs)}_late"]
        print(f"{count.name(weights, inputs)}: transient {level * 1e3:.1f} mV, balance {hand * 1e3:.1f} mV")
        assert level * 1e3 == pytest.approx(hand * 1e3, abs=15.0)


def test_pieces_file_garbled_fails(tmp_path):
    print("a pieces file with a garbled number is refused")
    path = tmp_path / "pieces.txt"
    path.write_text(" v-sweep i(va)\n 0 1e-6\n 0.1 x\n")
    with pytest.raises(count.CountError):
        count.read_pieces(path, ["a"])


def test_pieces_file_missing_fails(tmp_path):
    print("a missing pieces file is refused")
    with pytest.raises(count.CountError):
        count.read_pieces(tmp_path / "none.txt", ["a"])


def straight_table(points, pull_per_volt):
    """Return pieces that pull pull_per_volt A for each V of bitline against a 300 uA clamp, from 0 V in 1 mV steps."""
    volts = [index * 1e-3 for index in range(points)]
    return {"v": volts, "pull_nominal": [v * pull_per_volt for v in volts], "clamp_nominal": [-300e-6] * len(volts),
            "row_nominal": [0.0] * len(volts), "push_nominal": [0.0] * len(volts)}


def test_balance_hand_value():
    print("a pull of 1 uA/mV against a 300 uA clamp balances at 300 mV, two of each at the same level")
    table = straight_table(1001, 1e-3)
    assert count.balance(table, 1, 1) * 1e3 == pytest.approx(300.0, abs=1e-6)
    assert count.balance(table, 2, 2) * 1e3 == pytest.approx(300.0, abs=1e-6)
    assert count.balance(table, 1, 2) * 1e3 == pytest.approx(600.0, abs=1e-6)


def test_balance_outside_the_sweep_fails():
    print("pulls that never reach the clamps' push inside the sweep give no level")
    table = straight_table(101, 1e-6)
    with pytest.raises(count.CountError):
        count.balance(table, 1, 1)


def test_threshold_sigma_hand_value():
    print("a 0.42/0.15 um nfet: 3.356 mV um over 0.251 um times a size factor of 4.15, 55.4 mV")
    from sopwise import kit
    assert kit.threshold_sigma(kit.NFET, 0.42, 0.15) * 1e3 == pytest.approx(55.4, abs=0.1)
    assert kit.threshold_sigma(kit.PFET, 1.0, 1.0) * 1e3 == pytest.approx(5.856, abs=1e-6)


# The search

START = {"access": [0.84, 0.28], "pull_up": [1.68, 0.15], "pull_down": [0.93, 0.15], "clamp": [0.84, 0.18],
         "clamp_row": [2.5, 0.18], "write_series": [5.0, 0.15]}


def record(count_mv=100.0, write_mv=150.0, rooms=((150.0, 10.0), (140.0, 10.0))):
    return {"name": "p", "count": {"least_margin_mv": count_mv},
            "write_driver": {"fs": {"margin_mv": write_mv}},
            "disturb_sf": {phase: {"room_mv": room, "trip_sigma_mv": sigma}
                           for phase, (room, sigma) in zip(("high", "low"), rooms)}}


def test_neighbours_step_one_knob_at_a_time():
    print("the start point's neighbours move one knob one step, lowest steps having one neighbour")
    found = count_study.neighbours(START)
    labels = [label for label, _ in found]
    assert labels == ["access_w=1.05", "access_l=0.35", "pull_up_w=1.26", "pull_up_w=2.1", "pull_up_l=0.18",
                      "pull_down_w=1.26", "clamp_w=1.05", "clamp_l=0.25"]
    clamp = dict(found)["clamp_l=0.25"]
    assert clamp["clamp"] == [0.84, 0.25] and clamp["clamp_row"] == [2.5, 0.25]
    assert START["clamp"] == [0.84, 0.18]


def test_knob_off_its_steps_fails():
    print("a start point whose knob lies between the search's steps is refused")
    with pytest.raises(count_study.StudyError):
        count_study.neighbours(dict(START, access=[0.84, 0.3]))


@pytest.mark.parametrize("case, least", [
    ({"count_mv": 60.0}, 10.0), ({"write_mv": 55.0}, 5.0),
    ({"rooms": ((150.0, 10.0), (100.0, 10.0))}, 40.0), ({"rooms": ((100.0, 10.0), (150.0, 10.0))}, 40.0),
])
def test_score_keeps_the_least_room(case, least):
    print(f"{case}: the score is the least room, {least} mV, whichever phase holds it")
    assert count_study.score(record(**case)) == pytest.approx(least, abs=1e-9)


def test_failed_point_has_no_score():
    print("a point whose run failed has no score")
    assert count_study.score({"name": "p", "failed": "no run"}) is None


def test_timing_edge_moves():
    print("a later strobe and word-line fall move those edges only")
    spec = __import__("sopwise.spec", fromlist=["read_spec"]).read_spec(
        __import__("pathlib").Path(__file__).resolve().parents[1] / "specs" / "column16.yaml")
    moved = count_study.with_timing(spec, {"word_line_fall": 2.3e-9, "cmp_en_rise": 2.25e-9})
    assert moved.timing.word_line.fall * 1e12 == pytest.approx(2300.0, abs=1e-6)
    assert moved.timing.cmp_en.rise * 1e12 == pytest.approx(2250.0, abs=1e-6)
    assert moved.timing.word_line.rise == spec.timing.word_line.rise


def test_unknown_timing_edge_fails():
    print("an edge the timing set does not have is refused")
    spec = __import__("sopwise.spec", fromlist=["read_spec"]).read_spec(
        __import__("pathlib").Path(__file__).resolve().parents[1] / "specs" / "column16.yaml")
    with pytest.raises(count_study.StudyError):
        count_study.with_timing(spec, {"strobe_rise": 2e-9})


@pytest.mark.parametrize("order", [0, 1])
def test_rank_puts_nominal_checks_first(order):
    print("a point that meets the sizing's checks outranks a better-scoring one that misses them, in both orders")
    met = dict(record(count_mv=60.0), misses=[])
    missed = dict(record(), misses=["write_margin at fs"])
    pair = [met, missed] if order else [missed, met]
    assert max(pair, key=count_study.rank) is met
    assert count_study.rank({"name": "p", "failed": "x"}) < count_study.rank(missed)


def test_only_a_two_row_count_one_disturbs():
    print("weights 0 and 1, or 1 and 0, with both rows raised are the two disturbing combinations")
    found = [(w, i) for w in count.WEIGHTS for i in count.INPUTS if count.disturbs(w, i)]
    assert found == [((0, 1), (1, 1)), ((1, 0), (1, 1))]


@pytest.mark.parametrize("order", [0, 1])
def test_lowest_disturbed_node_is_kept(order):
    print("the disturbed high nodes at 1.2 V and 1.5 V, in both rows' orders, give 1.2 V")
    low, high = ("w01_i11_held0", "w10_i11_held1") if order else ("w10_i11_held1", "w01_i11_held0")
    corners = [count.Corner("tt", "tt", VDD, 27.0)]
    figures = run_figures(q={low: 1.2, high: 1.5})
    section = count.confirm(corners, [figures, run_figures()], TIMING, 16)
    assert section["corners"]["tt"]["high"]["disturbed_node_lowest_mv"] == pytest.approx(1200.0, abs=1e-6)
    assert section["corners"]["tt"]["low"]["disturbed_node_lowest_mv"] == pytest.approx(1800.0, abs=1e-6)
    assert section["corners"]["tt"]["high"]["write_rail_ua"] == pytest.approx(200.0, abs=1e-6)


def test_level_spread_against_the_kit_mismatch(tmp_path):
    print("the count 2 level's sigma over 30 samples at tt against the sigma the kit's threshold mismatch predicts "
          "for its two access devices, two pull-downs and two clamps")
    import json
    import statistics
    from pathlib import Path

    from sopwise.ngspice import Corner, run_deck
    root = Path(__file__).resolve().parents[1]
    samples = json.loads((root / "tests" / "cases" / "count_tt_samples.json").read_text())
    measured = statistics.stdev(samples["levels_v"])
    sizes = committed_sizes()
    row = sizes["clamp_row"]["clamp"]
    job, names = count.balance_job(Corner("tt", "tt", 1.8, 27.0), sizes["cell"], row, samples["vcl_lowest_v"],
                                   tmp_path / "pieces")
    run_deck(**job)
    table = count.read_pieces(tmp_path / "pieces" / "pieces.txt", names)
    level, sigma = count.predicted(table, sizes["cell"], row, 2, 2)
    print(f"samples: mean {statistics.fmean(samples['levels_v']) * 1e3:.1f} mV, sigma {measured * 1e3:.2f} mV; "
          f"kit: level {level * 1e3:.1f} mV, sigma {sigma * 1e3:.2f} mV")
    assert sigma * 1e3 == pytest.approx(measured * 1e3, abs=0.35 * measured * 1e3)
    assert level * 1e3 == pytest.approx(statistics.fmean(samples["levels_v"]) * 1e3, abs=15.0)


@pytest.mark.parametrize("role, size", [("access", [3.0, 0.42]), ("clamp_row", [2.5, 0.6]), ("pull_up", [1.68, 0.151])])
def test_rule_that_cannot_be_drawn_fails(role, size):
    print(f"a count rule whose {role} is {size} um, outside the drawable sizes or off the grid, is refused")
    rule = dict(count.RULE, **{role: tuple(size)})
    with pytest.raises(count.CountError):
        count.rule_sizes(rule)


def test_rule_without_a_device_fails():
    print("a count rule that leaves out the clamp row is refused")
    rule = {key: value for key, value in count.RULE.items() if key != "clamp_row"}
    with pytest.raises(count.CountError):
        count.rule_sizes(rule)


def test_trips_that_do_not_spread_fail():
    print("thirty equal trips, as a run without mismatch would give, are refused rather than read as endless room")
    with pytest.raises(count_study.StudyError):
        count_study.disturb_room(0.5, [0.2] * 30)


def test_unknown_shifted_device_fails():
    print("a balance asked to shift a device that no piece has is refused, not taken as nominal")
    table = straight_table(1001, 1e-3)
    with pytest.raises(count.CountError):
        count.balance(table, 1, 1, shifted="pull_up")


@pytest.mark.parametrize("key", ["w11_i11_rail_a", "w01_write3_rail_a"])
def test_rail_that_draws_nothing_fails(key):
    print(f"{key} at 0 A, a count of 2 or a write that drew nothing from the rail, is refused")
    corners = [count.Corner("tt", "tt", VDD, 27.0)]
    with pytest.raises(count.CountError):
        count.confirm(corners, [run_figures(q={key: 0.0}), run_figures()], TIMING, 16)


def test_rail_starts_at_its_phase():
    print("in the low phase the rail starts at the tap of the lowered supply, 0.9 x 1.7 V")
    deck = count.deck(count.Corner("tt", "tt", VDD, 27.0), "low", TIMING, 0.9, count_study_rail(), 20e-15)
    assert "v(rail_w00)=1.53 " in deck
