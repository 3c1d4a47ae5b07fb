#!/usr/bin/env python3
# sopwise_cell layout

import pathlib
import sys

import klayout.db as db

import block

# read the sizes and the kit with the tool's own modules
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from sopwise import kit  # noqa: E402
from sopwise.kit import (  # noqa: E402
    CONTACT, CONTACT_HALF, DIFF, DIFF_SPACE, IMPLANT_ENCLOSURE, LI, LI_LABEL, LI_SPACE, LICON, M1_SPACE,
    M1_WIDTH, MCON, MCON_M1_END, MCON_M1_SIDE, MCON_SPACE_HALF, MET1, MET1_PIN, MET2, MET2_PIN,
    NDIFF_TO_NWELL, NPC, NPC_ENCLOSURE, NPC_TO_GATE, NSDM, NWELL, NWELL_ENCLOSURE, PAD_END, PAD_SIDE,
    POLY, POLY_CONTACT_TO_DIFF, POLY_CONTACT_TO_PDIFF, POLY_SPACE, POLY_TO_TAP, PSDM, RAIL_HALF,
    STRAP_HALF, TAP_HALF_LENGTH, TAP_TO_NWELL, VIA, VIA_ENCLOSURE, VIA_HALF, VIA_PAD_HALF_HEIGHT,
    VIA_PAD_HALF_WIDTH,
)
from sopwise.sizes import CELL_ROLES, SizesError, read_cell_sizes  # noqa: E402

CELL = "sopwise_cell"
GRID = round(kit.GRID * 1000)

# Taps by name, Magic kind and long side
TAPS = [("ptap", "ptap", "vertical"), ("ntap", "ntap", "horizontal")]


LayoutError = block.LayoutError


def read_sizes(path):
    """Return the cell's device sizes as {role: (w_nm, l_nm)}."""
    return {role: (round(width * 1000), round(length * 1000))
            for role, (width, length) in read_cell_sizes(path).items()}


def device_name(role):
    return f"{CELL}_{role}"


def write_device_list(sizes, path):
    """Write the list that the Magic step reads, one device a line."""
    mosfets = [(device_name(role), CELL_ROLES[role], width, length) for role, (width, length) in sizes.items()]
    taps = [(device_name(name), kind, direction) for name, kind, direction in TAPS]
    block.write_device_list(mosfets, taps, path)


def Mosfet(layout, folder, role, size):
    """Return one generated transistor of the cell."""
    return block.Mosfet(layout, folder, device_name(role), size)


def Device(layout, folder, name):
    """Return one generated tap of the cell."""
    return block.Device(layout, folder, name)


