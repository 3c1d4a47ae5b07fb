# Column sizing front end tests
from pathlib import Path

import pytest
import yaml

from count_runs import count_run
from sopwise import count, rail, size
from sopwise.spec import read_spec

TABLE = Path("specs/column16.yaml")
CASES = Path("tests/cases")
POINT = {"vthn": 0.78, "vthp": 0.68, "kn": 7e-5, "kp": 3.4e-5}
BITLINE_ROW = {"device_ff": 0.5, "wire_ff": 1.0, "total_ff": 1.5}
LOAD_FIGURES = {f"{side}_{block}_f": 1e-15 for block in ("precharge", "write", "sense", "clamp")
                for side in ("bl", "blb")}
# Count levels in V of a column that decodes with room: count 0 at the
# supply, count 1 at 0.7 V and count 2 at 0.45 V
COUNT_LEVELS = {0: None, 1: 0.7, 2: 0.45}
COLUMN_FIGURES = {"held_bl_v": 0.06, "held_blb_v": 0.06, "step_bl_v": -0.04, "step_blb_v": -0.04,
                  "stored_bl_v": 0.0, "stored_blb_v": 1.8, "restore_written_bl_s": 1.0e-9,
                  "restore_written_blb_s": 1.0e-9, "restore_bl_s": 1.0e-9, "restore_blb_s": 1.0e-9}
RAIL_FIGURES = {"rail_current": 150e-6, "clamp_vth": 0.8, "bitline_low": 0.3}
WRITE_FIGURES = {"write_level": {"write_level_v": 0.06, "write_q_v": 0.0}, "write_trip": {"write_trip_v": 0.5}}


def table(tmp_path, limits=None, corners=("tt", "sf")):
    """Write a copy of the default table with two corners and changed row limits."""
    data = yaml.safe_load(TABLE.read_text())
    data["corners"] = [corner for corner in data["corners"] if corner["name"] in corners]
    for row in data["specs"]:
        if row.get("corners"):
            row["corners"] = [name for name in row["corners"] if name in corners]
        for (name, key), value in (limits or {}).items():
            if row["name"] == name:
                row[key] = value
    path = tmp_path / "table.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def count_figures(vdd, rows=16, levels=None, lost=()):
    """Return the figures of one count run: every cell kept unless named in lost."""
    figures = count_run(vdd, {**COUNT_LEVELS, **(levels or {})}, read_spec(TABLE).timing, rows, vcl=0.85 * vdd)
    for key in lost:
        figures[key] = vdd - figures[key]
    return figures


def fake_runs(monkeypatch, snm, offset=None, write=None, column=None, bound_mv=300.0, counts=None):
    """Stand in for every simulation of the sizing step.

    snm and offset are {corner: figures}; offset defaults to 0 mV, write
    to a written cell with 440 mV of margin at every corner, column to
    restores of 1 ns after a write step to -40 mV, and the step's bound to
    bound_mv at every corner.
    """
    calls = []

    def run_decks(jobs, count=None):
        calls.append(len(jobs))
        found = []
        for job in jobs:
            kind, corner = Path(job["folder"]).name.rsplit("_", 1)
            if kind == "snm":
                found.append(dict(snm[corner]))
            elif kind == "offset":
                found.append(dict((offset or {}).get(corner, {"offset_mv": 0.0})))
            elif kind in WRITE_FIGURES:
                figures = dict(((write or {}).get(corner) or WRITE_FIGURES)[kind])

                # start every level run from a cell that holds Q at the supply
                if kind == "write_level":
                    figures.setdefault("write_start_q_v", job["corner"].vdd)
                found.append(figures)
            elif kind == "load":
                found.append(dict(LOAD_FIGURES))
            elif kind == "column":
                attempt = Path(job["folder"]).parent.name
                found.append(dict(COLUMN_FIGURES, **(column or {}).get((attempt, corner), {})))
            elif kind.startswith("count_"):
                found.append(count_figures(job["corner"].vdd, **(counts or {}).get((kind[6:], corner), {})))
            else:
                found.append(dict(RAIL_FIGURES))
        return found

    monkeypatch.setattr(size, "operating_points",
                        lambda corners, work: {c.name: dict(POINT, vdd=c.vdd) for c in corners})
    monkeypatch.setattr(size.cellsize, "netlist_cell", lambda sizes, folder: Path(folder) / "cell.spice")
    monkeypatch.setattr(size.periphery, "netlists",
                        lambda sizes, cell_netlist, work: {name: Path(work) / f"{name}.spice"
                                                   for name in ("precharge", "write", "sense", "cell", "clamp")})
    monkeypatch.setattr(size, "row_loads",
                        lambda corners, netlist, work, pitch: {c.name: dict(BITLINE_ROW) for c in corners})
    monkeypatch.setattr(size, "run_decks", run_decks)
    monkeypatch.setattr(size.subground, "bounds", lambda corners, paths, tap, rows, work: {
        c.name: {"corner": c.name, "flip_depth_mv": 900.0, "flip_kept": False, "read_current_ua": 100.0,
                 "junction_bias_mv": bound_mv, "junction_kept": False, "bound_mv": bound_mv, "binds": "junction"}
        for c in corners})
    return calls


