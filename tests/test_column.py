# Column load, write step and precharge restore
from pathlib import Path

import pytest

from sopwise import bitline, column, periphery
from sopwise.cellsize import netlist_block, row_pitch
from sopwise.ngspice import RunError, run_deck, run_decks
from sopwise.sizes import read_block_sizes
from sopwise.spec import read_spec

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "column16.yaml"
SPEC = read_spec(ROOT / "specs" / "column16.yaml")
CORNERS = {corner.name: corner for corner in SPEC.corners}
SECTIONS = ("cell", "clamp_row", "precharge", "write", "sense")
BLOCKS = {"cell": "sopwise_cell", "clamp_row": "sopwise_clamp", "precharge": "sopwise_precharge",
          "write": "sopwise_write", "sense": "sopwise_sense"}
ROW = {"device_ff": 0.5, "wire_ff": 1.2, "total_ff": 1.7}
LOAD = {"bl_precharge_f": 1.0e-15, "blb_precharge_f": 1.1e-15, "bl_write_f": 2.5e-15, "blb_write_f": 2.4e-15,
        "bl_sense_f": 11.0e-15, "blb_sense_f": 10.0e-15, "bl_clamp_f": 1.5e-15, "blb_clamp_f": 1.4e-15}
HEIGHTS = {"precharge": 6.0, "write": 23.4, "sense": 28.4}
TARGET = 1675e-12
FIGURES = {"held_bl_v": 0.062, "held_blb_v": 0.062, "step_bl_v": -0.043, "step_blb_v": -0.042,
           "stored_bl_v": 0.0, "stored_blb_v": 1.8, "restore_written_bl_s": 1.0e-9,
           "restore_written_blb_s": 1.1e-9, "restore_bl_s": 1.2e-9, "restore_blb_s": 1.3e-9}


@pytest.fixture(scope="module")
def sizes():
    return {section: read_block_sizes(SIZES, section) for section in SECTIONS}


@pytest.fixture(scope="module")
def paths(tmp_path_factory, sizes):
    print("netlisting the cell and the periphery at the committed sizes")
    folder = tmp_path_factory.mktemp("netlists")
    paths = {section: netlist_block(BLOCKS[section], sizes[section], folder) for section in SECTIONS}
    paths["clamp"] = paths.pop("clamp_row")
    return paths


def lef_height(block):
    """Return the height in um of a committed abstract."""
    line = next(line for line in (ROOT / "lef" / f"{block}.lef").read_text().splitlines()
                if line.strip().startswith("SIZE "))
    return float(line.split()[3])


@pytest.mark.parametrize("section", ["precharge", "write", "sense"])
def test_block_height_matches_the_drawn_block(sizes, section):
    print(f"the height estimate of sopwise_{section} at the committed sizes is the committed abstract's")
    assert column.block_height(section, sizes[section]) == pytest.approx(lef_height(f"sopwise_{section}"), abs=1e-6)


def test_block_height_grows_with_each_stacked_device(sizes):
    print("0.1 um wider enable devices add 0.2 um to the write driver, stacked twice")
    wider = dict(sizes["write"], enable=(sizes["write"]["enable"][0] + 0.1, 0.15))
    assert column.block_height("write", wider) - column.block_height("write", sizes["write"]) == pytest.approx(
        0.2, abs=1e-9)


def test_load_table_hand_sum():
    print("16 rows of 1.7 fF, the larger side of each block and the wire over the periphery and clamp row add up "
          "in fF")
    corner = CORNERS["tt"]
    table = column.load_table(16, [corner], {"tt": ROW}, [LOAD], HEIGHTS, 5.235)
    wire = bitline.wire_capacitance(6.0 + 23.4 + 28.4 + 5.235) / 1e-15
    # 16 * 1.7 + 1.1 + 2.5 + 11.0 + 1.5 = 43.3 fF of rows and blocks
    assert table["tt"]["cells_ff"] == pytest.approx(27.2, abs=1e-9)
    assert table["tt"]["periphery_wire_ff"] == pytest.approx(wire, abs=1e-3)
    assert table["tt"]["column_ff"] == pytest.approx(43.3 + wire, abs=1e-3)
    # 232.97 aF/um of met1 between grounded neighbours over 63.035 um
    assert wire == pytest.approx(14.685, abs=0.01)


