# Sizes file reader
from pathlib import Path

import yaml

from sopwise import kit

# Device roles of each block, by section of the sizes file
BLOCK_ROLES = {
    "cell": {"pull_down": kit.NFET, "pull_up": kit.PFET, "access": kit.NFET, "clamp": kit.NFET},
    "clamp_row": {"clamp": kit.NFET},
    "precharge": {"load": kit.PFET, "equaliser": kit.PFET},
    "write": {"inverter_n": kit.NFET, "inverter_p": kit.PFET, "enable": kit.NFET, "data": kit.NFET},
    "sense": {"isolation": kit.PFET, "input_bl": kit.NFET, "input_blb": kit.NFET, "latch_p": kit.PFET,
              "tail": kit.NFET, "output_n": kit.NFET, "output_p": kit.PFET},
}
CELL_ROLES = BLOCK_ROLES["cell"]

# Drawable sizes by section: the cell's layout script draws smaller devices
# than the periphery's.
DRAWN = {
    "cell": (kit.DRAWN_WIDTH, kit.DRAWN_LENGTH),
    "clamp_row": (kit.DRAWN_WIDTH, kit.DRAWN_LENGTH),
    "precharge": (kit.PERIPHERY_WIDTH, kit.PERIPHERY_LENGTH),
    "write": (kit.PERIPHERY_WIDTH, kit.PERIPHERY_LENGTH),
    "sense": (kit.PERIPHERY_WIDTH, kit.PERIPHERY_LENGTH),
}


class SizesError(ValueError):
    """The sizes file is missing, garbled or out of range."""


def on_grid(value):
    """Return whether a size in um lies on the drawing grid."""
    steps = value / kit.GRID
    return abs(steps - round(steps)) < 1e-6


def check_device(role, device, size, section="cell"):
    """Return (w, l) of one device entry, or raise on a bad entry."""
    if not isinstance(size, dict) or set(size) != {"w", "l"}:
        raise SizesError(f"{section}.{role} must hold exactly w and l")
    width, length = size["w"], size["l"]
    for name, value in (("w", width), ("l", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizesError(f"{section}.{role}.{name} must be a number in um")
        if not on_grid(value):
            raise SizesError(f"{section}.{role}.{name} = {value} is off the {kit.GRID} um grid")
    widths, lengths = DRAWN[section]
    for name, value, (least, greatest) in (("w", width, widths[device]), ("l", length, lengths[device])):
        if not least <= value <= greatest:
            raise SizesError(f"{section}.{role}.{name} = {value} um is outside the drawable {least} to {greatest} um")
    return float(width), float(length)


def read_data(path):
    """Return the parsed sizes file."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"no sizes file {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SizesError(f"{path} is not YAML: {error}") from error
    if not isinstance(data, dict):
        raise SizesError(f"{path} holds no sections")
    return data


def read_block_sizes(path, section):
    """Return {role: (w, l)} of one block's section of a sizes file."""
    if section not in BLOCK_ROLES:
        raise SizesError(f"no block section {section}; the sections are {', '.join(BLOCK_ROLES)}")
    roles = BLOCK_ROLES[section]
    entries = read_data(path).get(section)
    if not isinstance(entries, dict):
        raise SizesError(f"{path} has no {section} section")
    missing = sorted(set(roles) - set(entries))
    unknown = sorted(set(entries) - set(roles))
    if missing or unknown:
        raise SizesError(f"{path}: {section} misses {missing} or has unknown {unknown}")
    return {role: check_device(role, roles[role], entries[role], section) for role in roles}


def read_cell_sizes(path):
    """Return {role: (w, l)} for the bit cell from a sizes file."""
    return read_block_sizes(path, "cell")