def run_size(tmp_path, spec, rows=16, bias="default"):
    out = tmp_path / "sizes" / "column16.yaml"
    status = size.main([str(spec), "--rows", str(rows), "--bias", bias, "--out", str(out),
                        "--work", str(tmp_path / "work")])
    return status, out


def test_unmet_row_writes_nothing(tmp_path, monkeypatch, capsys):
    print("a read SNM below its limit at one corner leaves the sizes file unwritten")
    spec = table(tmp_path)
    fake_runs(monkeypatch, {"tt": {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0},
                            "sf": {"read_snm_mv": 149.9, "read_snm_eq2_mv": 500.0}})
    status, out = run_size(tmp_path, spec)
    assert status == 1
    assert not out.exists()
    assert "read_snm (snm.read_snm_mv) at sf is 149.9 mV, 0.1 mV short of the table's 150 mV" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("tt", "sf"), ("sf", "tt")])
def test_met_rows_record_the_worst_corner(tmp_path, monkeypatch, order):
    print(f"rows met just above the limit record the worst corner of each, corners in the order {order}")
    spec = table(tmp_path, corners=order)
    data = yaml.safe_load(spec.read_text())
    data["corners"].sort(key=lambda corner: order.index(corner["name"]))
    spec.write_text(yaml.safe_dump(data, sort_keys=False))
    fake_runs(monkeypatch, {"tt": {"read_snm_mv": 150.1, "read_snm_eq2_mv": 400.0},
                            "sf": {"read_snm_mv": 300.0, "read_snm_eq2_mv": 150.2}})
    status, out = run_size(tmp_path, spec)
    assert status == 0
    written = yaml.safe_load(out.read_text())
    assert written["confirmed"]["read_snm"] == {"figure": "snm.read_snm_mv", "worst": 150.1, "corner": "tt",
                                                "limit_min": 150.0}
    assert written["confirmed"]["read_snm_eq2"] == {"figure": "snm.read_snm_eq2_mv", "worst": 150.2,
                                                    "corner": "sf", "limit_min": 150.0}
    assert written["command"] == f"sopwise size {spec} --rows 16 --bias default"
    assert written["bias"] == {"name": "default", "vcl_tap": 0.9}


@pytest.mark.parametrize("value, status", [(199.9, 1), (200.1, 0)])
def test_limit_comes_from_the_table(tmp_path, monkeypatch, value, status):
    print(f"with the table's read_snm at 200 mV, {value} mV gives exit {status}")
    spec = table(tmp_path, {("read_snm", "min"): "200 mV"})
    fake_runs(monkeypatch, {"tt": {"read_snm_mv": value, "read_snm_eq2_mv": 400.0},
                            "sf": {"read_snm_mv": 300.0, "read_snm_eq2_mv": 400.0}})
    assert run_size(tmp_path, spec)[0] == status