@pytest.mark.parametrize("block", ["precharge", "write", "sense", "clamp"])
def test_load_table_keeps_the_larger_side_in_either_order(block):
    print(f"the {block} counts with its larger bitline, BL larger and then BLB larger")
    corner = CORNERS["tt"]
    for larger, smaller in (("bl", "blb"), ("blb", "bl")):
        figures = dict(LOAD, **{f"{larger}_{block}_f": 5.0e-15, f"{smaller}_{block}_f": 3.0e-15})
        table = column.load_table(8, [corner], {"tt": ROW}, [figures], HEIGHTS, 5.235)
        assert table["tt"][f"{block}_ff"] == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("change, words", [
    ({"bl_write_f": None}, "printed no bl_write_f"),
    ({"blb_sense_f": -1e-15}, "not a bitline capacitance"),
    ({"bl_precharge_f": 1.5e-12}, "not a bitline capacitance"),
])
def test_load_table_refuses_missing_or_garbled_figures(change, words):
    print(f"a load figure changed to {change} fails")
    figures = {name: value for name, value in dict(LOAD, **change).items() if value is not None}
    with pytest.raises(RunError, match=words):
        column.load_table(16, [CORNERS["tt"]], {"tt": ROW}, [figures], HEIGHTS, 5.235)


def test_load_table_needs_a_run_a_corner():
    print("one load run for two corners fails")
    with pytest.raises(RunError, match="1 load runs came back for 2 corners"):
        column.load_table(16, [CORNERS["tt"], CORNERS["sf"]], {"tt": ROW, "sf": ROW}, [LOAD], HEIGHTS, 5.235)


def test_restore_target_is_a_quarter_of_the_short_window():
    print("PRE_B low from 4.00 to 10.80 ns, both edges 50 ps inward: a quarter of 6.7 ns is 1675 ps")
    assert column.restore_target(SPEC.timing, 0.25) == pytest.approx(1675e-12, abs=1e-15)
    assert periphery.precharge_window(SPEC.timing) == pytest.approx(6.7e-9, abs=1e-15)


@pytest.mark.parametrize("seconds, meets", [(1674.9e-12, True), (1675.1e-12, False)])
@pytest.mark.parametrize("name", ["restore_bl_s", "restore_blb_s", "restore_written_bl_s", "restore_written_blb_s"])
def test_restore_just_either_side_of_its_time(name, seconds, meets):
    print(f"{name} of {seconds * 1e12:.1f} ps against 1675 ps, the others faster")
    figures = dict(FIGURES, **{name: seconds})
    _steps, restores = column.column_results([CORNERS["sf"]], [figures], TARGET)
    assert restores["sf"]["slowest_ps"] == pytest.approx(seconds * 1e12, abs=1e-6)
    assert restores["sf"]["meets"] is meets


@pytest.mark.parametrize("order", [("tt", "sf"), ("sf", "tt")])
def test_slowest_corner_is_kept_in_either_order(order):
    print(f"restores of 1.0 and 1.6 ns keep the 1.6 ns corner, corners in the order {order}")
    times = {"tt": 1.0e-9, "sf": 1.6e-9}
    names = ("restore_bl_s", "restore_blb_s", "restore_written_bl_s", "restore_written_blb_s")
    figures = [dict(FIGURES, **{name: times[corner] for name in names}) for corner in order]
    _steps, restores = column.column_results([CORNERS[name] for name in order], figures, TARGET)
    assert column.slowest(restores)[0] == "sf"


