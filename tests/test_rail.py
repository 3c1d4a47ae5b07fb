# Rail runs and budget
from types import SimpleNamespace

import pytest

from sopwise import kit, rail
from sopwise.cellsize import netlist_cell
from sopwise.ngspice import Corner, RunError, run_deck, run_decks
from sopwise.sizes import read_cell_sizes

TT = Corner("tt", "tt", 1.8, 27)
TAP = 0.9

CLAMP_DECK = """* one clamp at the bias of a write
xclamp vcl vdd 0 0 {nfet} W={w} L={l} nf=1 ad={junction} as={junction} pd={perimeter} ps={perimeter}
+ nrd={squares} nrs={squares} sa=0 sb=0 sd=0
vdd vdd 0 {{vdd}}
vcl vcl 0 {{{tap}*vdd}}
.control
op
let clamp_current = -i(vcl)
echo "clamp_current = $&clamp_current"
.endc
.end
"""


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    print("netlisting the cell schematic at the committed sizes")
    return netlist_cell(read_cell_sizes("sizes/column16.yaml"), tmp_path_factory.mktemp("schematic"))


def test_write_current_matches_one_clamp(tmp_path, netlist):
    print("the rail current of a write at tt is the current of one clamp from VCL into 0 V")
    jobs = rail.rail_jobs(netlist, [TT], tmp_path, TAP, {"tt": 25e-15}, 1e-9)
    write = next(job for job in jobs if "write" in str(job["folder"]))
    figures = run_deck(**write)

    # take the same clamp alone, gate at VDD, drain at VCL, source and body at 0 V
    # The junctions and diffusion squares are those of the cell's xschem symbol.
    width, length = read_cell_sizes("sizes/column16.yaml")["clamp"]
    deck = CLAMP_DECK.format(nfet=kit.model_name(kit.NFET), w=width, l=length, tap=TAP,
                             junction=f"{width * 0.29:g}", perimeter=f"{2 * (width + 0.29):g}",
                             squares=f"{0.29 / width:g}")
    alone = run_deck(deck, tmp_path / "clamp", TT, expect=("clamp_current",))["clamp_current"]
    print(f"write {figures['rail_current'] * 1e6:.2f} uA, one clamp {alone * 1e6:.2f} uA")
    assert alone > 0
    assert figures["rail_current"] == pytest.approx(alone, rel=0.03)
    assert figures["bitline_low"] == pytest.approx(0.0, abs=1e-9)


def test_missing_cell_fails(tmp_path):
    print("a rail run on a netlist without the cell must fail")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell here\n")
    jobs = rail.rail_jobs(empty, [TT], tmp_path, TAP, {"tt": 25e-15}, 1e-9)
    with pytest.raises(RunError):
        run_deck(**jobs[0])


def test_results_need_every_run():
    print("a short list of rail figures must fail")
    with pytest.raises(RunError, match="rail runs"):
        rail.rail_results([TT], [{"rail_current": 1e-4, "clamp_vth": 0.8, "bitline_low": 0.3}])


@pytest.mark.parametrize("current", [0.0, -1e-4])
def test_rail_that_takes_no_current_fails(current):
    print(f"a rail current of {current} A, as a flipped sign would give, must fail")
    runs = [{"rail_current": 1e-4, "clamp_vth": 0.8, "bitline_low": 0.3} for _ in rail.ACCESSES]
    runs[1]["rail_current"] = current
    with pytest.raises(RunError, match="not a current out of the rail"):
        rail.rail_results([TT], runs)


# Access figures against a second simulation

# The second simulation takes the pulled bitline and its clamp from the cell's
# netlist and runs the three accesses side by side, each on its own bitlines and
# rail, on the rail deck's word line (50 % points at 125 ps and 1125 ps).
SECOND_DECK = """* second simulation of the rail accesses
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0
vwl wl 0 pwl(0 0 100p 0 150p {{supply}} 1100p {{supply}} 1150p 0)
{circuits}
.control
save all {saves}
tran 5p 1.3n
{measures}
.endc
.end
"""

# Place the clamp alone on a rail of its own, so that its current stays out of
# the rail charge, with its source following the bitline of the clamp read.
ACCESS_CIRCUIT = """vcl_{name} vcl_{name} 0 {{{tap}*supply}}
{cells}
{bitlines}
.ic {states}
vlone_{name} lone_drain_{name} 0 {{{tap}*supply}}
elone_{name} lone_source_{name} 0 {watched} 0 1
xlone_{name} lone_drain_{name} wl lone_source_{name} 0 {device}"""