@pytest.mark.parametrize("value, status", [(600.1, 1), (599.9, 0)])
def test_greatest_bound_is_held(tmp_path, monkeypatch, value, status):
    print(f"with a greatest bound of 600 mV on read_snm_eq2, {value} mV gives exit {status}")
    spec = table(tmp_path, {("read_snm_eq2", "max"): "600 mV"})
    fake_runs(monkeypatch, {"tt": {"read_snm_mv": 300.0, "read_snm_eq2_mv": value},
                            "sf": {"read_snm_mv": 300.0, "read_snm_eq2_mv": 400.0}})
    assert run_size(tmp_path, spec)[0] == status


BAD_TABLES = sorted(CASES.glob("spec_*.yaml"))


@pytest.mark.parametrize("case", BAD_TABLES, ids=[path.stem for path in BAD_TABLES])
def test_bad_table_writes_nothing(tmp_path, monkeypatch, capsys, case):
    print(f"{case.name} stops the tool before any run and writes nothing")
    calls = fake_runs(monkeypatch, {})
    status, out = run_size(tmp_path, case)
    error = capsys.readouterr().err
    assert status == 2
    assert not out.parent.exists()
    assert not (tmp_path / "work").exists()
    assert calls == []
    assert error.startswith(f"size: {case}: ") and error.rstrip().endswith("nothing written")
    assert len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("words, message", [
    (["--bias", "nobias"], "bias nobias"),
    (["--rows", "8"], "--rows 8"),
])
def test_bad_choice_writes_nothing(tmp_path, monkeypatch, capsys, words, message):
    print(f"{' '.join(words)} on the 16-row table stops the tool and writes nothing")
    calls = fake_runs(monkeypatch, {})
    rows = int(words[1]) if words[0] == "--rows" else 16
    bias = words[1] if words[0] == "--bias" else "default"
    status, out = run_size(tmp_path, TABLE, rows=rows, bias=bias)
    assert status == 2
    assert not out.parent.exists()
    assert calls == []
    assert message in capsys.readouterr().err


def test_waiting_rows_are_listed():
    print("binding rows no built block measures are listed apart from those confirmed")
    spec = read_spec(TABLE)
    measured, waiting = size.confirmed_rows(spec)
    assert [row.name for row in measured] == ["read_snm", "read_snm_eq2", "sense_offset_sys"]
    assert "tc" in [row.name for row in waiting]
    assert "sense_offset" not in [row.name for row in measured + waiting]
    assert "read_snm_flip" not in [row.name for row in measured + waiting]


def test_periodic_drop_hand_value():
    print("rail drop of the plan's estimate: 140 uA, 7 kOhm, 2 pF, 1 ns in 10 ns")
    # tau = 14 ns: 140e-6 * 7e3 * (1 - exp(-1/14)) / (1 - exp(-10/14))
    #            = 0.98 * 0.068937 / 0.510458 = 0.13235 V
    assert rail.periodic_drop(140e-6, 7e3, 2e-12, 1e-9, 10e-9) == pytest.approx(0.13235, rel=1e-4)
    # the finding's case: tau = 10 ns and a 2 ns pulse give 0.287 I R
    assert rail.periodic_drop(1.0, 20e3, 0.5e-12, 2e-9, 10e-9) / 20e3 == pytest.approx(0.2868, rel=1e-3)


def test_eight_columns_keep_the_drop():
    print("eight columns on eight times the capacitance and an eighth of the resistance drop alike")
    one = rail.periodic_drop(140e-6, 7e3, 2e-12, 1e-9, 10e-9)
    eight = rail.periodic_drop(8 * 140e-6, 7e3 / 8, 16e-12, 1e-9, 10e-9)
    assert eight == pytest.approx(one, rel=1e-12)


@pytest.mark.parametrize("order", [("write", "count2"), ("count2", "write")])
def test_least_room_is_kept(order):
    print(f"the access of least room is reported, accesses in the order {order}")
    rows = [{"columns": 1, "access": name, "room_mv": {"write": 90.0, "count2": 300.0}[name]} for name in order]
    assert rail.heaviest(rows)["access"] == "write"