class Shapes:
    """Boxes in nm by layer, with the left half mirrored onto the right."""

    def __init__(self):
        self.left, self.whole = [], []

    def half(self, layer, x0, y0, x1, y1):
        self.left.append((layer, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def add(self, layer, x0, y0, x1, y1):
        self.whole.append((layer, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def insert(self, cell, width):
        layout = cell.layout()
        mirror = db.Trans(db.Trans.M90, width, 0)
        for layer, box in self.left:
            cell.shapes(layout.layer(*layer)).insert(box)
            cell.shapes(layout.layer(*layer)).insert(box.transformed(mirror))
        for layer, box in self.whole:
            cell.shapes(layout.layer(*layer)).insert(box)


def snap_up(value):
    return -(-value // GRID) * GRID


def draw(sizes, folder):
    """Return the cell's layout, width and height in nm."""
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    top = layout.create_cell(CELL)
    clamp, access, pull_down, pull_up = (Mosfet(layout, folder, role, sizes[role])
                                         for role in ("clamp", "access", "pull_down", "pull_up"))
    ptap = Device(layout, folder, device_name("ptap"))
    ntap = Device(layout, folder, device_name("ntap"))
    shapes = Shapes()

    # lay out the vertical met1 tracks
    # The VSS pad keeps its contact and via 95 nm from the edge, so that the
    # mirrored neighbour's cuts stay clear of them.
    vss_cut = MCON_SPACE_HALF + CONTACT_HALF
    vss_pad = (0, vss_cut + VIA_HALF + VIA_ENCLOSURE)
    bitline = vss_pad[1] + M1_SPACE
    bitline_contact = (bitline + MCON_M1_SIDE, bitline + MCON_M1_SIDE + CONTACT)

    # place the clamp and access column
    # The clamp sits under the access device with its gate on the same line.
    upper = (clamp, access)
    gate1 = max(
        DIFF_SPACE // 2 + max(device.reach for device in upper),
        max(device.extent for device in upper),
        bitline_contact[1] + LI_SPACE + CONTACT_HALF - min(device.contact for device in upper),
    )

    # place the pull-down and pull-up column
    # The pull-down's storage-node contact lines up with the access device's.
    lower = (pull_down, pull_up)
    tap = (DIFF_SPACE // 2, DIFF_SPACE // 2 + CONTACT)
    shift = access.contact - pull_down.contact
    gate1 = max(gate1,
                DIFF_SPACE // 2 + max(device.reach for device in lower) - shift,
                max(device.extent for device in lower) - shift,
                tap[1] + POLY_TO_TAP + max(device.length for device in lower) // 2 - shift)
    gate2 = gate1 + shift

    # place the word-line and VDD via pads
    # The word-line li spans both the contact and the pad's mcon, with the
    # contact's end enclosure on each side, because long inverter gates can
    # push the contact past the mcon.
    pad_x = bitline + M1_WIDTH + M1_SPACE + VIA_PAD_HALF_WIDTH
    word_li = (min(gate1 - PAD_END, pad_x - CONTACT_HALF), max(gate1 + PAD_END, pad_x + CONTACT_HALF))

    # place the cross-coupling contacts
    inner = [gate2 + device.contact for device in lower]
    node = (min(inner) - CONTACT_HALF, max(inner) + CONTACT_HALF)
    cross_x = node[1] + LI_SPACE + CONTACT_HALF
    long2 = max(device.length for device in lower)

    # find the centre line
    center = max(
        pad_x + VIA_PAD_HALF_WIDTH + M1_SPACE + M1_WIDTH // 2,
        *(gate1 + device.reach + DIFF_SPACE // 2 for device in upper),
        *(gate2 + device.reach + DIFF_SPACE // 2 for device in lower),
        (gate2 + long2 // 2 + cross_x + PAD_SIDE + POLY_SPACE + 1) // 2,
        gate1 + PAD_SIDE + POLY_SPACE // 2,
    )
    center = snap_up(center)
    width = 2 * center
    cross_x2 = width - cross_x

    # stack the rows from the bottom edge
    word_y = POLY_SPACE // 2 + PAD_END
    clamp_y = word_y + max(CONTACT_HALF + POLY_CONTACT_TO_DIFF,
                           CONTACT_HALF + NPC_ENCLOSURE + NPC_TO_GATE)
    access_y = clamp_y + clamp.width + DIFF_SPACE
    down_y = access_y + access.width + access.end_cap + POLY_SPACE + pull_down.end_cap
    down_top = down_y + pull_down.width
    tap_y = down_top + DIFF_SPACE + TAP_HALF_LENGTH
    cross_y1 = down_top + CONTACT_HALF + POLY_CONTACT_TO_DIFF
    cross_y2 = cross_y1 + 2 * PAD_END + POLY_SPACE
    well_below = max(NWELL_ENCLOSURE, pull_up.well_below)
    up_y = max(cross_y2 + CONTACT_HALF + POLY_CONTACT_TO_PDIFF,
               tap_y + TAP_HALF_LENGTH + TAP_TO_NWELL + well_below,
               down_top + NDIFF_TO_NWELL + well_below)
    up_top = up_y + pull_up.width
    ntap_y = up_top + DIFF_SPACE + CONTACT_HALF
    height = ntap_y + CONTACT_HALF + NWELL_ENCLOSURE
    supply_y = height - MCON_SPACE_HALF - CONTACT_HALF
    gap_y = clamp_y + clamp.width + DIFF_SPACE // 2

    # place the devices, mirrored on the right
    def place(device, x, y):
        anchor = device.center if isinstance(device, block.Mosfet) else device.box(LICON).center()
        for trans, at in ((db.Trans.R0, x), (db.Trans.M90, width - x)):
            moved = db.Trans(trans, 0, 0).trans(anchor)
            top.insert(db.CellInstArray(device.cell.cell_index(),
                                        db.Trans(trans, at - moved.x, y - moved.y)))

    place(clamp, gate1, clamp_y + clamp.width // 2)
    place(access, gate1, access_y + access.width // 2)
    place(pull_down, gate2, down_y + pull_down.width // 2)
    place(pull_up, gate2, up_y + pull_up.width // 2)
    place(ptap, (tap[0] + tap[1]) // 2, tap_y)
    tap_center = ntap.box(LICON).center()
    top.insert(db.CellInstArray(ntap.cell.cell_index(),
                                db.Trans(center - tap_center.x, ntap_y - tap_center.y)))

    def outer(device, gate):
        return gate - device.contact - CONTACT_HALF, gate - device.contact + CONTACT_HALF

    def inner_of(device, gate):
        return gate + device.contact - CONTACT_HALF, gate + device.contact + CONTACT_HALF

    # draw the word-line strap
    short1 = min(clamp.length, access.length)
    shapes.half(POLY, gate1 - clamp.length // 2, word_y, gate1 + clamp.length // 2, clamp_y)
    shapes.half(POLY, gate1 - PAD_SIDE, word_y - PAD_END, gate1 + PAD_SIDE, word_y + PAD_END)
    shapes.half(POLY, gate1 - short1 // 2, clamp_y + clamp.width, gate1 + short1 // 2, access_y)
    shapes.half(LICON, gate1 - CONTACT_HALF, word_y - CONTACT_HALF, gate1 + CONTACT_HALF, word_y + CONTACT_HALF)
    shapes.add(NPC, 0, 0, width, word_y + CONTACT_HALF + NPC_ENCLOSURE)
    shapes.half(LI, word_li[0], word_y - CONTACT_HALF, word_li[1], word_y + CONTACT_HALF)
    shapes.half(MCON, pad_x - CONTACT_HALF, word_y - CONTACT_HALF, pad_x + CONTACT_HALF, word_y + CONTACT_HALF)
    shapes.half(MET1, pad_x - VIA_PAD_HALF_WIDTH, word_y - VIA_PAD_HALF_HEIGHT,
                pad_x + VIA_PAD_HALF_WIDTH, word_y + VIA_PAD_HALF_HEIGHT)
    shapes.half(VIA, pad_x - VIA_HALF, word_y - VIA_HALF, pad_x + VIA_HALF, word_y + VIA_HALF)
    shapes.add(MET2, 0, word_y - RAIL_HALF, width, word_y + RAIL_HALF)

    # contact the bitlines
    clamp_outer, access_outer = outer(clamp, gate1), outer(access, gate1)
    shapes.half(LI, min(clamp_outer[0], access_outer[0]), clamp_y + clamp.width,
                max(clamp_outer[1], access_outer[1]), access_y)
    shapes.half(LI, min(clamp_outer[0], bitline_contact[0]), gap_y - CONTACT_HALF,
                max(clamp_outer[1], bitline_contact[1]), gap_y + CONTACT_HALF)
    shapes.half(MCON, bitline_contact[0], gap_y - CONTACT_HALF, bitline_contact[1], gap_y + CONTACT_HALF)
    shapes.half(MET1, bitline, 0, bitline + M1_WIDTH, height)
    shapes.half(MET1, bitline, gap_y - CONTACT_HALF - MCON_M1_END,
                bitline + CONTACT + 2 * MCON_M1_SIDE, gap_y + CONTACT_HALF + MCON_M1_END)

    # tie the clamps to VCL
    clamp_inner = inner_of(clamp, gate1)
    clamp_mid = clamp_y + clamp.width // 2
    shapes.add(LI, clamp_inner[0], clamp_mid - CONTACT_HALF, width - clamp_inner[0], clamp_mid + CONTACT_HALF)
    shapes.add(MCON, center - CONTACT_HALF, clamp_mid - CONTACT_HALF, center + CONTACT_HALF, clamp_mid + CONTACT_HALF)
    shapes.add(MET1, center - M1_WIDTH // 2, 0, center + M1_WIDTH // 2, height)
    shapes.add(MET1, center - CONTACT_HALF - MCON_M1_SIDE, clamp_mid - CONTACT_HALF - MCON_M1_END,
               center + CONTACT_HALF + MCON_M1_SIDE, clamp_mid + CONTACT_HALF + MCON_M1_END)

    # join the storage nodes
    access_inner = inner_of(access, gate1)
    down_inner, up_inner = inner_of(pull_down, gate2), inner_of(pull_up, gate2)
    shapes.half(LI, min(access_inner[0], down_inner[0]), access_y + access.width,
                max(access_inner[1], down_inner[1]), down_y)
    shapes.half(LI, node[0], down_top, node[1], up_y)

    # run the inverter gates through the band
    # The band poly takes the longer gate length and starts where the end
    # caps stop, so that its steps face away from the cross-coupling straps.
    shapes.half(POLY, gate2 - long2 // 2, down_top + pull_down.end_cap,
                gate2 + long2 // 2, up_y - pull_up.end_cap)

    # draw the cross-coupling straps
    # The left gate reaches right at y1 and the right gate reaches left at y2,
    # so that the two straps pass each other on separate rows.
    for gate, contact, y, node_edge in ((gate2, cross_x, cross_y1, width - node[0]),
                                        (width - gate2, cross_x2, cross_y2, node[0])):
        shapes.add(POLY, gate, y - STRAP_HALF, contact, y + STRAP_HALF)
        shapes.add(POLY, contact - PAD_SIDE, y - PAD_END, contact + PAD_SIDE, y + PAD_END)
        shapes.add(LICON, contact - CONTACT_HALF, y - CONTACT_HALF, contact + CONTACT_HALF, y + CONTACT_HALF)
        shapes.add(LI, min(contact - CONTACT_HALF, node_edge), y - PAD_END,
                   max(contact + CONTACT_HALF, node_edge), y + PAD_END)
    shapes.add(NPC, min(cross_x, cross_x2) - CONTACT_HALF - NPC_ENCLOSURE, cross_y1 - CONTACT_HALF - NPC_ENCLOSURE,
               max(cross_x, cross_x2) + CONTACT_HALF + NPC_ENCLOSURE, cross_y2 + CONTACT_HALF + NPC_ENCLOSURE)

    # tie the substrate tap to VSS
    down_outer = outer(pull_down, gate2)
    shapes.half(LI, down_outer[0], down_top, down_outer[1], tap_y + PAD_END)
    shapes.half(LI, 0, tap_y - PAD_END, down_outer[1], tap_y + PAD_END)
    shapes.half(MCON, vss_cut - CONTACT_HALF, tap_y - CONTACT_HALF, vss_cut + CONTACT_HALF, tap_y + CONTACT_HALF)
    shapes.half(VIA, vss_cut - VIA_HALF, tap_y - VIA_HALF, vss_cut + VIA_HALF, tap_y + VIA_HALF)
    shapes.half(MET1, 0, 0, M1_WIDTH, height)
    shapes.half(MET1, vss_pad[0], tap_y - VIA_PAD_HALF_HEIGHT, vss_pad[1], tap_y + VIA_PAD_HALF_HEIGHT)
    shapes.add(MET2, 0, tap_y - RAIL_HALF, width, tap_y + RAIL_HALF)

    # tie the well tap to VDD
    up_outer = outer(pull_up, gate2)
    shapes.half(LI, up_outer[0], up_top, up_outer[1], height - MCON_SPACE_HALF)
    shapes.add(LI, up_outer[0], ntap_y - CONTACT_HALF, width - up_outer[0], height - MCON_SPACE_HALF)
    shapes.half(MCON, pad_x - CONTACT_HALF, supply_y - CONTACT_HALF, pad_x + CONTACT_HALF, supply_y + CONTACT_HALF)
    shapes.half(VIA, pad_x - VIA_HALF, supply_y - VIA_HALF, pad_x + VIA_HALF, supply_y + VIA_HALF)
    shapes.half(MET1, pad_x - VIA_PAD_HALF_WIDTH, supply_y - VIA_PAD_HALF_HEIGHT, pad_x + VIA_PAD_HALF_WIDTH, height)
    shapes.add(MET2, 0, supply_y - VIA_HALF - VIA_ENCLOSURE, width, height)

    # draw the wells and implants
    # Cover them edge to edge so that they merge with the mirrored neighbours.
    shapes.add(NWELL, 0, up_y - well_below, width, height)
    shapes.add(NSDM, 0, 0, width, down_top + DIFF_SPACE - IMPLANT_ENCLOSURE)
    shapes.add(PSDM, 0, down_top + DIFF_SPACE - IMPLANT_ENCLOSURE, width, up_top + IMPLANT_ENCLOSURE + 10)
    shapes.add(NSDM, 0, up_top + IMPLANT_ENCLOSURE + 10, width, height)
    shapes.insert(top, width)

    # label the port pins
    pins = [
        (MET1_PIN, "VSS", (0, 0, M1_WIDTH, height)),
        (MET1_PIN, "VSS", (width - M1_WIDTH, 0, width, height)),
        (MET1_PIN, "BL", (bitline, 0, bitline + M1_WIDTH, height)),
        (MET1_PIN, "BLB", (width - bitline - M1_WIDTH, 0, width - bitline, height)),
        (MET1_PIN, "VCL", (center - M1_WIDTH // 2, 0, center + M1_WIDTH // 2, height)),
        (MET2_PIN, "WL", (0, word_y - RAIL_HALF, width, word_y + RAIL_HALF)),
        (MET2_PIN, "VSS", (0, tap_y - RAIL_HALF, width, tap_y + RAIL_HALF)),
        (MET2_PIN, "VDD", (0, supply_y - VIA_HALF - VIA_ENCLOSURE, width, height)),
    ]
    for layer, name, (x0, y0, x1, y1) in pins:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.Box(x0, y0, x1, y1))
        top.shapes(index).insert(db.Text(name, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))

    # label the storage nodes
    # Put them on li1 as text, not pins, so that benches can probe Q and QB.
    node_x, node_y = (node[0] + node[1]) // 2, (down_top + up_y) // 2
    label_layer = top.shapes(layout.layer(*LI_LABEL))
    label_layer.insert(db.Text("Q", db.Trans(node_x, node_y)))
    label_layer.insert(db.Text("QB", db.Trans(width - node_x, node_y)))
    return layout, width, height


def main(argv=None):
    arguments = block.parse("Draw the sopwise_cell layout from its sizes.", argv)
    try:
        sizes = read_sizes(arguments.sizes)
        if arguments.command == "devices":
            write_device_list(sizes, arguments.output)
            print(f"{CELL}: listed {len(sizes)} devices and {len(TAPS)} taps in {arguments.output}")
            return 0
        if arguments.subcells:
            raise LayoutError(f"{CELL} has no subcells, but {len(arguments.subcells)} were given")
        layout, width, height = draw(sizes, arguments.devices)
    except (SizesError, LayoutError) as problem:
        print(f"{CELL}: {problem}", file=sys.stderr)
        return 1
    output = block.write(layout, arguments.output)
    print(f"{CELL}: wrote {output}, {width / 1000:.3f} x {height / 1000:.3f} um "
          f"= {width * height / 1e6:.3f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