@pytest.mark.parametrize("order", [("bl", "blb"), ("blb", "bl")])
def test_lowest_step_is_kept_in_either_order(order):
    print(f"steps of -30 and -50 mV keep -50 mV, the deeper on {order[1].upper()}")
    figures = dict(FIGURES, **{f"step_{order[0]}_v": -0.030, f"step_{order[1]}_v": -0.050})
    steps, _restores = column.column_results([CORNERS["tt"]], [figures], TARGET)
    assert steps["tt"]["lowest_mv"] == pytest.approx(-50.0, abs=1e-9)
    assert steps["tt"][f"{order[1]}_step_mv"] == pytest.approx(-50.0, abs=1e-9)


@pytest.mark.parametrize("name, value, words", [
    ("stored_bl_v", 0.811, "BL low at sf left Q at 0.811 V"),
    ("stored_blb_v", 0.809, "BLB low at sf left Q at 0.809 V"),
    ("step_bl_v", 0.063, "lies above the level held"),
    ("restore_bl_s", 0.0, "not a restore time"),
    ("restore_written_blb_s", None, "printed no restore_written_blb_s"),
])
def test_column_results_refuse_a_bad_run(name, value, words):
    print(f"{name} = {value} at sf (VDD/2 = 0.81 V) fails")
    figures = {key: figure for key, figure in dict(FIGURES, **{name: value}).items() if figure is not None}
    with pytest.raises(RunError, match=words):
        column.column_results([CORNERS["sf"]], [figures], TARGET)


def test_written_verdict_just_past_half_supply():
    print("Q at 0.809 V after writing 0 and 0.811 V after writing 1 pass at sf")
    figures = dict(FIGURES, stored_bl_v=0.809, stored_blb_v=0.811)
    steps, _restores = column.column_results([CORNERS["sf"]], [figures], TARGET)
    assert "sf" in steps


CHARGE_DECK = """* sopwise charge of the column's bitline by a current
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0
vcl vcl 0 {{0.9*supply}}
{column}
xcolumn bl blb vss vss vss vss vss vss vdd vss vcl vdd vss sopwise_column
vblb blb 0 {{supply}}
vbl bl 0 pwl(0 {{supply}} 1n {{supply}} 2n {{supply-{swing}}})
.control
tran 2p 2.5n
meas tran charge integ i(vbl) from=1n to=2.5n
let farads = charge / {swing}
echo "charge_f = $&farads"
.endc
.end
"""


@pytest.mark.parametrize("rows", [8, 16])
def test_column_load_against_a_charge_measurement(paths, sizes, tmp_path, rows):
    print(f"the {rows}-row column's load at sf against the charge that lowers BL by 20 mV at rest")
    corner = CORNERS["sf"]
    pitch = row_pitch(sizes["cell"])
    heights = {section: column.block_height(section, sizes[section]) for section in column.STACKED}
    cell_rows = bitline.per_row_all(paths["cell"], [corner], tmp_path / "row", pitch)
    table = column.load_table(rows, [corner], cell_rows, run_decks(column.load_jobs(paths, [corner], tmp_path, 0.9)),
                              heights, pitch)

    # Charge the whole column with the cells' Q high on BL, as the row figure is taken
    subckt = column.COLUMN_SUBCKT.format(cells=column.cell_lines(rows),
                                         wire=column.wire_farads(rows, pitch, heights))
    states = "\n".join(f".ic v(xcolumn.xc{index}.q)={corner.vdd:g} v(xcolumn.xc{index}.qb)=0"
                       for index in range(rows))
    deck = CHARGE_DECK.format(column=subckt + "\n" + states, swing=0.02)
    figures = run_deck(deck, tmp_path / "charge", corner, includes=list(paths.values()),
                       expect=("charge_f",))
    measured = figures["charge_f"] / 1e-15
    print(f"small-signal sum {table['sf']['column_ff']:.2f} fF, charge {measured:.2f} fF")
    assert measured == pytest.approx(table["sf"]["column_ff"], abs=0.02 * table["sf"]["column_ff"])