@pytest.mark.parametrize("vth, meets", [(0.2990, True), (0.2988, False)])
def test_budget_room_just_past_the_edge(vth, meets):
    print(f"clamp threshold {vth} V: VCL at the end against the saturation edge plus 100 mV")
    from types import SimpleNamespace
    from sopwise.ngspice import Corner
    corner = Corner("tt", "tt", 1.8, 27)
    # 20 uA drops 20e-6 * 7e3 * 0.135050 = 18.91 mV, so VCL ends at 1.62 - 0.01891 = 1.60109 V
    # against an edge of 1.8 - vth: 100 mV of room needs vth of 0.29891 V or more
    currents = {"tt": {"write": rail.Access("write", 20e-6, vth, 0.0)}}
    rows = rail.budget([corner], currents, 0.9, SimpleNamespace(thevenin=7e3, decoupling=2e-12), 1e-9, 10e-9,
                       columns=(1,))
    assert rows[0]["meets"] is meets


@pytest.mark.parametrize("order", [("tt", "sf"), ("sf", "tt")])
def test_misses_hold_both_bounds(order):
    print(f"a least and a greatest bound are both held, corners in the order {order}")
    from sopwise.spec import Row
    rows = [Row("read_snm", "snm.read_snm_mv", 150.0, None, "mV", False, None, None, None),
            Row("read_snm_eq2", "snm.read_snm_eq2_mv", None, 600.0, "mV", False, None, None, None)]
    values = {"tt": {"read_snm_mv": 149.0, "read_snm_eq2_mv": 500.0},
              "sf": {"read_snm_mv": 151.0, "read_snm_eq2_mv": 600.5}}
    found = size.misses(rows, {name: values[name] for name in order})
    assert sorted((row.name, corner, value, bound) for row, corner, value, bound in found) == [
        ("read_snm", "tt", 149.0, 150.0), ("read_snm_eq2", "sf", 600.5, 600.0)]


@pytest.mark.parametrize("value", [10.01, -10.01])
def test_offset_just_past_its_limit_writes_nothing(tmp_path, monkeypatch, capsys, value):
    print(f"a systematic sense offset of {value} mV at sf leaves the sizes file unwritten")
    spec = table(tmp_path)
    snm = {corner: {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0} for corner in ("tt", "sf")}
    fake_runs(monkeypatch, snm, offset={"tt": {"offset_mv": 0.0}, "sf": {"offset_mv": value}})
    status, out = run_size(tmp_path, spec)
    assert status == 1
    assert not out.exists()
    assert "sense_offset_sys (offset.offset_mv) at sf" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("tt", "sf"), ("sf", "tt")])
def test_offset_records_the_corner_nearest_a_bound(tmp_path, monkeypatch, order):
    print(f"offsets of 9.9 mV and -3 mV record the 9.9 mV corner, corners in the order {order}")
    spec = table(tmp_path, corners=order)
    data = yaml.safe_load(spec.read_text())
    data["corners"].sort(key=lambda corner: order.index(corner["name"]))
    spec.write_text(yaml.safe_dump(data, sort_keys=False))
    snm = {corner: {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0} for corner in ("tt", "sf")}
    fake_runs(monkeypatch, snm, offset={"tt": {"offset_mv": -3.0}, "sf": {"offset_mv": 9.9}})
    status, out = run_size(tmp_path, spec)
    assert status == 0
    confirmed = yaml.safe_load(out.read_text())["confirmed"]["sense_offset_sys"]
    assert (confirmed["worst"], confirmed["corner"]) == (9.9, "sf")


@pytest.mark.parametrize("case", ["unwritten", "level above trip"])
def test_a_losing_write_driver_writes_nothing(tmp_path, monkeypatch, capsys, case):
    print(f"a write driver that loses against the clamp at sf ({case}) leaves the sizes file unwritten")
    spec = table(tmp_path)
    snm = {corner: {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0} for corner in ("tt", "sf")}
    losing = {"write_level": {"write_level_v": 0.06, "write_q_v": 1.6}, "write_trip": {"write_trip_v": 0.5}}
    if case == "level above trip":
        losing = {"write_level": {"write_level_v": 0.501, "write_q_v": 0.0}, "write_trip": {"write_trip_v": 0.5}}
    fake_runs(monkeypatch, snm, write={"sf": losing})
    status, out = run_size(tmp_path, spec)
    assert status == 1
    assert not out.exists()
    assert "write_margin (write driver margin against the clamps) at sf" in capsys.readouterr().err


