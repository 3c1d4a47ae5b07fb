#!/usr/bin/env python3
# Generator device boxes

import argparse
import dataclasses
import pathlib
import sys

import klayout.db as db

import block

# Import the kit module from the project root
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from sopwise import kit  # noqa: E402
from sopwise_cell import CELL, device_name  # noqa: E402

# Devices of one cell and how often each is placed
TRANSISTORS = {"pull_down": 2, "pull_up": 2, "access": 2, "clamp": 2}
TAPS = {"ptap": 1, "ntap": 1}

# Layers of the core box, without well and implants
# The li1 pads of the generator's contacts are counted with the contacts.
CORE_LAYERS = (kit.DIFF, kit.TAP, kit.POLY, kit.LICON, kit.LI)


class BoxError(RuntimeError):
    """A device file is missing, unreadable or empty."""


@dataclasses.dataclass
class Device:
    role: str
    count: int
    dbu: float
    box: db.Box
    core: db.Box

    def size(self, box):
        """Return width, height and area of a box in um and um2."""
        return box.width() * self.dbu, box.height() * self.dbu, box.area() * self.dbu ** 2


def layer_box(cell, layers):
    """Return the box over some layers of a cell and its children, in dbu."""
    layout = cell.layout()
    box = db.Box()
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is not None:
            box += db.Region(cell.begin_shapes_rec(index)).bbox()
    return box


def read_cell(file, name):
    """Return the layout of a GDS file and its cell of the given name."""
    try:
        return block.read_cell(file, name)
    except block.LayoutError as problem:
        raise BoxError(str(problem)) from None


def measure(folder, role, count):
    """Return the boxes of one generated device."""
    name = device_name(role)
    file = pathlib.Path(folder) / f"{name}.gds"
    layout, cell = read_cell(file, name)
    box, core = cell.bbox(), layer_box(cell, CORE_LAYERS)
    if box.empty():
        raise BoxError(f"{file}: cell {name} is empty")
    if core.empty():
        raise BoxError(f"{file}: cell {name} has no diffusion, poly or contacts")
    return Device(role, count, layout.dbu, box, core)


def measure_all(folder):
    """Return the transistors and the taps of a device folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise BoxError(f"missing device folder {folder}")
    groups = []
    for roles in (TRANSISTORS, TAPS):
        group = []
        for role, count in roles.items():
            print(f"device_boxes: reading {device_name(role)}.gds")
            group.append(measure(folder, role, count))
        groups.append(group)
    return groups


def total(devices, which):
    """Return the area sum in um2 over the placed count of each device."""
    return sum(device.count * device.size(getattr(device, which))[2] for device in devices)


def report(transistors, taps):
    """Print every device's boxes and the sums."""
    print(f"{'device':<10} {'count':>5}   {'box w':>6} {'box h':>6} {'box um2':>8}"
          f"   {'core w':>6} {'core h':>6} {'core um2':>8}")
    for device in transistors + taps:
        box, core = device.size(device.box), device.size(device.core)
        print(f"{device.role:<10} {device.count:>5}   {box[0]:6.3f} {box[1]:6.3f} {box[2]:8.4f}"
              f"   {core[0]:6.3f} {core[1]:6.3f} {core[2]:8.4f}")
    for label, devices in (("transistors", transistors), ("taps", taps), ("devices", transistors + taps)):
        count = sum(device.count for device in devices)
        print(f"sum over {count} {label}: box {total(devices, 'box'):.4f} um2, "
              f"core {total(devices, 'core'):.4f} um2")


def report_placed(file):
    """Print the placed device boxes of a drawn cell against its own box."""
    layout, cell = read_cell(file, CELL)
    if cell.bbox().empty():
        raise BoxError(f"{file}: cell {CELL} is empty")
    dbu = layout.dbu

    # List the placed boxes
    covered = db.Region()
    print(f"device_boxes: placed devices of {CELL} in {file}")
    for instance in sorted(cell.each_inst(), key=lambda instance: (instance.bbox().bottom, instance.bbox().left)):
        box = instance.bbox()
        covered.insert(box)
        print(f"{instance.cell.name:<24} x {box.left * dbu:6.3f} to {box.right * dbu:6.3f}"
              f"   y {box.bottom * dbu:6.3f} to {box.top * dbu:6.3f}")
    if covered.is_empty():
        raise BoxError(f"{file}: cell {CELL} places no devices")

    # Compare their union with the outline
    outline = cell.bbox()
    area, union = outline.area() * dbu ** 2, covered.merged().area() * dbu ** 2
    print(f"cell {outline.width() * dbu:.3f} x {outline.height() * dbu:.3f} um = {area:.4f} um2, "
          f"placed device boxes cover {union:.4f} um2, outside them {area - union:.4f} um2")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the generated device boxes of sopwise_cell.")
    parser.add_argument("folder", help="folder of the generated device GDS files")
    parser.add_argument("--placed", metavar="GDS", help="drawn sopwise_cell layout to compare with")
    arguments = parser.parse_args(argv)

    # Measure, then compare with the drawn cell
    try:
        print(f"device_boxes: measuring {arguments.folder}")
        transistors, taps = measure_all(arguments.folder)
        report(transistors, taps)
        if arguments.placed:
            report_placed(arguments.placed)
    except BoxError as problem:
        print(f"device_boxes: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