ACCESS_MEASURES = """meas tran {name}_watched_end find v({watched}) at=1125p
meas tran {name}_other_end find v({other}) at=1125p
meas tran {name}_charge integ i(vcl_{name}) from=125p to=1125p
let {name}_vth = @m.xlone_{name}.{model}[vth]
meas tran {name}_lone_vth find {name}_vth at=1125p
let {name}_current = -{name}_charge / 1n
echo "{name}_current = $&{name}_current"
"""
LOAD = 25e-15
WIDTH = 1e-9
STORED = {"write": (1,), "count1": (1, 0), "count2": (1, 1)}


def cell_devices(netlist):
    """Return {instance: (drain, gate, source, body, rest of the line)} of sopwise_cell in netlist."""
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "sopwise_cell"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "xX":
            name, drain, gate, source, body, rest = line.split(None, 5)
            devices[name.lower()] = (drain, gate, source, body, rest)
    assert devices, f"no devices of sopwise_cell in {netlist}"
    return devices


def bitline_of(devices, node):
    """Return the bitline that an access device joins to a storage node."""
    found = [({drain, source} - {node}).pop() for drain, gate, source, _body, _rest in devices.values()
             if gate == "WL" and node in (drain, source) and {drain, source} & {"BL", "BLB"}]
    assert len(found) == 1, f"{len(found)} devices join {node} to a bitline"
    return found[0]


def clamp_on(devices, bitline):
    """Return the instance that joins VCL to bitline."""
    found = [name for name, (drain, gate, source, _body, _rest) in devices.items()
             if gate == "WL" and {drain, source} == {"VCL", bitline}]
    assert len(found) == 1, f"{len(found)} clamps on {bitline}"
    return found[0]


def second_deck(devices):
    """Return the test's own deck of every access and {access: (bitline, clamp)} that it reads."""
    # Pull the bitline of QB in a count, hold that of Q at 0 V in a write of 0
    q_side, qb_side = bitline_of(devices, "Q"), bitline_of(devices, "QB")
    model = "m" + kit.model_name(kit.NFET)
    circuits, measures, saves, read = [], [], [], {}
    for name, stored in STORED.items():
        nodes = {"BL": f"bl_{name}", "BLB": f"blb_{name}"}
        cells = "\n".join(f"xrow{row}_{name} bl_{name} blb_{name} wl vcl_{name} vdd vss sopwise_cell"
                          for row in range(len(stored)))
        states = " ".join(f"v(xrow{row}_{name}.q)={'{supply}' if bit else 0} "
                          f"v(xrow{row}_{name}.qb)={0 if bit else '{supply}'}" for row, bit in enumerate(stored))
        if name == "write":
            watched, other = q_side, qb_side
            bitlines = f"vheld_{name} {nodes[watched]} 0 0\nvother_{name} {nodes[other]} 0 {{supply}}"
        else:
            watched, other = qb_side, q_side
            bitlines = f"cbl_{name} bl_{name} 0 {LOAD:g}\ncblb_{name} blb_{name} 0 {LOAD:g}"
            states += f" v(bl_{name})={{supply}} v(blb_{name})={{supply}}"
        clamp = clamp_on(devices, watched)
        read[name] = (watched, clamp)
        circuits.append(ACCESS_CIRCUIT.format(name=name, tap=TAP, cells=cells, bitlines=bitlines, states=states,
                                              watched=nodes[watched], device=devices[clamp][4]))
        measures.append(ACCESS_MEASURES.format(name=name, watched=nodes[watched], other=nodes[other],
                                               model=model))
        saves.append(f"@m.xlone_{name}.{model}[vth]")
    deck = SECOND_DECK.format(circuits="\n".join(circuits), saves=" ".join(saves), measures="".join(measures))
    return deck, read