@pytest.fixture(scope="module")
def typical_column(paths, sizes, tmp_path_factory):
    print("write step and restore of the 16-row column at tt")
    corner = CORNERS["tt"]
    pitch = row_pitch(sizes["cell"])
    heights = {section: column.block_height(section, sizes[section]) for section in column.STACKED}
    folder = tmp_path_factory.mktemp("column")
    jobs = column.column_jobs(16, [corner], paths, folder, 0.9, SPEC.timing, pitch, heights)
    figures = run_decks(jobs)[0]
    load = column.load_table(16, [corner], bitline.per_row_all(paths["cell"], [corner], folder, pitch),
                             run_decks(column.load_jobs(paths, [corner], folder, 0.9)), heights, pitch)
    return figures, load["tt"], heights, pitch


def test_held_level_against_the_dc_write_level(paths, typical_column, tmp_path):
    print("the level each bitline is held at when the word line falls against the DC level run at tt")
    figures, _load, _heights, _pitch = typical_column
    job = periphery.write_jobs([CORNERS["tt"]], paths, tmp_path, 0.9)[0]
    level = run_deck(**job)["write_level_v"]
    assert figures["held_bl_v"] * 1e3 == pytest.approx(level * 1e3, abs=2.0)
    assert figures["held_blb_v"] * 1e3 == pytest.approx(level * 1e3, abs=2.0)


def test_step_against_the_enable_device_charge(sizes, typical_column):
    print("the step below the held level at tt against the enable device's charge on the column's load")
    figures, load, _heights, _pitch = typical_column
    corner = CORNERS["tt"]

    # Half the channel charge and all the overlap charge of each device whose
    # gate falls land on the bitline: the enable device on WE, and the
    # written row's access device and clamp on WL. Cox of nfet_01v8 is
    # 3.9 e0 / 4.148 nm = 8.33 fF/um2, the overlap with fringe 0.2463 fF/um
    # (cgdo and cf of the model card used by the bitline tests), and Vt at
    # tt 0.783 V from the sizes file's operating point.
    held = figures["held_bl_v"]
    charge = 0.0
    for width, length in (sizes["write"]["enable"], sizes["cell"]["access"], sizes["cell"]["clamp"]):
        charge += 8.33 * width * length * (corner.vdd - held - 0.783) / 2 + 0.2463 * width * corner.vdd
    hand_mv = charge / load["column_ff"] * 1e3
    step_mv = (held - figures["step_bl_v"]) * 1e3
    print(f"hand {hand_mv:.1f} mV, simulated {step_mv:.1f} mV")
    assert step_mv == pytest.approx(hand_mv, abs=0.3 * hand_mv)
    assert figures["step_blb_v"] * 1e3 == pytest.approx(figures["step_bl_v"] * 1e3, abs=2.0)


LUMPED_DECK = """* sopwise restore of a lumped bitline
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0
vpre pre_b 0 pwl(0 {{supply}} 4n {{supply}} 4.05n 0)
cbl bl 0 {load}f
cblb blb 0 {load}f
xprecharge bl blb pre_b vdd vss sopwise_precharge
.ic v(bl)=0 v(blb)=0
.control
tran 5p 10n
meas tran rest trig v(pre_b) val={half} fall=1 targ v(bl) val={restored} rise=1
echo "lumped_s = $&rest"
.endc
.end
"""


def test_restore_against_a_lumped_load(paths, typical_column, tmp_path):
    print("the restore from 0 V at tt against the precharge alone on the column's load as two capacitors")
    figures, load, _heights, _pitch = typical_column
    corner = CORNERS["tt"]
    deck = LUMPED_DECK.format(load=load["column_ff"], half=corner.vdd / 2, restored=0.95 * corner.vdd)
    lumped = run_deck(deck, tmp_path, corner, includes=[paths["precharge"]], expect=("lumped_s",))["lumped_s"]
    print(f"column {figures['restore_bl_s'] * 1e12:.0f} ps, lumped {lumped * 1e12:.0f} ps")
    assert figures["restore_bl_s"] * 1e12 == pytest.approx(lumped * 1e12, abs=0.25 * lumped * 1e12)
    assert figures["restore_blb_s"] * 1e12 == pytest.approx(figures["restore_bl_s"] * 1e12, abs=5.0)
