# Periphery sizing tests
import math
from pathlib import Path

import pytest
import yaml

from sopwise import periphery
from sopwise.cellsize import SizingError, netlist_block, netlist_cell
from sopwise.ngspice import Corner, RunError, run_deck, run_decks
from sopwise.sizes import read_block_sizes, read_cell_sizes
from sopwise.spec import read_spec

SIZES = Path("sizes/column16.yaml")
TABLE = Path("specs/column16.yaml")
POINT = {"vthn": 0.8, "vthp": 0.7, "kn": 8e-5, "kp": 4e-5, "vdd": 1.8}
CELL = {"pull_down": (0.93, 0.15), "pull_up": (0.42, 0.17), "access": (0.42, 0.15), "clamp": (0.42, 0.15)}
TT = Corner("tt", "tt", 1.8, 27)
FF = Corner("ff", "ff", 1.98, -40, "low")


def sized():
    """Return the equation corners and the sizes of the committed file."""
    data = yaml.safe_load(SIZES.read_text())
    return data["equations"]["corners"], read_cell_sizes(SIZES)


def test_precharge_hand_value():
    print("precharge load for 30 fF in a quarter of the 6.7 ns window at one corner")
    spec = read_spec(TABLE)
    # t = 0.25 * (10 - 3.2 - 0.1) ns = 1.675 ns, I/(W/L) = 4e-5 / 2 * 1.1^2 = 24.2 uA
    # W/L = 30 fF * 1.8 V / (1.675 ns * 24.2 uA) = 1.33218, W = 0.1998 um, so the least width
    sizes, worst, aspect = periphery.precharge_sizes({"tt": POINT}, {"tt": 30e-15}, spec.timing)
    assert aspect == pytest.approx(1.33218, abs=1e-4)
    assert sizes["load"] == (0.42, 0.15) and worst == "tt"

    # a ten times heavier bitline needs W = 13.3218 * 0.15 = 1.9983 um, 2.0 on the grid
    sizes, _, _ = periphery.precharge_sizes({"tt": POINT}, {"tt": 300e-15}, spec.timing)
    assert sizes["load"] == (2.0, 0.15)


def test_write_hand_value():
    print("write driver series devices against the clamp and pull-up at one corner")
    # clamp 0.42/0.15: 8e-5 / 2 * 2.8 * 1.0^2 = 112 uA; pull-up 0.42/0.17: 4e-5 / 2 * 2.4706 * 1.1^2 = 59.79 uA
    # W/L = 2 * 171.79 uA / (8e-5 * 1.0 * 0.18) = 23.86
    assert periphery.write_aspect(POINT, CELL) == pytest.approx(23.86, rel=1e-3)
    sizes, worst, _ = periphery.write_sizes({"tt": POINT}, CELL)
    assert sizes["enable"] == sizes["data"] == (3.58, 0.15)


@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_write_takes_the_hardest_corner(order):
    print(f"the write driver is sized at the corner that needs more, corners in the order {order}")
    points = {"weak": POINT, "strong": dict(POINT, kp=8e-5)}
    points = {name: points[name] for name in order}
    sizes, worst, aspect = periphery.write_sizes(points, CELL)
    assert worst == "strong"
    assert aspect == pytest.approx(periphery.write_aspect(points["strong"], CELL))


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_precharge_takes_the_hardest_corner(order):
    print(f"the precharge is sized at the corner with the heavier bitline, corners in the order {order}")
    spec = read_spec(TABLE)
    points = {name: POINT for name in order}
    columns = {"small": 100e-15, "large": 300e-15}
    _, worst, _ = periphery.precharge_sizes(points, {name: columns[name] for name in order}, spec.timing)
    assert worst == "large"


def test_sense_pair_hand_value():
    print("sense input pair for a 10 mV sigma target")
    # W L = (7.19 mV um / 8 mV)^2 = 0.80776 um2, W = 3.2310 um at 0.25 um, 3.24 in 10 nm steps
    sizes = periphery.sense_sizes(10e-3)
    assert sizes["input_bl"] == sizes["input_blb"] == (3.24, 0.25)
    assert sizes["latch_p"] == (1.62, 0.25)
    assert sizes["tail"] == (3.24, 0.15)


