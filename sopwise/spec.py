# Spec table reader
import ast
import math
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import yaml

from sopwise import kit
from sopwise.ngspice import Corner

ROW_COUNTS = (8, 16)
PASSIVES = ("nominal", "high", "low")
STATISTICS = ("sigma", "mean")
EDGES = ("word_line", "pre_b", "sae", "cmp_en")

# Fields of each mapping: required, then optional
TABLE_FIELDS = (("design", "rows", "corners", "biases", "timing", "rail", "specs", "goals"), ())
CORNER_FIELDS = (("name", "process", "vdd", "temp", "passives"), ())
BIAS_FIELDS = (("vcl_tap",), ())
TIMING_FIELDS = (("cycle",) + EDGES, ())
EDGE_FIELDS = (("rise", "fall", "tolerance"), ())
RAIL_FIELDS = (("thevenin", "decoupling"), ())
ROW_FIELDS = (("name", "figure"), ("min", "max", "stretch", "samples", "corners", "statistic", "about"))
GOAL_FIELDS = (("figure", "value"), ("min", "max"))

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
FIGURE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\.[A-Za-z_][A-Za-z0-9_]*)*")
QUANTITY = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s+(\S+)")


class SpecError(ValueError):
    """The spec table is missing or breaks its format. The message names the field."""


@dataclass(frozen=True)
class Kind:
    noun: str
    units: dict
    example: str

    def hint(self):
        """Return how a value of this kind is written."""
        return f"give it as a number and {listing(self.units, 'or')}, such as {self.example}"


# Units as powers of ten
VOLTAGE = Kind("a voltage", {"V": 0, "mV": -3}, "1.62 V")
TIME = Kind("a time", {"s": 0, "ns": -9, "ps": -12}, "10 ns")
TEMPERATURE = Kind("a temperature", {"C": 0}, "27 C")
RESISTANCE = Kind("a resistance", {"Ohm": 0, "kOhm": 3, "MOhm": 6}, "7 kOhm")
CAPACITANCE = Kind("a capacitance", {"F": 0, "pF": -12, "fF": -15}, "2 pF")
CURRENT = Kind("a current", {"pA": -12, "nA": -9, "uA": -6}, "2000 pA")
ENERGY = Kind("an energy", {"fJ": -15, "pJ": -12}, "100 fJ")
PERCENTAGE = Kind("a percentage", {"%": 0}, "80 %")
AREA = Kind("an area", {"um2": 0}, "8 um2")

# Figure endings and the unit each row stores
FIGURE_UNITS = {
    "_mv": (VOLTAGE, "mV"),
    "_ps": (TIME, "ps"),
    "_pct": (PERCENTAGE, "%"),
    "_um2": (AREA, "um2"),
    "_pa": (CURRENT, "pA"),
    "_fj": (ENERGY, "fJ"),
}


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str | None
    stretch: bool
    samples: int | None
    corners: tuple | None
    statistic: str | None


@dataclass(frozen=True)
class Goal:
    figure: str
    value: str
    min: float | None
    max: float | None


@dataclass(frozen=True)
class Bias:
    name: str
    vcl_tap: float


@dataclass(frozen=True)
class Edge:
    rise: float
    fall: float
    tolerance: float


@dataclass(frozen=True)
class Timing:
    cycle: float
    word_line: Edge
    pre_b: Edge
    sae: Edge
    cmp_en: Edge


@dataclass(frozen=True)
class Rail:
    thevenin: float
    decoupling: float


@dataclass(frozen=True)
class Spec:
    path: Path
    design: str
    rows: int
    corners: tuple
    biases: dict
    timing: Timing
    rail: Rail
    specs: tuple
    goals: tuple


class DuplicateKeyError(yaml.MarkedYAMLError):
    """A mapping of the table gives one key twice."""


class StrictLoader(yaml.SafeLoader):
    """Safe YAML loader that refuses a key given twice in one mapping."""

    def construct_mapping(self, node, deep=False):
        # Check only the explicit keys, because a merge may override
        seen = set()
        for key_node, _ in node.value:
            if key_node.tag == "tag:yaml.org,2002:merge":
                continue
            key = self.construct_object(key_node, deep=deep)
            try:
                repeated = key in seen
            except TypeError:
                continue
            if repeated:
                raise DuplicateKeyError(problem=f"{key} is given twice in one mapping",
                                        problem_mark=key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep=deep)


def shown(value):
    """Return a value as a message quotes it."""
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if value is None:
        return "an empty value"
    if isinstance(value, dict):
        return "a mapping"
    if isinstance(value, list):
        return "a list"
    return str(value)


def listing(words, last="and"):
    """Return words joined as a sentence lists them."""
    words = [str(word) for word in words]
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + f" {last} " + words[-1]