def restore_everywhere(seconds, corner="sf"):
    """Return column figures with every restore at one corner taking seconds, at every attempt."""
    names = ("restore_bl_s", "restore_blb_s", "restore_written_bl_s", "restore_written_blb_s")
    return {(f"column_{attempt}", corner): {name: seconds for name in names}
            for attempt in range(1, size.PRECHARGE_ATTEMPTS + 1)}


def test_restore_just_past_its_time_writes_nothing(tmp_path, monkeypatch, capsys):
    print("a restore 0.1 ps slower than a quarter of the 6.7 ns PRE_B window at sf leaves the sizes file unwritten")
    spec = table(tmp_path)
    snm = {corner: {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0} for corner in ("tt", "sf")}
    fake_runs(monkeypatch, snm, column=restore_everywhere(1675.1e-12))
    status, out = run_size(tmp_path, spec)
    assert status == 1
    assert not out.exists()
    assert ("precharge_restore (precharge restore time of both bitlines) at sf is 1675.1 ps, 0.1 ps over "
            "the sizing's 1675 ps") in capsys.readouterr().err


def test_restore_just_within_its_time_is_written(tmp_path, monkeypatch):
    print("a restore 0.1 ps faster than its time at sf is written with the sizes it was confirmed on")
    spec = table(tmp_path)
    snm = {corner: {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0} for corner in ("tt", "sf")}
    fake_runs(monkeypatch, snm, column=restore_everywhere(1674.9e-12))
    status, out = run_size(tmp_path, spec)
    assert status == 0
    written = yaml.safe_load(out.read_text())
    restore = written["precharge_restore"]["corners"]["sf"]
    assert (restore["slowest_ps"], restore["target_ps"], restore["meets"]) == (1674.9, 1675.0, True)
    assert written["precharge"]["load"] == written["precharge"]["equaliser"]


@pytest.mark.parametrize("slow", ["restore_bl_s", "restore_written_blb_s"])
def test_slow_restore_grows_the_precharge(tmp_path, monkeypatch, slow):
    print(f"{slow} of 2 ns at sf in the first restore attempt grows the load by 2 / 1.675 and 5 %, then it meets")
    spec = table(tmp_path)
    snm = {corner: {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0} for corner in ("tt", "sf")}
    # attempt 1 takes the equation's wider load on the fake column, and attempt 2 runs the first restore
    fake_runs(monkeypatch, snm, column={("column_2", "sf"): {slow: 2.0e-9}})
    status, out = run_size(tmp_path, spec)
    assert status == 0
    written = yaml.safe_load(out.read_text())
    first = written["periphery_equations"]["precharge"]
    assert first["attempts"] == 3
    assert written["precharge_restore"]["attempts"] == 3
    # the equation's load on the fake column is 0.43 um: 0.43 * 2000 / 1675 * 1.05 = 0.5391, 0.54 on the grid
    assert written["precharge"]["load"] == {"w": 0.54, "l": 0.15}


@pytest.mark.parametrize("bound_mv, status", [(39.9, 1), (40.1, 0)])
def test_write_step_against_its_bound(tmp_path, monkeypatch, capsys, bound_mv, status):
    print(f"a write step to -40 mV against a bound of {bound_mv} mV gives exit {status}")
    spec = table(tmp_path)
    snm = {corner: {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0} for corner in ("tt", "sf")}
    fake_runs(monkeypatch, snm, bound_mv=bound_mv)
    status_found, out = run_size(tmp_path, spec)
    assert status_found == status
    if status:
        assert not out.exists()
        assert ("write_step (bitline depth below ground after a write) at tt is 40.0 mV, 0.1 mV over the "
                "sizing's 39.9 mV") in capsys.readouterr().err
    else:
        step = yaml.safe_load(out.read_text())["write_step"]["corners"]["sf"]
        assert (step["lowest_mv"], step["bound_mv"], step["margin_mv"]) == (-40.0, 40.1, 0.1)