@pytest.fixture(scope="module")
def accesses(netlist, tmp_path_factory):
    """Return {access: (rail figures, second figures, watched bitline, clamp)} at tt."""
    folder = tmp_path_factory.mktemp("accesses")
    names = list(rail.ACCESSES)
    assert names == list(STORED)
    deck, read = second_deck(cell_devices(netlist))
    jobs = rail.rail_jobs(netlist, [TT], folder / "rail", TAP, {"tt": LOAD}, WIDTH)
    jobs.append({"deck_text": deck, "folder": folder / "second", "corner": TT, "includes": [netlist],
                 "expect": tuple(f"{name}_{figure}" for name in names
                                 for figure in ("watched_end", "other_end", "current", "lone_vth"))})
    print("running the rail decks of " + ", ".join(names) + " and the test's second simulation at tt")
    figures = run_decks(jobs)
    second = figures[-1]
    return {name: (figures[index], {figure: second[f"{name}_{figure}"]
                                    for figure in ("watched_end", "other_end", "current", "lone_vth")}) + read[name]
            for index, name in enumerate(names)}


def test_netlist_gives_the_pulled_bitline(netlist):
    print("in the cell netlist a row storing 1 pulls BLB through its access device, and xm8 clamps BLB")
    devices = cell_devices(netlist)
    assert bitline_of(devices, "QB") == "BLB" and bitline_of(devices, "Q") == "BL"
    assert clamp_on(devices, "BLB") == "xm8" and clamp_on(devices, "BL") == "xm7"


@pytest.mark.parametrize("access", ["count1", "count2"])
def test_count_end_level_matches_a_second_simulation(accesses, access):
    figures, second, watched, _ = accesses[access]
    print(f"{access} at tt: bitline_low {figures['bitline_low']:.4f} V against {watched} of the second "
          f"simulation {second['watched_end']:.4f} V, the other bitline {second['other_end']:.4f} V")
    assert figures["bitline_low"] * 1e3 == pytest.approx(second["watched_end"] * 1e3, abs=1.0)
    assert second["watched_end"] < 0.7


def test_count_of_two_leaves_the_other_bitline_high(accesses):
    print("a count of 2 pulls BLB alone, so BL must end near VDD and far from bitline_low")
    figures, second, _, _ = accesses["count2"]
    assert second["other_end"] - figures["bitline_low"] > 1.0


@pytest.mark.parametrize("access", list(rail.ACCESSES))
def test_clamp_vth_is_the_models_at_the_same_voltages(accesses, access):
    figures, second, watched, clamp = accesses[access]
    print(f"{access} at tt: clamp_vth {figures['clamp_vth'] * 1e3:.1f} mV against {clamp} alone on {watched} "
          f"{second['lone_vth'] * 1e3:.1f} mV")
    assert figures["clamp_vth"] * 1e3 == pytest.approx(second["lone_vth"] * 1e3, abs=1.0)


@pytest.mark.parametrize("access", ["count1", "count2"])
def test_count_current_matches_a_second_simulation(accesses, access):
    figures, second, _, _ = accesses[access]
    print(f"{access} at tt: rail_current {figures['rail_current'] * 1e6:.2f} uA against "
          f"{second['current'] * 1e6:.2f} uA, bitlines starting at VDD")
    assert figures["rail_current"] * 1e6 == pytest.approx(second["current"] * 1e6, abs=1.0)


@pytest.mark.parametrize("figure, value", [("clamp_vth", None), ("bitline_low", float("nan")),
                                           ("rail_current", float("inf")), ("clamp_vth", "0.8 V")])
def test_garbled_rail_figure_fails(figure, value):
    print(f"a rail figure {figure} of {value!r} must fail")
    runs = [{"rail_current": 1e-4, "clamp_vth": 0.8, "bitline_low": 0.3} for _ in rail.ACCESSES]
    runs[2][figure] = value
    with pytest.raises(RunError, match=figure):
        rail.rail_results([TT], runs)


def test_missing_rail_figure_fails():
    print("a rail run without its bitline_low must fail")
    runs = [{"rail_current": 1e-4, "clamp_vth": 0.8, "bitline_low": 0.3} for _ in rail.ACCESSES]
    del runs[1]["bitline_low"]
    with pytest.raises(RunError, match="bitline_low"):
        rail.rail_results([TT], runs)


def test_least_positive_rail_current_is_kept():
    print("a rail current of 1 nA, just above none, is kept in A")
    runs = [{"rail_current": 1e-4, "clamp_vth": 0.8, "bitline_low": 0.3} for _ in rail.ACCESSES]
    runs[1]["rail_current"] = 1e-9
    found = rail.rail_results([TT], runs)
    assert found["tt"]["count1"].current * 1e9 == pytest.approx(1.0, abs=1e-6)