def fail(path, field, problem):
    """Raise the one message of a broken field."""
    raise SpecError(f"{path}: {field}: {problem}")


def child(field, key):
    """Return the name of a field inside another."""
    return f"{field}.{key}" if field else str(key)


def load(path):
    """Return the parsed YAML of a table."""
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise SpecError(f"{path}: is not YAML (it is not UTF-8 text)") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror or error})") from None
    try:
        return yaml.load(text, Loader=StrictLoader)
    except DuplicateKeyError as error:
        mark = error.problem_mark
        raise SpecError(f"{path}: line {mark.line + 1}: {error.problem}") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        problem = getattr(error, "problem", None) or str(error)
        place = f"line {mark.line + 1}, column {mark.column + 1}: " if mark else ""
        raise SpecError(f"{path}: is not YAML ({place}{problem})") from None


def mapping(path, field, value, fields, owner):
    """Return a mapping after refusing an unknown or missing field."""
    required, optional = fields
    known = required + optional
    if not isinstance(value, dict):
        fail(path, field, f"{shown(value)} is not a mapping (give {listing(required)})")
    for key in value:
        if key not in known:
            fail(path, child(field, key), f"unknown field ({owner} takes {listing(known)})")
    for key in required:
        if key not in value:
            fail(path, child(field, key), f"missing ({owner} needs {listing(required)})")
    return value


def sequence(path, field, value, noun, empty=False):
    """Return a list, refusing an empty one unless allowed."""
    if not isinstance(value, list):
        fail(path, field, f"{shown(value)} is not a list of {noun}")
    if not value and not empty:
        fail(path, field, f"lists no {noun}")
    return value


def name(path, field, value, example):
    """Return a name of letters, digits and underscores."""
    if not isinstance(value, str) or not NAME.fullmatch(value):
        fail(path, field, f"{shown(value)} is not a name (give a word of letters, digits and "
                          f"underscores, such as {example})")
    return value


def text(path, field, value):
    """Return a text field."""
    if not isinstance(value, str):
        fail(path, field, f"{shown(value)} is not text")
    return value


def whole(path, field, value, hint):
    """Return a whole number, never a boolean."""
    if isinstance(value, bool) or not isinstance(value, int):
        fail(path, field, f"{shown(value)} is not a whole number ({hint})")
    return value


