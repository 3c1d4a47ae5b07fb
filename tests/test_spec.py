# Spec table reader
import dataclasses
import tomllib
from pathlib import Path

import pytest

from sopwise import kit, size
from sopwise.ngspice import Corner
from sopwise.spec import Bias, Goal, Row, SpecError, choose, read_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "sopwise.limits.toml"
TABLES = {"column16": 16, "column8": 8}

# Fields the limits file may give
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
ROW_KEYS = {"name", "figure", "cell", "min", "max", "unit", "stretch", "samples", "corners",
            "statistic", "about"}
GOAL_KEYS = {"figure", "value", "min", "max"}

# Bad tables and the message each must give after its path
BAD_TABLES = {
    "spec_no_cycle.yaml": "timing.cycle: missing (timing needs cycle, word_line, pre_b, sae and cmp_en)",
    "spec_vdd_bare_number.yaml": "corners[0].vdd: 1.8 is not a voltage (give it as a number and V or mV, "
                                 "such as 1.62 V)",
    "spec_rows_text.yaml": 'rows: "16" is not a whole number (give 8 or 16)',
    "spec_vdd_in_ns.yaml": 'corners[1].vdd: "1.62 ns" is not a voltage (give it as a number and V or mV, '
                           'such as 1.62 V)',
    "spec_snm_in_ps.yaml": 'specs[0].min: "150 ps" is not a voltage for snm.read_snm_mv (give it as a '
                           'number and V or mV, such as 1.62 V)',
    "spec_twelve_rows.yaml": "rows: 12 is not a row count of the column (give 8 or 16)",
    "spec_tap_above_one.yaml": "biases.triode.vcl_tap: 1.2 is not strictly between 0 and 1 (give the tap "
                               "as a ratio of VDD, such as 0.9)",
    "spec_tap_zero.yaml": "biases.triode.vcl_tap: 0 is not strictly between 0 and 1 (give the tap as a "
                          "ratio of VDD, such as 0.9)",
    "spec_tap_one.yaml": "biases.default.vcl_tap: 1 is not strictly between 0 and 1 (give the tap as a "
                         "ratio of VDD, such as 0.9)",
    "spec_vdd_in_mv.yaml": 'corners[0].vdd: "1.80 mV" is outside the range of the kit\'s 1.8 V devices '
                           '(give 1.62 V to 1.98 V)',
    "spec_row_min_above_max.yaml": 'specs[0].max: "100 mV" is below the min of "150 mV"',
    "spec_unknown_field.yaml": "supply: unknown field (the table takes design, rows, corners, biases, "
                               "timing, rail, specs and goals)",
    "spec_duplicate_corner.yaml": "corners[1].name: tt is given twice (first as corners[0].name)",
    "spec_duplicate_row.yaml": "specs[1].name: read_snm is given twice (first as specs[0].name)",
    "spec_edge_after_cycle.yaml": 'timing.sae.fall: "12.00 ns" is after the cycle of "10 ns"',
    "spec_edge_reversed.yaml": 'timing.word_line.fall: "1.00 ns" is not after the rise of "2.00 ns"',
    "spec_repeated_key.yaml": "line 5: vdd is given twice in one mapping",
    "spec_boolean_samples.yaml": "specs[1].samples: true is not a whole number (give 1 or more, such as 30)",
    "spec_row_unknown_corner.yaml": 'specs[1].corners[1]: "nokit" is not a corner of this table '
                                    '(it has tt and ss)',
    "spec_statistic_without_samples.yaml": "specs[0].statistic: sigma needs samples (give samples, such as 30)",
    "spec_goal_unknown_row.yaml": "goals[0].value: spec.sense_offset is not a row of this table",
    "spec_no_default_bias.yaml": "biases: no bias is named default (the table has triode)",
    "spec_not_yaml.yaml": "is not YAML (line 6, column 5: expected ',' or '}', but got '{')",
}


def limits():
    """Return the parsed limits file."""
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)


def bound(value):
    """Return a limit of the limits file as a table row stores it."""
    return None if value is None else float(value)


def limits_corner(entry):
    """Return a corner of the limits file as a table gives it."""
    assert set(entry) <= CORNER_KEYS, f"corner {entry['name']} has new fields {set(entry) - CORNER_KEYS}"
    passives = {entry.get("res", "nominal"), entry.get("cap", "nominal")}
    assert len(passives) == 1, f"corner {entry['name']} splits its resistors from its capacitors"
    return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), passives.pop())