# Eight-column budget

SS = Corner("ss", "ss", 1.62, 125)
PLAN_RAIL = SimpleNamespace(thevenin=7e3, decoupling=2e-12)
CYCLE = 10e-9


def accesses_of(vths, current=140e-6):
    """Return the rail figures of one corner, one clamp threshold in V per access."""
    return {name: rail.Access(name, current, vth, 0.25) for name, vth in vths.items()}


def plan_vths(vth=0.8):
    return {name: vth for name in rail.ACCESSES}


def test_budget_drop_against_hand_values():
    print("140 uA on 7 kOhm and 2 pF, 1 ns in 10 ns: one column and eight columns against the hand values")
    # tau = 7 kOhm x 2 pF = 14 ns for one column and 875 Ohm x 16 pF = 14 ns for eight
    # one: 140 uA x 7 kOhm x (1 - exp(-1/14)) / (1 - exp(-10/14)) = 0.98 V x 0.068937 / 0.510458 = 132.35 mV
    # eight: 1120 uA x 875 Ohm x the same 0.135050 = 132.35 mV
    # VCL ends at 0.9 x 1.8 V - 132.35 mV = 1.48765 V against an edge of 1.8 - 0.8 = 1.0 V: 487.65 mV of room
    rows = rail.budget([TT], {"tt": accesses_of(plan_vths())}, TAP, PLAN_RAIL, WIDTH, CYCLE)
    for columns in (1, 8):
        row = next(row for row in rows if row["access"] == "count2" and row["columns"] == columns)
        print(f"{columns} columns: {row['current_ua']} uA, drop {row['drop_mv']} mV, room {row['room_mv']} mV")
        assert row["drop_mv"] == pytest.approx(132.3, abs=0.06)
        assert row["vcl_end_v"] * 1e3 == pytest.approx(1487.65, abs=0.06)
        assert row["saturation_edge_v"] * 1e3 == pytest.approx(1000.0, abs=0.01)
        assert row["room_mv"] == pytest.approx(487.7, abs=0.06)
        assert row["bitline_end_v"] * 1e3 == pytest.approx(250.0, abs=0.01)
        assert row["meets"] is True
    assert len(rows) == 2 * len(rail.ACCESSES)


def test_budget_drop_of_a_whole_cycle_is_i_times_r():
    print("a rail drawn for the whole cycle drops I R: 100 uA on 7 kOhm is 700 mV, and 800 uA on 875 Ohm alike")
    rows = rail.budget([TT], {"tt": accesses_of(plan_vths(), 100e-6)}, TAP, PLAN_RAIL, CYCLE, CYCLE)
    for row in rows:
        assert row["drop_mv"] == pytest.approx(700.0, abs=0.01)


def test_budget_current_in_microamperes():
    print("140 uA a column is 140 uA for one column and 1120 uA for eight, at ss as at tt")
    currents = {"tt": accesses_of(plan_vths()), "ss": accesses_of(plan_vths(), 35e-6)}
    rows = rail.budget([TT, SS], currents, TAP, PLAN_RAIL, WIDTH, CYCLE)
    table = {(row["corner"], row["access"], row["columns"]): row["current_ua"] for row in rows}
    assert table[("tt", "write", 1)] == pytest.approx(140.0, abs=0.005)
    assert table[("tt", "write", 8)] == pytest.approx(1120.0, abs=0.005)
    assert table[("ss", "count1", 1)] == pytest.approx(35.0, abs=0.005)
    assert table[("ss", "count1", 8)] == pytest.approx(280.0, abs=0.005)
    entry = rail.budget_table(rows)["ss"]["count1"]
    assert entry["current_ua"] == pytest.approx(35.0, abs=0.005)
    assert entry["drop_8_columns_mv"] == pytest.approx(entry["drop_mv"], abs=0.05)


