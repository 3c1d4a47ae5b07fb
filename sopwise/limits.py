# Specification limits reader
import tomllib

from sopwise.ngspice import Corner

LIMITS_FILE = "signoff/sopwise.limits.toml"


class LimitsError(ValueError):
    """The limits file is missing, garbled or lacks a row."""


def load(path=LIMITS_FILE):
    """Return the parsed limits file."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"cannot read {path}: {error}") from error


def read_corners(path=LIMITS_FILE):
    """Return the corners of the limits file, in its order."""
    data = load(path)
    try:
        corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
                   for c in data.get("corner", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise LimitsError(f"cannot read the corners of {path}: {error}") from error
    if not corners:
        raise LimitsError(f"{path} lists no corner")
    return corners


def binding_row(figure, path=LIMITS_FILE):
    """Return (name, least, greatest) of the one binding row on a figure.

    A binding row is neither a stretch row nor a mismatch row; a bound the
    row does not set is None.
    """
    rows = [row for row in load(path).get("spec", [])
            if row.get("figure") == figure and not row.get("stretch") and not row.get("samples")]
    if len(rows) != 1:
        raise LimitsError(f"{path} has {len(rows)} binding rows on {figure}, not 1")
    row = rows[0]
    bounds = []
    for key in ("min", "max"):
        value = row.get(key)
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise LimitsError(f"row {row.get('name')} has a {key} that is not a number: {value!r}")
        bounds.append(None if value is None else float(value))
    if bounds == [None, None]:
        raise LimitsError(f"row {row.get('name')} sets no bound on {figure}")
    return row.get("name", figure), bounds[0], bounds[1]