def test_missing_sigma_row_fails(tmp_path):
    print("a table without the offset sigma row cannot size the sense amplifier")
    data = yaml.safe_load(TABLE.read_text())
    for row in data["specs"]:
        if row["name"] == "sense_offset":
            row["statistic"] = "mean"
    path = tmp_path / "table.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(SizingError, match="sigma row of offset.offset_mv"):
        periphery.sigma_target(read_spec(path))


def level(value, stored=0.0, start=1.8):
    return {"write_start_q_v": start, "write_level_v": value, "write_q_v": stored}


def test_write_margins_table():
    print("margins of two corners, one just written and one not")
    corners = [TT, FF]
    figures = [level(0.06), {"write_trip_v": 0.6}, level(0.07, stored=1.9), {"write_trip_v": 0.75}]
    table = periphery.write_margins(corners, figures)
    assert table["tt"] == {"level_mv": 60.0, "trip_mv": 600.0, "margin_mv": 540.0, "written": True}
    assert table["ff"]["written"] is False


@pytest.mark.parametrize("order", [("tt", "ff"), ("ff", "tt")])
def test_write_runs_keep_their_corner(order):
    print(f"level and trip runs of two corners keep their own figures, corners in the order {order}")
    corners = {"tt": TT, "ff": FF}
    runs = {"tt": [level(0.0623, stored=0.017), {"write_trip_v": 0.6058}],
            "ff": [level(0.0691, stored=1.97, start=1.98), {"write_trip_v": 0.7598}]}
    figures = [figure for name in order for figure in runs[name]]
    table = periphery.write_margins([corners[name] for name in order], figures)
    assert table["tt"] == {"level_mv": 62.3, "trip_mv": 605.8, "margin_mv": 543.5, "written": True}
    assert table["ff"] == {"level_mv": 69.1, "trip_mv": 759.8, "margin_mv": 690.7, "written": False}