# 132.35 mV of drop leaves VCL at 1.48765 V, so 100 mV of room needs an edge of
# 1.38765 V, a threshold of 0.41235 V; 0.1 mV either side just passes or misses.
@pytest.mark.parametrize("vth, room, meets", [(0.41245, 100.1, True), (0.41225, 99.9, False)])
def test_budget_room_just_past_the_need(vth, room, meets):
    print(f"clamp threshold {vth} V leaves {room} mV of room, which {'meets' if meets else 'misses'} the 100 mV")
    vths = plan_vths(0.9)
    vths["count1"] = vth
    rows = rail.budget([TT], {"tt": accesses_of(vths)}, TAP, PLAN_RAIL, WIDTH, CYCLE)
    for row in rows:
        if row["access"] == "count1":
            assert row["room_mv"] == pytest.approx(room, abs=0.06)
            assert row["meets"] is meets
    entry = rail.budget_table(rows)["tt"]["count1"]
    assert entry["room_mv"] == pytest.approx(room, abs=0.06)
    assert entry["meets"] is meets
    least = rail.heaviest(rows)
    assert (least["access"], least["meets"]) == ("count1", meets)
    assert rail.heaviest(rows, columns=8)["meets"] is meets


@pytest.mark.parametrize("corners", [(TT, SS), (SS, TT)])
@pytest.mark.parametrize("low", ["write", "count2"])
def test_least_room_over_corners_and_accesses(corners, low):
    names = [corner.name for corner in corners]
    print(f"one access of small room ({low} at ss) among every access at {' and '.join(names)}")
    currents = {"tt": accesses_of(plan_vths(0.8)), "ss": accesses_of(plan_vths(0.8), 35e-6)}
    currents["ss"][low] = rail.Access(low, 35e-6, 0.45, 0.25)
    rows = rail.budget(list(corners), currents, TAP, PLAN_RAIL, WIDTH, CYCLE)
    for columns in (1, 8):
        least = rail.heaviest(list(reversed(rows)), columns=columns)
        assert (least["corner"], least["access"], least["columns"]) == ("ss", low, columns)
        least = rail.heaviest(rows, columns=columns)
        assert (least["corner"], least["access"], least["columns"]) == ("ss", low, columns)


def budget_row(columns, room, access="count1"):
    return {"corner": "tt", "access": access, "columns": columns, "current_ua": 100.0 * columns, "drop_mv": 90.0,
            "vcl_end_v": 1.53, "saturation_edge_v": 1.0, "bitline_end_v": 0.3, "room_mv": room,
            "meets": room >= 100.0}


@pytest.mark.parametrize("rooms", [(300.0, 90.0), (90.0, 300.0)])
@pytest.mark.parametrize("eight_first", [False, True])
def test_budget_table_keeps_the_least_room(rooms, eight_first):
    print(f"rooms of {rooms[0]} mV for one column and {rooms[1]} mV for eight, eight first: {eight_first}")
    rows = [budget_row(1, rooms[0]), budget_row(8, rooms[1])]
    if eight_first:
        rows.reverse()
    rows += [budget_row(columns, 500.0, access) for access in ("write", "count2") for columns in (1, 8)]
    entry = rail.budget_table(rows)["tt"]["count1"]
    assert entry["room_mv"] == pytest.approx(90.0, abs=0.01)
    assert entry["meets"] is False
    assert entry["current_ua"] == pytest.approx(100.0, abs=0.01)
    assert entry["drop_8_columns_mv"] == pytest.approx(90.0, abs=0.01)


@pytest.mark.parametrize("fault", ["no count2", "no corner", "current nan", "vth none"])
def test_budget_of_a_missing_or_garbled_run_fails(fault):
    print(f"a budget with {fault} must fail")
    currents = {"tt": accesses_of(plan_vths()), "ss": accesses_of(plan_vths())}
    if fault == "no count2":
        del currents["ss"]["count2"]
    elif fault == "no corner":
        del currents["ss"]
    elif fault == "current nan":
        currents["ss"]["write"] = rail.Access("write", float("nan"), 0.8, 0.0)
    else:
        currents["ss"]["write"] = rail.Access("write", 140e-6, None, 0.0)
    with pytest.raises(RunError, match="ss"):
        rows = rail.budget([TT, SS], currents, TAP, PLAN_RAIL, WIDTH, CYCLE)
        rail.budget_table(rows)


def test_budget_table_without_a_one_column_row_fails():
    print("a budget table with only the eight-column row of an access must fail")
    with pytest.raises(RunError, match="no one-column row of count1"):
        rail.budget_table([budget_row(1, 300.0, "write"), budget_row(8, 300.0)])


def test_least_room_of_no_rows_fails():
    print("the least room of a column count without rows must fail")
    with pytest.raises(ValueError, match="8 columns"):
        rail.heaviest([budget_row(1, 300.0)], columns=8)