def plain(path, field, value, figure=None, example="0.9"):
    """Return a plain number with no unit, never a boolean."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        owner = f" for {figure}" if figure else ""
        fail(path, field, f"{shown(value)} is not a plain number{owner} "
                          f"(give it without a unit or quotes, such as {example})")
    return float(value)


def quantity(path, field, value, kind, unit, figure=None):
    """Return the value of a "number unit" string in the given unit of its kind."""
    # Parse the number and its unit
    match = QUANTITY.fullmatch(value) if isinstance(value, str) else None
    if not match or match[2] not in kind.units:
        owner = f" for {figure}" if figure else ""
        fail(path, field, f"{shown(value)} is not {kind.noun}{owner} ({kind.hint()})")

    # Scale exactly, then round once
    number, given = match.groups()
    result = float(Decimal(number).scaleb(kind.units[given] - kind.units[unit]))
    if not math.isfinite(result):
        fail(path, field, f"{shown(value)} is out of range")
    return result


def read_corners(path, value, sections):
    """Return the corners of a table."""
    corners = []
    first = {}
    for index, entry in enumerate(sequence(path, "corners", value, "corners")):
        field = f"corners[{index}]"
        entry = mapping(path, field, entry, CORNER_FIELDS, "a corner")

        # Name and process
        corner_name = name(path, f"{field}.name", entry["name"], "tt")
        if corner_name in first:
            fail(path, f"{field}.name", f"{corner_name} is given twice (first as {first[corner_name]}.name)")
        first[corner_name] = field
        process = entry["process"]
        if not isinstance(process, str) or process not in sections:
            fail(path, f"{field}.process", f"{shown(process)} is not a section of the kit's model "
                                           f"library (give one of {listing(sections, 'or')})")

        # Supply, temperature and passives
        vdd = quantity(path, f"{field}.vdd", entry["vdd"], VOLTAGE, "V")
        least, greatest = kit.SUPPLY_RANGE
        if not least <= vdd <= greatest:
            fail(path, f"{field}.vdd", f"{shown(entry['vdd'])} is outside the range of the kit's "
                                       f"{kit.RATED_SUPPLY:g} V devices (give {least:g} V to {greatest:g} V)")
        temp = quantity(path, f"{field}.temp", entry["temp"], TEMPERATURE, "C")
        passives = entry["passives"]
        if passives not in PASSIVES:
            fail(path, f"{field}.passives", f"{shown(passives)} is not a passive corner "
                                            f"(give {listing(PASSIVES, 'or')})")
        corners.append(Corner(corner_name, process, vdd, temp, passives))
    return tuple(corners)


def read_biases(path, value):
    """Return the named biases of a table."""
    if not isinstance(value, dict):
        fail(path, "biases", f"{shown(value)} is not a mapping of bias names")
    biases = {}
    for key, entry in value.items():
        bias_name = name(path, f"biases.{key}", key, "default")
        field = f"biases.{bias_name}"
        entry = mapping(path, field, entry, BIAS_FIELDS, "a bias")
        tap = plain(path, f"{field}.vcl_tap", entry["vcl_tap"])
        if not 0 < tap < 1:
            fail(path, f"{field}.vcl_tap", f"{shown(entry['vcl_tap'])} is not strictly between 0 and 1 "
                                           f"(give the tap as a ratio of VDD, such as 0.9)")
        biases[bias_name] = Bias(bias_name, tap)

    # Hold the binding rows at the default bias
    if "default" not in biases:
        fail(path, "biases", f"no bias is named default (the table has {listing(biases) or 'none'})")
    return biases


def read_timing(path, value):
    """Return the timing set of a table, in seconds."""
    entry = mapping(path, "timing", value, TIMING_FIELDS, "timing")
    cycle = quantity(path, "timing.cycle", entry["cycle"], TIME, "s")
    if cycle <= 0:
        fail(path, "timing.cycle", f"{shown(entry['cycle'])} is not above 0 s")

    # Order each edge inside the cycle
    edges = {}
    for edge in EDGES:
        field = f"timing.{edge}"
        times = mapping(path, field, entry[edge], EDGE_FIELDS, "an edge")
        rise, fall, tolerance = (quantity(path, f"{field}.{key}", times[key], TIME, "s")
                                 for key in EDGE_FIELDS[0])
        if rise < 0:
            fail(path, f"{field}.rise", f"{shown(times['rise'])} is before the start of the cycle")
        if fall <= rise:
            fail(path, f"{field}.fall", f"{shown(times['fall'])} is not after the rise of {shown(times['rise'])}")
        if fall > cycle:
            fail(path, f"{field}.fall", f"{shown(times['fall'])} is after the cycle of {shown(entry['cycle'])}")
        if tolerance < 0:
            fail(path, f"{field}.tolerance", f"{shown(times['tolerance'])} is below 0 s")
        edges[edge] = Edge(rise, fall, tolerance)
    return Timing(cycle, **edges)


def read_rail(path, value):
    """Return the rail of one column, in ohm and farad."""
    entry = mapping(path, "rail", value, RAIL_FIELDS, "rail")
    thevenin = quantity(path, "rail.thevenin", entry["thevenin"], RESISTANCE, "Ohm")
    decoupling = quantity(path, "rail.decoupling", entry["decoupling"], CAPACITANCE, "F")
    for key, number in (("thevenin", thevenin), ("decoupling", decoupling)):
        if number <= 0:
            fail(path, f"rail.{key}", f"{shown(entry[key])} is not above 0")
    return Rail(thevenin, decoupling)


def limits(path, field, entry, figure, kind=None, unit=None):
    """Return (min, max) of a row or goal, refusing none or an empty range."""
    if "min" not in entry and "max" not in entry:
        fail(path, f"{field}.min", "missing (give min, max or both)")
    bounds = []
    for key in ("min", "max"):
        if key not in entry:
            bounds.append(None)
        elif kind:
            bounds.append(quantity(path, f"{field}.{key}", entry[key], kind, unit, figure))
        else:
            bounds.append(plain(path, f"{field}.{key}", entry[key], figure, "1"))
    least, greatest = bounds
    if least is not None and greatest is not None and greatest < least:
        fail(path, f"{field}.max", f"{shown(entry['max'])} is below the min of {shown(entry['min'])}")
    return least, greatest


def read_rows(path, value, corner_names):
    """Return the rows of a table."""
    rows = []
    first = {}
    for index, entry in enumerate(sequence(path, "specs", value, "rows")):
        field = f"specs[{index}]"
        entry = mapping(path, field, entry, ROW_FIELDS, "a row")

        # Name and figure
        row_name = name(path, f"{field}.name", entry["name"], "read_snm")
        if row_name in first:
            fail(path, f"{field}.name", f"{row_name} is given twice (first as {first[row_name]}.name)")
        first[row_name] = field
        figure = entry["figure"]
        if not isinstance(figure, str) or not FIGURE.fullmatch(figure):
            fail(path, f"{field}.figure", f"{shown(figure)} is not a figure name "
                                          f"(give block.figure, such as snm.read_snm_mv)")

        # Limits in the figure's unit
        kind, unit = next((units for ending, units in FIGURE_UNITS.items() if figure.endswith(ending)),
                          (None, None))
        least, greatest = limits(path, field, entry, figure, kind, unit)

        # Stretch and mismatch fields
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            fail(path, f"{field}.stretch", f"{shown(stretch)} is not true or false")
        samples = entry.get("samples")
        if "samples" in entry:
            whole(path, f"{field}.samples", samples, "give 1 or more, such as 30")
            if samples < 1:
                fail(path, f"{field}.samples", f"{samples} is not 1 or more")
        corners = None
        if "corners" in entry:
            listed = sequence(path, f"{field}.corners", entry["corners"], "corners")
            for place, corner in enumerate(listed):
                if corner not in corner_names:
                    fail(path, f"{field}.corners[{place}]", f"{shown(corner)} is not a corner of this "
                                                            f"table (it has {listing(corner_names)})")
                if corner in listed[:place]:
                    fail(path, f"{field}.corners[{place}]", f"{corner} is given twice")
            corners = tuple(listed)
        statistic = entry.get("statistic")
        if "statistic" in entry:
            if statistic not in STATISTICS:
                fail(path, f"{field}.statistic", f"{shown(statistic)} is not a statistic "
                                                 f"(give {listing(STATISTICS, 'or')})")
            if samples is None:
                fail(path, f"{field}.statistic", f"{statistic} needs samples (give samples, such as 30)")
        if "about" in entry:
            text(path, f"{field}.about", entry["about"])
        rows.append(Row(row_name, figure, least, greatest, unit, stretch, samples, corners, statistic))
    return tuple(rows)


def read_goals(path, value, row_names):
    """Return the goals of a table."""
    goals = []
    first = {}
    for index, entry in enumerate(sequence(path, "goals", value, "goals", empty=True)):
        field = f"goals[{index}]"
        entry = mapping(path, field, entry, GOAL_FIELDS, "a goal")
        figure = name(path, f"{field}.figure", entry["figure"], "sense_margin")
        if figure in first:
            fail(path, f"{field}.figure", f"{figure} is given twice (first as {first[figure]}.figure)")
        first[figure] = field

        # Parse the expression and its rows
        expression = text(path, f"{field}.value", entry["value"])
        try:
            tree = ast.parse(expression, mode="eval")
        except (SyntaxError, ValueError):
            fail(path, f"{field}.value", f"{shown(expression)} is not an expression "
                                         f"(give one over spec.ROW, such as spec.bl_diff / 10)")
        for node in ast.walk(tree):
            if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id == "spec":
                if node.attr not in row_names:
                    fail(path, f"{field}.value", f"spec.{node.attr} is not a row of this table")

        least, greatest = limits(path, field, entry, figure)
        goals.append(Goal(figure, expression, least, greatest))
    return tuple(goals)


def read_spec(path, sections=None):
    """Return the spec table at path, checked against the kit's library sections."""
    path = Path(path)
    data = load(path)
    if data is None:
        raise SpecError(f"{path}: holds no table")
    if not isinstance(data, dict):
        raise SpecError(f"{path}: holds {shown(data)}, not a mapping of fields")
    table = mapping(path, "", data, TABLE_FIELDS, "the table")

    # Design and row count
    design = name(path, "design", table["design"], "column16")
    rows = whole(path, "rows", table["rows"], f"give {listing(ROW_COUNTS, 'or')}")
    if rows not in ROW_COUNTS:
        fail(path, "rows", f"{rows} is not a row count of the column (give {listing(ROW_COUNTS, 'or')})")

    # Corners against the kit's library
    if sections is None:
        sections = kit.lib_sections()
    corners = read_corners(path, table["corners"], tuple(sections))

    # Biases, timing and rail
    biases = read_biases(path, table["biases"])
    timing = read_timing(path, table["timing"])
    rail = read_rail(path, table["rail"])

    # Rows and goals
    specs = read_rows(path, table["specs"], [corner.name for corner in corners])
    goals = read_goals(path, table["goals"], {row.name for row in specs})
    return Spec(path, design, rows, corners, biases, timing, rail, specs, goals)


def choose(spec, rows, bias):
    """Return the named bias of a table whose row count is rows."""
    if isinstance(rows, bool) or rows != spec.rows:
        raise SpecError(f"{spec.path}: --rows {rows} does not match rows: {spec.rows} of the table")
    if bias not in spec.biases:
        raise SpecError(f"{spec.path}: --bias {bias} is not a bias of the table "
                        f"(it has {listing(spec.biases)})")
    return spec.biases[bias]
