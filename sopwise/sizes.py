# Sizes file reader
from pathlib import Path

import yaml

from sopwise import kit

CELL_ROLES = {
    "pull_down": kit.NFET,
    "pull_up": kit.PFET,
    "access": kit.NFET,
    "clamp": kit.NFET,
}


class SizesError(ValueError):
    """The sizes file is missing, garbled or out of range."""


def on_grid(value):
    """Return whether a size in um lies on the drawing grid."""
    steps = value / kit.GRID
    return abs(steps - round(steps)) < 1e-6


def check_device(role, device, size):
    """Return (w, l) of one device entry, or raise on a bad entry."""
    if not isinstance(size, dict) or set(size) != {"w", "l"}:
        raise SizesError(f"cell.{role} must hold exactly w and l")
    width, length = size["w"], size["l"]
    for name, value in (("w", width), ("l", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizesError(f"cell.{role}.{name} must be a number in um")
        if not on_grid(value):
            raise SizesError(f"cell.{role}.{name} = {value} is off the {kit.GRID} um grid")
    for name, value, (least, greatest) in (("w", width, kit.DRAWN_WIDTH[device]),
                                           ("l", length, kit.DRAWN_LENGTH[device])):
        if not least <= value <= greatest:
            raise SizesError(f"cell.{role}.{name} = {value} um is outside the drawable {least} to {greatest} um")
    return float(width), float(length)


def read_cell_sizes(path):
    """Return {role: (w, l)} for the bit cell from a sizes file."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"no sizes file {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SizesError(f"{path} is not YAML: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("cell"), dict):
        raise SizesError(f"{path} has no cell section")
    cell = data["cell"]
    missing = sorted(set(CELL_ROLES) - set(cell))
    unknown = sorted(set(cell) - set(CELL_ROLES))
    if missing or unknown:
        raise SizesError(f"{path}: cell misses {missing} or has unknown {unknown}")
    return {role: check_device(role, CELL_ROLES[role], cell[role]) for role in CELL_ROLES}