def limits_row(entry):
    """Return a row of the limits file as a table gives it."""
    assert set(entry) <= ROW_KEYS, f"row {entry['name']} has new fields {set(entry) - ROW_KEYS}"
    corners = tuple(entry["corners"]) if "corners" in entry else None
    return Row(entry["name"], entry["figure"], bound(entry.get("min")), bound(entry.get("max")),
               entry.get("unit"), entry.get("stretch", False), entry.get("samples"), corners,
               entry.get("statistic"))


def limits_goal(entry):
    """Return a goal of the limits file as a table gives it."""
    assert set(entry) <= GOAL_KEYS, f"goal {entry['figure']} has new fields {set(entry) - GOAL_KEYS}"
    return Goal(entry["figure"], entry["value"], bound(entry.get("min")), bound(entry.get("max")))


def message(path, call, *words):
    """Return the message of the SpecError that call raises."""
    with pytest.raises(SpecError) as caught:
        call(path, *words)
    text = str(caught.value)
    print(f"  {text}")
    return text


@pytest.mark.parametrize("design", TABLES)
def test_default_tables_follow_the_limits_file(design):
    print(f"specs/{design}.yaml gives the corners, rows and goals of the limits file")
    spec = read_spec(ROOT / "specs" / f"{design}.yaml")
    data = limits()
    assert spec.design == design and spec.rows == TABLES[design]

    # Corners
    expected = tuple(limits_corner(entry) for entry in data["corner"])
    assert spec.corners == expected
    print(f"  {len(expected)} corners match")

    # Rows, one by one for a readable failure
    expected = tuple(limits_row(entry) for entry in data["spec"])
    assert [row.name for row in spec.specs] == [row.name for row in expected]
    for row, limit in zip(spec.specs, expected):
        assert row == limit, f"row {row.name} differs from the limits file"
    print(f"  {len(expected)} rows match")

    # Goals
    expected = tuple(limits_goal(entry) for entry in data["goal"])
    assert spec.goals == expected
    print(f"  {len(expected)} goals match")


def test_default_tables_differ_only_in_design_and_rows():
    print("the 8-row and 16-row tables share corners, biases, timing, rail, rows and goals")
    column16 = read_spec(ROOT / "specs" / "column16.yaml")
    column8 = read_spec(ROOT / "specs" / "column8.yaml")
    assert dataclasses.replace(column8, path=column16.path, design="column16", rows=16) == column16


def test_default_table_values():
    print("the 16-row table holds the biases, timing and rail of the design")
    spec = read_spec(ROOT / "specs" / "column16.yaml")
    assert spec.biases == {"default": Bias("default", 0.9), "triode": Bias("triode", 0.5)}
    assert spec.timing.cycle == pytest.approx(10e-9)
    assert (spec.timing.word_line.fall - spec.timing.word_line.rise) * 1e12 == pytest.approx(1300.0, abs=1e-6)
    assert spec.timing.pre_b.rise < spec.timing.word_line.rise < spec.timing.sae.rise < spec.timing.cmp_en.rise
    for edge in (spec.timing.word_line, spec.timing.pre_b, spec.timing.sae, spec.timing.cmp_en):
        assert edge.tolerance == pytest.approx(50e-12)
    assert spec.rail.thevenin == pytest.approx(7e3) and spec.rail.decoupling == pytest.approx(2e-12)


def test_units_are_scaled(tmp_path):
    print("a limit or quantity in another unit of its kind is stored in the row's own unit")
    text = (ROOT / "specs" / "column16.yaml").read_text()
    for old, new in (("min: 150 mV}", "min: 0.15 V}"), ("max: 2000 pA", "max: 2 nA"),
                     ("max: 100 fJ", "max: 0.1 pJ"), ("thevenin: 7 kOhm", "thevenin: 0.007 MOhm"),
                     ("decoupling: 2 pF", "decoupling: 2000 fF"), ("cycle: 10 ns", "cycle: 10000 ps"),
                     ("max: 500 ps", "max: 0.5 ns")):
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "scaled.yaml"
    path.write_text(text)
    scaled = read_spec(path)
    assert dataclasses.replace(scaled, path=ROOT / "specs" / "column16.yaml") == read_spec(ROOT / "specs" / "column16.yaml")


@pytest.mark.parametrize("name", BAD_TABLES)
def test_bad_table_fails(name):
    path = CASES / name
    print(f"{name} must fail naming its field")
    assert message(path, read_spec) == f"{path}: {BAD_TABLES[name]}"


def supply_table(tmp_path, vdd):
    """Write a copy of the 16-row table whose tt corner runs at vdd."""
    text = (ROOT / "specs" / "column16.yaml").read_text()
    old = "{name: tt, process: tt, vdd: 1.80 V,"
    assert old in text
    path = tmp_path / "supply.yaml"
    path.write_text(text.replace(old, f"{{name: tt, process: tt, vdd: {vdd},", 1))
    return path