@pytest.mark.parametrize("held, trip, margin", [(0.3681, 0.3680, -0.1), (0.3680, 0.3681, 0.1)])
def test_margin_just_past_zero(held, trip, margin):
    print(f"a level of {held * 1e3:.1f} mV against a trip of {trip * 1e3:.1f} mV leaves {margin:+.1f} mV")
    table = periphery.write_margins([TT], [level(held), {"write_trip_v": trip}])
    assert table["tt"]["margin_mv"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("stored, written", [(0.899, True), (0.901, False)])
def test_written_verdict_at_half_supply(stored, written):
    print(f"Q at {stored} V after the write at 1.8 V is {'written' if written else 'not written'}")
    table = periphery.write_margins([TT], [level(0.06, stored=stored), {"write_trip_v": 0.6}])
    assert table["tt"]["written"] is written


@pytest.mark.parametrize("start, fails", [(1.619, True), (1.621, False)])
def test_level_run_must_start_at_one(start, fails):
    print(f"a level run whose cell holds Q at {start} V before the write {'fails' if fails else 'counts'}, "
          "against 0.9 VDD = 1.62 V")
    figures = [level(0.06, start=start), {"write_trip_v": 0.6}]
    if fails:
        with pytest.raises(RunError, match="holds Q at 1.619 V before the write"):
            periphery.write_margins([TT], figures)
    else:
        assert periphery.write_margins([TT], figures)["tt"]["written"]


@pytest.mark.parametrize("name, value, fails", [
    ("write_level_v", -0.0101, True),
    ("write_level_v", -0.0099, False),
    ("write_q_v", 1.8101, True),
    ("write_q_v", 1.8099, False),
    ("write_start_q_v", 1.8101, True),
    ("write_start_q_v", 1.8099, False),
    ("write_trip_v", 1.8101, True),
    ("write_trip_v", 1.8099, False),
])
def test_write_figures_just_past_the_supply(name, value, fails):
    print(f"{name} = {value} V at 1.8 V {'fails' if fails else 'counts'}: the supply limits are -10 mV and VDD + 10 mV")
    figures = [level(0.06), {"write_trip_v": 0.6}]
    figures[1 if name == "write_trip_v" else 0][name] = value
    if fails:
        with pytest.raises(RunError, match=f"{name} = {value:g} V lies outside the supply"):
            periphery.write_margins([TT], figures)
    else:
        assert set(periphery.write_margins([TT], figures)["tt"]) == {"level_mv", "trip_mv", "margin_mv", "written"}


def test_write_jobs_pair_level_and_trip_by_corner(tmp_path):
    print("write jobs come as a level and a trip run for each corner in turn, at the given tap")
    paths = {"cell": tmp_path / "cell.spice", "write": tmp_path / "write.spice"}
    jobs = periphery.write_jobs([TT, FF], paths, tmp_path, 0.9)
    assert [(job["corner"].name, job["expect"]) for job in jobs] == [
        ("tt", ("write_start_q_v", "write_level_v", "write_q_v")), ("tt", ("write_trip_v",)),
        ("ff", ("write_start_q_v", "write_level_v", "write_q_v")), ("ff", ("write_trip_v",))]
    assert [job["includes"] for job in jobs[:2]] == [[paths["cell"], paths["write"]], [paths["cell"]]]
    assert all("vcl vcl 0 {0.9*supply}" in job["deck_text"] for job in jobs)
    assert "when v(xcell.q)=0.5*v(vdd) fall=1" in jobs[1]["deck_text"]


@pytest.mark.parametrize("figures, message", [
    ([level(0.06), {"write_trip_v": 0.6}], "2 write runs came back for 2 corners"),
    ([level(-0.5), {"write_trip_v": 0.6}] * 2, "outside the supply"),
    ([level(0.06), {"write_trip_v": 2.5}] * 2, "outside the supply"),
])
def test_garbled_write_runs_fail(figures, message):
    print(f"garbled write runs fail: {message}")
    with pytest.raises(RunError, match=message):
        periphery.write_margins([TT, FF], figures)


@pytest.mark.parametrize("figures, missing", [
    ([{"write_start_q_v": 1.8, "write_level_v": 0.06}, {"write_trip_v": 0.6}], "write_q_v"),
    ([{"write_level_v": 0.06, "write_q_v": 0.0}, {"write_trip_v": 0.6}], "write_start_q_v"),
    ([level(0.06), {}], "write_trip_v"),
])
def test_missing_write_figure_fails(figures, missing):
    print(f"write runs without {missing} fail")
    with pytest.raises(RunError, match=f"printed no {missing}"):
        periphery.write_margins([TT], figures)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Netlist the committed periphery and cell schematics."""
    folder = tmp_path_factory.mktemp("periphery")
    blocks = {name: read_block_sizes(SIZES, name) for name in ("precharge", "write", "sense", "clamp_row")}
    return periphery.netlists(blocks, netlist_cell(read_cell_sizes(SIZES), folder / "cell"), folder)


# Write trip of the cell from a slow fall of BL in a transient, a second way
# to the DC sweep of the trip run. BL falls by 1.8 mV a ns, and at tt the
# flip came 1.9 mV below the DC sweep's trip.
RAMP_DECK = """* sopwise write trip from a falling BL ramp
vdd vdd 0 {vdd}
vss vss 0 0
vcl vcl 0 {0.9*vdd}
vwl wl 0 {vdd}
vbl bl 0 pwl 0 {vdd} 1u 0
xcell bl blb wl vcl vdd vss sopwise_cell
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.control
tran 1n 1u
meas tran ramp_trip_v find v(bl) when v(xcell.q)={0.5*vdd} fall=1
meas tran ramp_rise_v find v(bl) when v(xcell.qb)={0.5*vdd} rise=1
.endc
.end
"""


def changed(text, start, line):
    """Return a deck with its one line that begins with start replaced by line."""
    lines = text.splitlines()
    found = [index for index, old in enumerate(lines) if old.startswith(start)]
    assert len(found) == 1, f"the deck has {len(found)} lines that begin with {start!r}"
    lines[found[0]] = line
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def write_runs(netlists, tmp_path_factory):
    """Run the write jobs at tt and ff with the ramp and two altered level runs, all at once."""
    print("running the level and trip runs at tt and ff, the BL ramp at tt, a level run that starts "
          "with Q at 0 at tt and one with WE held low at ff")
    work = tmp_path_factory.mktemp("write")
    jobs = periphery.write_jobs([TT, FF], netlists, work / "product", 0.9)
    start_low = dict(jobs[0], folder=work / "start_low",
                     deck_text=changed(jobs[0]["deck_text"], ".ic ", ".ic v(xcell.q)=0 v(xcell.qb)={supply}"))
    driver_off = dict(jobs[2], folder=work / "driver_off",
                      deck_text=changed(jobs[2]["deck_text"], "vwe ", "vwe we 0 0"))
    ramp = {"deck_text": RAMP_DECK, "folder": work / "ramp", "corner": TT, "includes": [netlists["cell"]],
            "expect": ("ramp_trip_v", "ramp_rise_v")}
    figures = run_decks(jobs + [start_low, driver_off, ramp])
    return {"tt": figures[0:2], "ff": figures[2:4], "start_low": figures[4], "driver_off": figures[5],
            "ramp": figures[6]}


def test_write_level_against_hand_estimate(write_runs):
    print("simulated write level at tt against the square-law estimate S_clamp (VDD - Vtn) / S_driver")
    points, cell = sized()
    write = read_block_sizes(SIZES, "write")
    estimate = periphery.write_level_estimate(points["tt"], cell, write)
    table = periphery.write_margins([TT], write_runs["tt"])
    simulated = table["tt"]["level_mv"] * 1e-3
    print(f"estimate {estimate * 1e3:.1f} mV, simulated {simulated * 1e3:.1f} mV")
    assert table["tt"]["written"]

    # The square law overstates the clamp's saturated current, which velocity
    # saturation limits at VDS near VCL, against the driver's triode
    # conductance, so the simulated level lies between half the estimate and the estimate.
    assert 0.5 * estimate < simulated < estimate


def test_write_trip_against_bl_ramp(write_runs):
    print("write trip at tt from the DC sweep against a 1 us fall of BL in a transient, in mV")
    trip = periphery.write_margins([TT], write_runs["tt"])["tt"]["trip_mv"]
    ramp = write_runs["ramp"]["ramp_trip_v"] * 1e3
    rise = write_runs["ramp"]["ramp_rise_v"] * 1e3
    print(f"DC sweep {trip:.1f} mV, ramp {ramp:.1f} mV with Q falling and {rise:.1f} mV with QB rising")

    # Q falls and QB rises within a mV of each other, so the cell flipped
    # there rather than sagging, and the ramp lags the DC sweep by about 2 mV
    assert rise == pytest.approx(ramp, abs=1.0)
    assert trip == pytest.approx(ramp, abs=5.0)


def test_level_run_that_starts_at_zero_fails(write_runs):
    print("a level run at tt whose cell starts with Q at 0 is refused, not reported as written")
    start = write_runs["start_low"]["write_start_q_v"]
    print(f"Q before the write {start * 1e3:.1f} mV, after it {write_runs['start_low']['write_q_v'] * 1e3:.1f} mV")
    with pytest.raises(RunError, match="before the write, below 0.9 VDD"):
        periphery.write_margins([TT], [write_runs["start_low"], write_runs["tt"][1]])


def test_cell_without_driver_stays_unwritten(write_runs):
    print("with WE held low at ff the cell keeps Q at 1 and is reported as not written")
    figures = write_runs["driver_off"]
    print(f"Q before the write {figures['write_start_q_v']:.3f} V, at the end {figures['write_q_v']:.3f} V")
    table = periphery.write_margins([FF], [figures, write_runs["ff"][1]])
    assert table["ff"]["written"] is False
    assert figures["write_q_v"] == pytest.approx(FF.vdd, abs=0.02)

    # the driven run of the same corner writes the cell
    assert periphery.write_margins([FF], write_runs["ff"])["ff"]["written"] is True


def test_offset_bracket_that_does_not_straddle_fails(tmp_path):
    print("a sense amplifier whose output never reads 0 leaves the offset bench without a figure")
    stuck = tmp_path / "stuck.spice"
    stuck.write_text(".subckt sopwise_sense BL BLB SAE DOUT VDD VSS\nrpull dout vdd 1k\n.ends\n")
    job = periphery.offset_jobs([TT], stuck, tmp_path)[0]
    with pytest.raises(RunError, match="offset_mv"):
        run_deck(**job)


def test_bench_common_mode(tmp_path):
    print("the offset bench's common mode is read from its one .param line, and a bench without it fails")
    assert periphery.bench_common_mode() == pytest.approx(0.61)
    bench = tmp_path / "offset.spice"
    bench.write_text("* bench\n.param common=0.61\n")
    with pytest.raises(SizingError, match="common mode 0 times"):
        periphery.bench_common_mode(bench)


def test_nominal_offset_is_small(netlists, tmp_path):
    print("the committed sense amplifier's offset at tt on the schematic")
    figures = run_deck(**periphery.offset_jobs([TT], netlists["sense"], tmp_path)[0])
    print(f"offset {figures['offset_mv']:.2f} mV")
    assert abs(figures["offset_mv"]) < 1.0


@pytest.mark.xfail(strict=True, reason="listed miss: the square-law estimate of the half-width offset is about "
                   "seven times the simulated one at ff, because the fall of the tail node couples through the "
                   "input devices' gate capacitance in the opposite sense")
def test_half_width_offset_against_square_law(tmp_path):
    print("offset at ff with input_bl at half width against (sqrt(W / W_half) - 1) (Vcm - Vtn)")
    points, _ = sized()
    sense = read_block_sizes(SIZES, "sense")
    full, length = sense["input_bl"]
    half = round(full / 2, 3)
    sense["input_bl"] = (half, length)
    netlist = netlist_block("sopwise_sense", sense, tmp_path / "half")
    figures = run_deck(**periphery.offset_jobs([FF], netlist, tmp_path)[0])

    # The weaker device pulls SAL down more slowly, so BL must sit lower to read 0
    estimate = -(math.sqrt(full / half) - 1) * (periphery.bench_common_mode() * FF.vdd - points["ff"]["vthn"])
    print(f"estimate {estimate * 1e3:.1f} mV, simulated {figures['offset_mv']:.1f} mV")
    assert 0.5 * estimate * 1e3 > figures["offset_mv"] > 2 * estimate * 1e3


def test_rule_driver_replaces_the_equation():
    print("a driver given by the count rule takes the place of the equation's, whose aspect is still noted")
    spec = read_spec(TABLE)
    points = {"tt": POINT}
    farads = {"tt": 50e-15}
    equation, notes = periphery.equation_sizes(spec, points, CELL, farads)
    ruled, ruled_notes = periphery.equation_sizes(spec, points, CELL, farads, write_series=(5.0, 0.15))
    assert ruled["write"]["enable"] == ruled["write"]["data"] == (5.0, 0.15)
    assert ruled["write"]["inverter_n"] == equation["write"]["inverter_n"]
    assert notes["write"]["sized_by"] == "equation" and ruled_notes["write"]["sized_by"] == "count rule"
    assert ruled_notes["write"]["series_aspect_least"] == notes["write"]["series_aspect_least"]


def test_rule_driver_out_of_range_fails():
    print("a rule's driver wider than the periphery can draw is refused")
    spec = read_spec(TABLE)
    with pytest.raises(SizingError):
        periphery.equation_sizes(spec, {"tt": POINT}, CELL, {"tt": 50e-15}, write_series=(5.5, 0.15))