@pytest.mark.parametrize("order", [("bl", "blb"), ("blb", "bl")])
def test_deeper_write_step_is_judged(tmp_path, monkeypatch, order):
    print(f"steps of -30 and -45 mV against a 40 mV bound miss on the deeper, {order[1].upper()}")
    spec = table(tmp_path)
    snm = {corner: {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0} for corner in ("tt", "sf")}
    steps = {f"step_{order[0]}_v": -0.030, f"step_{order[1]}_v": -0.045}
    fake_runs(monkeypatch, snm, bound_mv=40.0,
              column={(f"column_{attempt}", "sf"): steps for attempt in range(1, size.PRECHARGE_ATTEMPTS + 1)})
    status, out = run_size(tmp_path, spec)
    assert status == 1
    assert not out.exists()


def test_write_step_above_ground_is_within_its_bound(tmp_path, monkeypatch):
    print("a bitline that stays at +10 mV after the write has no step, so the margin is the whole 40 mV bound")
    spec = table(tmp_path)
    snm = {corner: {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0} for corner in ("tt", "sf")}
    steps = {"step_bl_v": 0.010, "step_blb_v": 0.010}
    fake_runs(monkeypatch, snm, bound_mv=40.0,
              column={(f"column_{attempt}", corner): steps for attempt in range(1, size.PRECHARGE_ATTEMPTS + 1)
                      for corner in ("tt", "sf")})
    status, out = run_size(tmp_path, spec)
    assert status == 0
    step = yaml.safe_load(out.read_text())["write_step"]["corners"]["sf"]
    assert (step["lowest_mv"], step["margin_mv"]) == (10.0, 40.0)


def test_count_levels_too_close_write_nothing(tmp_path, monkeypatch, capsys):
    print("a count 2 level 50 mV under count 1 at sf leaves no threshold with 50 mV, so nothing is written")
    spec = table(tmp_path)
    snm = {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0}
    fake_runs(monkeypatch, {"tt": snm, "sf": snm}, counts={("low", "sf"): {"levels": {2: 0.65}}})
    status, out = run_size(tmp_path, spec)
    assert status == 1 and not out.exists()
    assert "count_levels" in capsys.readouterr().err


def test_count_that_loses_a_cell_writes_nothing(tmp_path, monkeypatch, capsys):
    print("a cell that flips in one count at sf leaves the sizes file unwritten")
    spec = table(tmp_path)
    snm = {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0}
    fake_runs(monkeypatch, {"tt": snm, "sf": snm}, counts={("high", "sf"): {"lost": ("w01_i11_q1",)}})
    status, out = run_size(tmp_path, spec)
    assert status == 1 and not out.exists()
    assert "count_data" in capsys.readouterr().err


def test_count_section_is_written(tmp_path, monkeypatch):
    print("levels with room give a count section with both ratios and the least margin")
    spec = table(tmp_path)
    snm = {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0}
    fake_runs(monkeypatch, {"tt": snm, "sf": snm})
    status, out = run_size(tmp_path, spec)
    assert status == 0
    section = yaml.safe_load(out.read_text())["count"]
    assert 0 < section["vth2_of_vdd"] < section["vth1_of_vdd"] < 1
    assert section["least_margin_mv"] >= 50 and section["data_kept"]
    assert yaml.safe_load(out.read_text())["clamp_row"] == {"clamp": {"w": count.RULE["clamp_row"][0],
                                                                      "l": count.RULE["clamp_row"][1]}}


@pytest.mark.parametrize("value, missed", [(49.9, True), (50.0, False)])
def test_count_margin_just_past_its_limit(value, missed):
    print(f"a least count margin of {value} mV against 50 mV is {'a miss' if missed else 'met'}")
    section = {"least_margin_mv": value, "least_at": "tt", "data_kept": True, "lost": []}
    assert bool(size.count_misses(section, 50.0)) == missed