def test_supply_range_is_the_rating_plus_and_minus_ten_percent():
    print("the kit's 1.8 V devices take 1.62 V to 1.98 V")
    assert kit.SUPPLY_RANGE == (1.62, 1.98)


@pytest.mark.parametrize("vdd, volts", [("1.62 V", 1.62), ("1.98 V", 1.98), ("1620 mV", 1.62)])
def test_supply_at_either_end_is_read(tmp_path, vdd, volts):
    print(f"a tt supply of {vdd}, inside the devices' range, is read as {volts} V")
    spec = read_spec(supply_table(tmp_path, vdd))
    assert spec.corners[0].vdd * 1e3 == pytest.approx(volts * 1e3, abs=1e-9)


@pytest.mark.parametrize("vdd", ["1.619 V", "1.981 V", "1.80 mV"])
def test_supply_outside_the_range_fails(tmp_path, vdd):
    print(f"a tt supply of {vdd}, outside the devices' range, fails naming the range")
    path = supply_table(tmp_path, vdd)
    assert message(path, read_spec) == (f'{path}: corners[0].vdd: "{vdd}" is outside the range of the '
                                        f"kit's 1.8 V devices (give 1.62 V to 1.98 V)")


def test_supply_in_millivolts_stops_the_sizing(tmp_path, monkeypatch, capsys):
    path = CASES / "spec_vdd_in_mv.yaml"
    print(f"sopwise size on {path.name} exits 2 with one message before any run and writes nothing")

    # Fail at once if any run starts
    def no_run(*words, **options):
        raise AssertionError("a run started on a refused table")
    monkeypatch.setattr(size, "operating_points", no_run)
    monkeypatch.setattr(size, "run_decks", no_run)

    out = tmp_path / "sizes" / "column16.yaml"
    work = tmp_path / "work"
    status = size.main([str(path), "--rows", "16", "--bias", "default", "--out", str(out), "--work", str(work)])
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert status == 2
    assert error.strip().splitlines() == [f'size: {path}: corners[0].vdd: "1.80 mV" is outside the range of '
                                          f"the kit's 1.8 V devices (give 1.62 V to 1.98 V); nothing written"]
    assert not out.exists() and not out.parent.exists()
    assert not work.exists()


def test_unknown_process_fails():
    path = CASES / "spec_unknown_process.yaml"
    print("a corner on a process that is not a section of the kit's library fails")
    sections = kit.lib_sections()
    known = ", ".join(sections[:-1]) + " or " + sections[-1]
    assert message(path, read_spec) == (f'{path}: corners[1].process: "nokit" is not a section of the '
                                        f"kit's model library (give one of {known})")


def test_sections_can_be_given():
    path = ROOT / "specs" / "column16.yaml"
    print("a table is checked against the sections it is given, not only the kit's")
    assert message(path, read_spec, ("tt", "ss", "ff", "sf")) == (
        f'{path}: corners[4].process: "fs" is not a section of the kit\'s model library '
        f"(give one of tt, ss, ff or sf)")


def test_missing_and_unreadable_files_fail(tmp_path):
    print("a missing file, an empty file, a list and a file that is not text fail")
    path = tmp_path / "absent.yaml"
    assert message(path, read_spec) == f"{path}: cannot be read (No such file or directory)"
    path = tmp_path / "empty.yaml"
    path.write_text("# nothing here\n")
    assert message(path, read_spec) == f"{path}: holds no table"
    path = tmp_path / "list.yaml"
    path.write_text("- design\n- rows\n")
    assert message(path, read_spec) == f"{path}: holds a list, not a mapping of fields"
    path = tmp_path / "binary.yaml"
    path.write_bytes(b"design: \xff\xfe\n")
    assert message(path, read_spec) == f"{path}: is not YAML (it is not UTF-8 text)"


def test_choose_gives_the_named_bias():
    print("choose returns the named bias when --rows matches the table")
    spec = read_spec(ROOT / "specs" / "column16.yaml")
    assert choose(spec, 16, "default") == Bias("default", 0.9)
    assert choose(spec, 16, "triode") == Bias("triode", 0.5)


def test_choose_refuses_other_rows_and_biases():
    path = ROOT / "specs" / "column16.yaml"
    spec = read_spec(path)
    print("choose refuses --rows 8 on the 16-row table and an unknown bias")
    assert message(spec, choose, 8, "default") == f"{path}: --rows 8 does not match rows: 16 of the table"
    assert message(spec, choose, 16, "fast") == (f"{path}: --bias fast is not a bias of the table "
                                                 f"(it has default and triode)")
