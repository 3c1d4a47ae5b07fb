#!/usr/bin/env python3
# sopwise_sense layout

import pathlib
import sys

import klayout.db as db

import block

# read the sizes and the kit with the tool's own modules
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from sopwise import kit  # noqa: E402
from sopwise.kit import (  # noqa: E402
    CONTACT, CONTACT_HALF, DIFF_SPACE, IMPLANT_ENCLOSURE, IMPLANT_SPACE, LI, LI_PAST_DIFF, LI_SPACE, LICON,
    M1_SPACE, M2_SPACE, M2_WIDE_SPACE, MCON, MET2, MET2_PIN, NDIFF_TO_NWELL, NPC, NPC_ENCLOSURE, NPC_TO_GATE,
    NSDM, NWELL, NWELL_ENCLOSURE, PAD_END, PAD_SIDE, POLY, POLY_CONTACT_TO_DIFF, POLY_CONTACT_TO_PDIFF,
    POLY_SPACE, POLY_TO_DIFF, POLY_TO_TAP, PSDM, RAIL_HALF, STRAP_HALF, TAP, TAP_TO_NWELL, VIA, VIA_ENCLOSURE,
    VIA_HALF, VIA_PAD_HALF_HEIGHT, VIA_PAD_HALF_WIDTH,
)
from sopwise.sizes import BLOCK_ROLES  # noqa: E402

CELL = "sopwise_sense"
SECTION = "sense"
ROLES = BLOCK_ROLES[SECTION]

# Taps by name, Magic kind and long side
# The substrate ring is drawn here, so only the well taps are generated.
TAPS = [("ntap", "ntap", "vertical")]

# The two halves of the latch, outwards from the tail
# The top half holds SAL and the BL isolation device, the bottom half SALB
# and BLB. Each half mirrors the other about the tail's centre line, except
# that each isolation device takes its source from its own bitline's side.
# Only the bottom half's output inverter drives a port, DOUT.
HALVES = (
    {"side": 1, "input": "input_bl", "track": "BL", "output": None},
    {"side": -1, "input": "input_blb", "track": "BLB", "output": "DOUT"},
)

# Kit rules that the shared module does not hold, in nm
NPC_TO_TAP_CONTACT = 90  # licon.4, NPC to a licon on tap
NARROW_TAP = 150  # difftap.1, the least tap width
TAP_CONTACT_END = 120  # licon.7, tap enclosure of a licon in one direction

# Inset of the ring's tap from the side edges
# The p implant must enclose the tap by its enclosure inside the block
# (psd.5a), and a mirrored neighbour's tap must keep the tap spacing
# across the shared edge, so the inset is the larger of the two.
RING_INSET = max(IMPLANT_ENCLOSURE, -(-DIFF_SPACE // 2))

LayoutError = block.LayoutError


SCRIPT = block.Periphery(CELL, SECTION, TAPS)
read_sizes = SCRIPT.read_sizes
device_name = SCRIPT.device_name
write_device_list = SCRIPT.write_device_list


def not_fitting(mosfet, reason):
    return LayoutError(f"device {mosfet.name} ({mosfet.width} x {mosfet.length} nm) does not fit: {reason}")


class Half:
    """Boxes of one half of the block, placed at a distance t from the centre line."""

    def __init__(self, boxes, cell, centre, side, width):
        self.boxes, self.cell, self.centre, self.side, self.width = boxes, cell, centre, side, width

    def y(self, t):
        return self.centre + self.side * t

    def add(self, layer, x0, t0, x1, t1):
        return self.boxes.add(layer, x0, self.y(t0), x1, self.y(t1))

    def place(self, mosfet, x, t0):
        """Place a transistor whose diffusion starts t0 from the centre line, and return (placement, t0, t1)."""
        t1 = t0 + mosfet.width
        bottom = self.y(t0) if self.side > 0 else self.y(t1)
        return block.Placement(self.cell, mosfet, x, bottom, self.width), t0, t1

    def gate(self, placed, t0, t1):
        """Run a placed device's gate from t0 to t1."""
        device = placed[0]
        self.add(POLY, device.gate_x - device.length // 2, t0, device.gate_x + device.length // 2, t1)

    def column(self, x, t0, t1, *reach):
        """Draw li along a contact row at x from t0 to t1, widened over the contacts centred at reach."""
        self.add(LI, min((x, *reach)) - CONTACT_HALF, t0, max((x, *reach)) + CONTACT_HALF, t1)

    def contact(self, x, t, pad=(PAD_SIDE, PAD_SIDE), upright=False):
        """Draw a poly pad, licon and NPC centred at (x, t); pad gives the poly's reach left and right.

        With upright, the li over the licon runs past it by the end
        enclosure above and below; otherwise the caller's li must run past
        it on both sides.
        """
        self.add(POLY, x - pad[0], t - PAD_END, x + pad[1], t + PAD_END)
        self.add(LICON, x - CONTACT_HALF, t - CONTACT_HALF, x + CONTACT_HALF, t + CONTACT_HALF)
        npc = CONTACT_HALF + NPC_ENCLOSURE
        self.add(NPC, x - npc, t - npc, x + npc, t + npc)
        if upright:
            self.add(LI, x - CONTACT_HALF, t - PAD_END, x + CONTACT_HALF, t + PAD_END)

    def cut(self, layer, x, t, half):
        self.add(layer, x - half, t - half, x + half, t + half)

    def via_stack(self, x, t, pad, mcon=True):
        """Draw an mcon (or none), a via and their met1 pad at (x, t)."""
        if mcon:
            self.cut(MCON, x, t, CONTACT_HALF)
        self.cut(VIA, x, t, VIA_HALF)
        self.add(kit.MET1, pad[0], t - VIA_PAD_HALF_HEIGHT, pad[1], t + VIA_PAD_HALF_HEIGHT)


class Plan:
    """The x positions of the block and the t positions of each half, in nm."""

    def __init__(self, spans, columns, devices, ntap):
        self.width = width = spans["width"]
        self.spans, self.columns = spans, columns
        self.middle = width // 2
        tail = devices["tail"]

        # place the ring's side taps one licon wide inside the inset
        self.ring_contact = RING_INSET + CONTACT_HALF
        self.ring = RING_INSET + CONTACT
        self.diff_low = self.ring + DIFF_SPACE
        self.diff_high = width - self.ring - DIFF_SPACE
        self.well_low = self.ring + TAP_TO_NWELL
        self.well_high = width - self.ring - TAP_TO_NWELL

        # find the two latch lanes left of the tail
        # The outer lane carries SAL and the inner one SALB past the tail.
        # The ring's left side runs at the least tap width beside the lanes'
        # contacts, which keep the poly contact spacing to p+ tap from it.
        low = self.ring + POLY_TO_TAP
        self.outer_lane = (low, low + 2 * STRAP_HALF)
        self.outer_contact = RING_INSET + NARROW_TAP + POLY_CONTACT_TO_PDIFF + CONTACT_HALF
        self.outer_pad = (self.outer_contact - PAD_SIDE, self.outer_contact + PAD_SIDE)
        if self.outer_pad[0] < RING_INSET + NARROW_TAP + POLY_TO_TAP or self.outer_pad[0] > self.outer_lane[1]:
            raise LayoutError("the outer latch lane's pad does not fit between the ring and the lane")
        self.inner_lane = (self.outer_pad[1] + POLY_SPACE, self.outer_pad[1] + POLY_SPACE + 2 * STRAP_HALF)
        self.inner_pad = (self.inner_lane[0], self.inner_lane[0] + 2 * PAD_SIDE)
        self.inner_contact = self.inner_pad[0] + PAD_SIDE
        self.narrow_li = max(CONTACT, NARROW_TAP)
        if self.narrow_li + LI_SPACE > self.outer_contact - CONTACT_HALF:
            raise LayoutError("the outer latch lane's contact comes within the li spacing of the ring")

        # find the latch node's lane between the ring and the isolation device's channel column
        # Beside the lane the ring's left side takes li of the least width.
        self.node_lane = (self.narrow_li + LI_SPACE, self.narrow_li + LI_SPACE + CONTACT)
        if self.node_lane[1] + LI_SPACE > columns.left_channel - CONTACT_HALF:
            raise LayoutError("the latch node's lane comes within the li spacing of the BL channel's contact")

        # find the SAE lane on the right, with its contact clear of the ring
        self.sae_contact = width - self.ring - max(POLY_CONTACT_TO_PDIFF + CONTACT_HALF,
                                                   NPC_TO_TAP_CONTACT + NPC_ENCLOSURE + CONTACT_HALF,
                                                   LI_SPACE + CONTACT_HALF)
        self.sae_pad = (self.sae_contact - PAD_SIDE, self.sae_contact + PAD_SIDE)
        self.sae_lane = (self.sae_pad[1] - 2 * STRAP_HALF, self.sae_pad[1])
        if self.sae_lane[1] + POLY_TO_TAP > width - self.ring:
            raise LayoutError("the SAE lane comes closer to the ring than the poly to tap spacing")
        self.lane_side = self.sae_lane[0] - POLY_TO_DIFF

        # find the VDD lane between the isolation device's bitline column and the ring
        self.vdd_lane = (columns.right_channel + CONTACT_HALF + LI_SPACE,
                         columns.right_channel + CONTACT_HALF + LI_SPACE + CONTACT)
        if self.vdd_lane[1] + LI_SPACE > width - self.narrow_li:
            raise LayoutError("the VDD lane comes closer to the ring's li than the li spacing")

        # place the tail right of the inner lane
        # Move the tail right in a wide block, where the inputs' drain rows
        # would come within the li spacing of its drain row.
        drain = max(self.middle - devices[role].contact for role in ("input_bl", "input_blb"))
        self.tail_x = max(self.inner_lane[1] + POLY_TO_DIFF + tail.reach,
                          drain + CONTACT + LI_SPACE - tail.contact)
        if self.tail_x + tail.reach > self.diff_high:
            raise not_fitting(tail, f"its diffusion reaches {self.tail_x + tail.reach} nm, past the ring's "
                                 f"diffusion spacing at {self.diff_high} nm, beside the two latch lanes")

        # check the devices that sit on the centre line
        for role in ("input_bl", "input_blb", "output_n"):
            self.fits(devices[role], self.diff_low, self.lane_side)
        for role in ("latch_p", "isolation", "output_p"):
            mosfet = devices[role]
            self.fits(mosfet, self.diff_low, self.lane_side)
            if mosfet.reach + NWELL_ENCLOSURE > self.middle - self.well_low:
                raise not_fitting(mosfet, "its n-well comes closer to the ring than the tap to well spacing")
        isolation = devices["isolation"]
        if self.middle + isolation.contact + CONTACT_HALF + LI_SPACE > self.vdd_lane[0]:
            raise not_fitting(isolation, "its bitline column comes within the li spacing of the VDD lane")

        # place the well tap right of the output inverters' gates
        half = ntap.box(TAP).width() // 2
        gates = max(devices["output_p"].length, devices["output_n"].length) // 2
        self.ntap_x = self.middle + gates + POLY_TO_TAP + half
        self.ntap_height = ntap.box(TAP).height()
        self.ntap_implant = ntap.cell.bbox()
        self.well_right = max(self.ntap_x + half + NWELL_ENCLOSURE,
                              self.middle + max(devices[role].reach for role in ("latch_p", "isolation", "output_p"))
                              + NWELL_ENCLOSURE)
        if self.well_right > self.well_high:
            raise not_fitting(devices["output_p"], "its well tap leaves the n-well too close to the ring")
        self.well_left = self.middle - max(devices[role].reach for role in ("latch_p", "isolation", "output_p")) \
            - NWELL_ENCLOSURE

        # stack each half outwards from the tail
        self.tail_half = tail.width // 2
        self.rows = [self.stack(devices, half_spec["input"]) for half_spec in HALVES]

        # find where the sides run bare beside the latch node's lane and the VDD lane
        # A licon on the inset tap needs li out to the ring's inner edge, which
        # would come within the li spacing of these lanes, so there the sides
        # take li of the least width and no licons.
        self.bare = {"left": [], "right": []}
        for rows in self.rows:
            low = rows["latch"] - LI_PAST_DIFF - LI_SPACE
            self.bare["left"].append((low, rows["gate_contact"] + CONTACT_HALF + LI_SPACE))
            self.bare["right"].append((low, rows["output_p"] + devices["output_p"].width + LI_PAST_DIFF + LI_SPACE))
        self.ring_t = max(rows["ring"] for rows in self.rows)
        self.edge_t = self.ring_t + max(IMPLANT_SPACE + CONTACT_HALF + IMPLANT_ENCLOSURE,
                                        M1_SPACE + VIA_PAD_HALF_HEIGHT)
        self.height = 2 * self.edge_t
        self.centre = self.edge_t

    def fits(self, mosfet, low, high):
        if self.middle - mosfet.reach < low or self.middle + mosfet.reach > high:
            raise not_fitting(mosfet, f"its diffusion spans {self.middle - mosfet.reach} to "
                                   f"{self.middle + mosfet.reach} nm, outside {low} to {high} nm")

    def stack(self, devices, input_role):
        """Return the t positions of one half, from the centre line outwards."""
        tail, first = devices["tail"], devices[input_role]
        latch, isolation = devices["latch_p"], devices["isolation"]
        up, down = devices["output_p"], devices["output_n"]
        rows = {}
        base = self.tail_half

        # the tail's gap: SAE stub, the pad of the half's own latch node and the other node's strap
        rows["sae_stub"] = base + POLY_TO_DIFF
        rows["pad"] = base + max(POLY_TO_DIFF, LI_PAST_DIFF + LI_SPACE,
                                 POLY_CONTACT_TO_DIFF + CONTACT_HALF - PAD_END)
        rows["pad_contact"] = rows["pad"] + PAD_END
        rows["strap"] = max(rows["pad"] + 2 * PAD_END, rows["sae_stub"] + 2 * STRAP_HALF) + POLY_SPACE
        rows["input"] = max(rows["strap"] + 2 * STRAP_HALF + POLY_TO_DIFF,
                            base + 2 * IMPLANT_ENCLOSURE + IMPLANT_SPACE)

        # the input device, then the latch pfet across the well edge
        rows["latch"] = rows["input"] + first.width + max(NDIFF_TO_NWELL + max(NWELL_ENCLOSURE, latch.well_below),
                                                         DIFF_SPACE)
        rows["well"] = rows["latch"] - max(NWELL_ENCLOSURE, latch.well_below)

        # the isolation device above an SAE stub
        rows["isolation"] = rows["latch"] + latch.width + max(
            latch.end_cap + POLY_SPACE + 2 * STRAP_HALF + POLY_TO_DIFF,
            2 * LI_PAST_DIFF + LI_SPACE, DIFF_SPACE)
        rows["sae_gate"] = rows["isolation"] - POLY_TO_DIFF - 2 * STRAP_HALF

        # the output pfet above the latch node's gate contact
        rows["gate_contact"] = rows["isolation"] + isolation.width + max(
            isolation.end_cap + POLY_SPACE + PAD_END, POLY_TO_DIFF + PAD_END,
            POLY_CONTACT_TO_PDIFF + CONTACT_HALF, NPC_TO_GATE + NPC_ENCLOSURE + CONTACT_HALF,
            LI_PAST_DIFF + LI_SPACE + CONTACT_HALF)
        rows["output_p"] = rows["gate_contact"] + max(
            POLY_CONTACT_TO_PDIFF + CONTACT_HALF, NPC_TO_GATE + NPC_ENCLOSURE + CONTACT_HALF,
            PAD_END + POLY_TO_DIFF, CONTACT_HALF + LI_SPACE + LI_PAST_DIFF)

        # the well tap, the well's end and the output nfet
        top = rows["output_p"] + up.width
        rows["ntap"] = top + DIFF_SPACE + self.ntap_height // 2
        rows["well_end"] = max(rows["ntap"] + self.ntap_height // 2 + NWELL_ENCLOSURE, top + up.well_below)
        rows["output_n"] = max(rows["well_end"] + NDIFF_TO_NWELL, rows["ntap"] + self.ntap_height // 2 + DIFF_SPACE)

        # the output's via, the SAE rail and the ring's row
        top = rows["output_n"] + down.width
        rows["output_via"] = rows["output_n"] + down.width // 2
        rows["sae"] = max(top + LI_PAST_DIFF + LI_SPACE + PAD_END,
                          rows["output_via"] + 2 * RAIL_HALF + M2_SPACE)
        rows["ring"] = max(rows["sae"] + 2 * RAIL_HALF + M2_SPACE,
                           rows["sae"] + PAD_END + LI_SPACE + CONTACT_HALF,
                           rows["sae"] + PAD_END + POLY_TO_TAP + CONTACT_HALF,
                           rows["sae"] + 2 * VIA_PAD_HALF_HEIGHT + M1_SPACE,
                           top + max(IMPLANT_ENCLOSURE + CONTACT_HALF + IMPLANT_ENCLOSURE,
                                     DIFF_SPACE + CONTACT_HALF))
        return rows


def draw_half(half, spec, plan, devices, ntap, tail):
    """Draw one half of the latch and return its rails as {name: box}."""
    columns, middle, width = plan.columns, plan.middle, plan.width
    rows = plan.rows[HALVES.index(spec)]
    first, latch = devices[spec["input"]], devices["latch_p"]
    isolation, up, down = devices["isolation"], devices["output_p"], devices["output_n"]
    base = plan.tail_half
    rails = {}

    # place the half's devices on the centre line
    placed_input = half.place(first, middle, rows["input"])
    placed_latch = half.place(latch, middle, rows["latch"])
    placed_isolation = half.place(isolation, middle, rows["isolation"])
    placed_up = half.place(up, middle, rows["output_p"])
    placed_down = half.place(down, middle, rows["output_n"])

    # strap the other latch node to the input gate, next to the input device
    # The strap runs to the outer lane's x, so that both halves draw it alike.
    strap = rows["strap"]
    half.add(POLY, plan.outer_lane[0], strap, middle + first.length // 2, strap + 2 * STRAP_HALF)
    half.gate(placed_input, strap, rows["input"])

    # contact the half's own latch node on its lane's pad
    # The li runs from the outer pad's contact to the input's drain row in
    # both halves, over the other lane.
    own = plan.outer_contact if spec["side"] > 0 else plan.inner_contact
    pad = plan.outer_pad if spec["side"] > 0 else plan.inner_pad
    half.contact(own, rows["pad_contact"], (own - pad[0], pad[1] - own), upright=True)
    drain = placed_input[0].left
    half.add(LI, plan.outer_contact - CONTACT_HALF, rows["pad_contact"] - CONTACT_HALF,
             max(plan.inner_contact, drain) + CONTACT_HALF, rows["pad_contact"] + CONTACT_HALF)
    half.column(drain, rows["pad_contact"], rows["input"] + first.width + LI_PAST_DIFF)

    # fill the notch between the pad's li and the drain row's
    # A wider cell moves the input's drain row away from the lane's contact,
    # and a gap narrower than the li spacing then opens beside the join.
    near, far = sorted((own, drain))
    if 0 < far - near - CONTACT < LI_SPACE:
        half.add(LI, near + CONTACT_HALF, rows["pad_contact"], far - CONTACT_HALF, rows["pad_contact"] + PAD_END)

    # join the tail's drain row to the input's source row
    # The join widens only past the li spacing from the tail's source row.
    tail_row = (tail.gate_x + tail.mosfet.contact - CONTACT_HALF, tail.gate_x + tail.mosfet.contact + CONTACT_HALF)
    source = placed_input[0].right
    half.add(LI, tail_row[0], base, tail_row[1], rows["input"])
    half.add(LI, min(tail_row[0], source - CONTACT_HALF), base + LI_PAST_DIFF + LI_SPACE,
             max(tail_row[1], source + CONTACT_HALF), rows["input"])

    # stub the SAE lane into the tail's gate, and run the lane out to its contact
    stub = rows["sae_stub"]
    half.add(POLY, tail.gate_x - tail.length // 2, base, tail.gate_x + tail.length // 2, stub + 2 * STRAP_HALF)
    half.add(POLY, tail.gate_x - tail.length // 2, stub, plan.sae_lane[1], stub + 2 * STRAP_HALF)
    half.add(POLY, plan.sae_lane[0], stub, plan.sae_lane[1], rows["sae"])

    # join the input gate to the latch pfet's across the well edge
    short = min(first.length, latch.length)
    half.add(POLY, middle - short // 2, rows["input"] + first.width, middle + short // 2, rows["latch"])

    # join the input's drain row to the latch pfet's
    left = min(placed_input[0].left, placed_latch[0].left) - CONTACT_HALF
    right = max(placed_input[0].left, placed_latch[0].left) + CONTACT_HALF
    half.add(LI, left, rows["input"], right, rows["latch"] + LI_PAST_DIFF)

    # tie the latch pfet's source to the VDD plate and the VDD lane
    half.column(placed_latch[0].right, rows["latch"] - LI_PAST_DIFF, rows["latch"] + latch.width + LI_PAST_DIFF,
                columns.right_channel, plan.vdd_lane[1] - CONTACT_HALF)
    low, high = sorted((half.y(rows["latch"]), half.y(rows["latch"] + latch.width)))
    block.contact_column(half.boxes, columns.right_channel, low, high, columns.right_pad, via=True,
                         name=f"VDD contacts of {latch.name}")

    # stub the SAE lane into the isolation device's gate
    sae_gate = rows["sae_gate"]
    half.add(POLY, middle - isolation.length // 2, sae_gate, plan.sae_lane[1], sae_gate + 2 * STRAP_HALF)
    half.gate(placed_isolation, sae_gate, rows["isolation"])

    # run the latch node on the left lane from the latch pfet to the output pfet's gate contact
    # In the top half the lane is the only way from the latch pfet's drain
    # to the isolation device's, whose source faces BL on the left; the
    # bottom half draws the same lane beside its straight join.
    t_iso = rows["isolation"]
    contact_t = rows["gate_contact"]
    lane = plan.node_lane
    half.add(LI, lane[0], rows["latch"] - LI_PAST_DIFF, placed_latch[0].left + CONTACT_HALF,
             rows["latch"] + latch.width + LI_PAST_DIFF)
    half.add(LI, lane[0], rows["latch"], lane[1], contact_t + CONTACT_HALF)
    half.contact(middle, contact_t, (max(PAD_SIDE, up.length // 2), max(PAD_SIDE, up.length // 2)))
    half.gate(placed_up, contact_t, rows["output_p"])

    # join the isolation device's drain and take its source to the bitline on met2
    # Each source row takes a via in its own bitline's channel, so that no
    # BL met1 faces BLB. The channel's via and the track's via sit apart,
    # because their pads would face each other closer than the met1 spacing.
    channel_t = t_iso + isolation.width // 2 - (2 * VIA_PAD_HALF_HEIGHT + M1_SPACE) // 2
    track_t = channel_t + 2 * VIA_PAD_HALF_HEIGHT + M1_SPACE
    row = (min(t_iso - LI_PAST_DIFF, channel_t - CONTACT_HALF),
           max(t_iso + isolation.width + LI_PAST_DIFF, channel_t + CONTACT_HALF))
    if spec["side"] > 0:
        drain, source = placed_isolation[0].right, placed_isolation[0].left
        channel, channel_pad = columns.left_channel, columns.left_pad
        half.column(source, *row, channel)
    else:
        drain, source = placed_isolation[0].left, placed_isolation[0].right
        channel, channel_pad = columns.right_channel, columns.right_pad
        half.column(source, *row, channel)
        left = min(placed_latch[0].left, drain) - CONTACT_HALF
        right = max(placed_latch[0].left, drain) + CONTACT_HALF
        half.add(LI, left, rows["latch"] + latch.width, right, t_iso)

        # fill the notch between the join and the lane, where the latch pfet's
        # long gate brings its drain row within the li spacing of the lane
        if left - lane[1] < LI_SPACE:
            half.add(LI, lane[0], rows["latch"] + latch.width, left, t_iso)
    half.column(drain, t_iso - LI_PAST_DIFF, contact_t + CONTACT_HALF)
    half.add(LI, lane[0], contact_t - CONTACT_HALF, max(middle + PAD_END, drain + CONTACT_HALF),
             contact_t + CONTACT_HALF)
    # keep the bitline's met2 clear of the VDD plate by the wide-metal spacing
    # Side by side columns join the plate into one wider than 3 um.
    if channel_t - VIA_PAD_HALF_HEIGHT - (rows["latch"] + latch.width + VIA_ENCLOSURE) < M2_WIDE_SPACE:
        raise not_fitting(isolation, "its bitline's met2 comes within the wide-metal spacing of the VDD plate")
    half.via_stack(channel, channel_t, channel_pad)
    track = sum(plan.spans[spec["track"]]) // 2
    half.via_stack(track, track_t, (track - VIA_PAD_HALF_WIDTH, track + VIA_PAD_HALF_WIDTH), mcon=False)
    half.add(MET2, min(track, channel) - VIA_PAD_HALF_WIDTH, channel_t - VIA_PAD_HALF_HEIGHT,
             max(track, channel) + VIA_PAD_HALF_WIDTH, track_t + VIA_PAD_HALF_HEIGHT)

    # tie the output pfet's source to the VDD lane, and the lane to the latch pfet's
    t_up = rows["output_p"]
    half.column(placed_up[0].right, t_up - LI_PAST_DIFF, t_up + up.width + LI_PAST_DIFF,
                plan.vdd_lane[1] - CONTACT_HALF)
    half.add(LI, plan.vdd_lane[0], rows["latch"], plan.vdd_lane[1], t_up + up.width)

    # tie the well tap to the output pfet's source row
    block.place_tap(half.cell, ntap, plan.ntap_x, half.y(rows["ntap"]))
    tap_li = ntap.box(LI).width() // 2
    half.add(LI, min(placed_up[0].right - CONTACT_HALF, plan.ntap_x - tap_li), t_up + up.width,
             max(placed_up[0].right + CONTACT_HALF, plan.ntap_x + tap_li), rows["ntap"])

    # join the output inverter's gates and drains across the well edge
    t_down = rows["output_n"]
    short = min(up.length, down.length)
    half.add(POLY, middle - short // 2, t_up + up.width, middle + short // 2, t_down)
    left = min(placed_up[0].left, placed_down[0].left) - CONTACT_HALF
    right = max(placed_up[0].left, placed_down[0].left) + CONTACT_HALF
    half.add(LI, left, t_up + up.width, right, t_down)

    # merge the well tap's n implant with the output nfet's
    implant = plan.ntap_implant
    half.add(NSDM, plan.ntap_x - implant.width() // 2, rows["ntap"] - implant.height() // 2,
             plan.ntap_x + implant.width() // 2, t_down)

    # tie the output nfet's source to the ring and take its drain to met2
    half.column(placed_down[0].right, t_down - LI_PAST_DIFF, t_down + down.width + LI_PAST_DIFF,
                width - plan.ring - CONTACT_HALF)
    half.column(placed_down[0].left, t_down - LI_PAST_DIFF, t_down + down.width + LI_PAST_DIFF,
                columns.left_channel)
    via_t = rows["output_via"]
    half.via_stack(columns.left_channel, via_t, columns.left_pad)
    output = half.add(MET2, M2_SPACE, via_t - RAIL_HALF, width - M2_SPACE, via_t + RAIL_HALF)
    if spec["output"]:
        rails[spec["output"]] = output

    # contact the SAE lane and take it to its rail
    sae_t = rows["sae"]
    half.contact(plan.sae_contact, sae_t, (plan.sae_contact - plan.sae_pad[0], plan.sae_pad[1] - plan.sae_contact),
                 upright=True)
    half.add(LI, columns.right_channel - CONTACT_HALF, sae_t - CONTACT_HALF, plan.sae_contact + CONTACT_HALF,
             sae_t + CONTACT_HALF)
    half.via_stack(columns.right_channel, sae_t, columns.right_pad)
    rails["SAE"] = half.add(MET2, 0, sae_t - RAIL_HALF, width, sae_t + RAIL_HALF)

    # draw the n-well, and run the p implant of the three pfets across the width
    # It then merges with the ring's instead of facing it closer than the
    # implant spacing.
    half.add(NWELL, plan.well_left, rows["well"], plan.well_right, rows["well_end"])
    half.add(PSDM, 0, rows["latch"] - IMPLANT_ENCLOSURE, width, t_up + up.width + IMPLANT_ENCLOSURE)
    return rails


def draw_ring(boxes, plan):
    """Draw the substrate ring: tap, p implant, licons and li, and return its VSS rails."""
    width, ring, columns = plan.width, plan.ring, plan.columns
    bottom, top = plan.centre - plan.ring_t, plan.centre + plan.ring_t
    rows = (bottom, top)

    # draw the rows between the side insets
    # The rows' licons keep the tap's end enclosure from the tap's outer edges.
    for y in rows:
        boxes.add(TAP, RING_INSET, y - CONTACT_HALF, width - RING_INSET, y + CONTACT_HALF)
        boxes.add(LI, 0, y - CONTACT_HALF, width, y + CONTACT_HALF)
        boxes.add(PSDM, 0, y - CONTACT_HALF - IMPLANT_ENCLOSURE, width, y + CONTACT_HALF + IMPLANT_ENCLOSURE)
        for x in block.cut_centres(RING_INSET + TAP_CONTACT_END, width - RING_INSET - TAP_CONTACT_END,
                                   CONTACT, 2 * CONTACT):
            boxes.add(LICON, x - CONTACT_HALF, y - CONTACT_HALF, x + CONTACT_HALF, y + CONTACT_HALF)

    # find where the left side narrows beside the latch lanes' contacts
    # There the side is a tap of the least width with li and no licons, so
    # that it keeps the poly contact and li spacings from the contacts.
    reach = max(POLY_CONTACT_TO_PDIFF + CONTACT_HALF, PAD_END + LI_SPACE) + CONTACT_HALF
    narrow = [(rows_of_half["pad_contact"] - reach, rows_of_half["pad_contact"] + reach) for rows_of_half in plan.rows]
    left = side_pieces(plan, bottom, top, {"narrow": narrow, "bare": plan.bare["left"]})
    right = side_pieces(plan, bottom, top, {"bare": plan.bare["right"]})

    # draw the sides between the rows
    # The p implant narrows with the tap, to keep its spacing from the lanes'
    # poly contacts (licon.9), and the wider implant runs on past each narrow
    # part by its enclosure, around the wider tap's corners.
    for y0, y1, kind in left:
        if kind == "narrow":
            edge, past = RING_INSET + NARROW_TAP, 0
        else:
            edge, past = ring, IMPLANT_ENCLOSURE
        boxes.add(TAP, RING_INSET, y0, edge, y1)
        boxes.add(LI, 0, y0, plan.narrow_li if kind else ring, y1)
        boxes.add(PSDM, 0, y0 - past, edge + IMPLANT_ENCLOSURE, y1 + past)
    for y0, y1, kind in right:
        boxes.add(TAP, width - ring, y0, width - RING_INSET, y1)
        boxes.add(LI, width - plan.narrow_li if kind else width - ring, y0, width, y1)
        boxes.add(PSDM, width - ring - IMPLANT_ENCLOSURE, y0, width, y1)

    # contact the sides along their length, clear of the rows and the parts without licons
    pitch = 2 * CONTACT
    clear = CONTACT_HALF + TAP_CONTACT_END
    for x, pieces in ((plan.ring_contact, left), (width - plan.ring_contact, right)):
        skipped = [(y0, y1) for y0, y1, kind in pieces if kind]
        for y in range(bottom + pitch, top - pitch + 1, pitch):
            if not any(y0 - clear < y < y1 + clear for y0, y1 in skipped):
                boxes.add(LICON, x - CONTACT_HALF, y - CONTACT_HALF, x + CONTACT_HALF, y + CONTACT_HALF)

    # tie the rows to the VSS tracks and rails
    rails = []
    for y in rows:
        for x in (columns.edge, width - columns.edge):
            boxes.add(MCON, x - CONTACT_HALF, y - CONTACT_HALF, x + CONTACT_HALF, y + CONTACT_HALF)
        rails.append(block.vss_row(boxes, columns, y))
    return rails


def side_pieces(plan, bottom, top, kinds):
    """Split a side from bottom to top into (y0, y1, kind) pieces.

    kinds maps a kind to spans in t, one for each half; the rest of the
    side has the kind "".
    """
    spans = []
    for kind, spans_of_kind in kinds.items():
        for (t0, t1), spec in zip(spans_of_kind, HALVES):
            y0, y1 = sorted((plan.centre + spec["side"] * t0, plan.centre + spec["side"] * t1))
            spans.append((y0, y1, kind))
    spans.sort()
    if spans[0][0] <= bottom or spans[-1][1] >= top or \
            any(low[1] >= high[0] for low, high in zip(spans, spans[1:])):
        raise LayoutError(f"the ring's side parts without licons overlap each other or the rows: {spans}")
    pieces, y = [], bottom
    for y0, y1, kind in spans:
        pieces += [(y, y0, ""), (y0, y1, kind)]
        y = y1
    return pieces + [(y, top, "")]


def draw(sizes, folder, cell_gds):
    """Return the block's layout, width and height in nm."""
    spans = block.periphery_tracks(cell_gds)
    columns = block.Columns(spans)
    width = spans["width"]
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    top = layout.create_cell(CELL)
    devices = {role: block.Mosfet(layout, folder, device_name(role), sizes[role]) for role in ROLES}
    ntap = block.Device(layout, folder, device_name("ntap"))
    boxes = block.Boxes()
    plan = Plan(spans, columns, devices, ntap)
    height, centre = plan.height, plan.centre

    # place the tail on the centre line
    tail_mosfet = devices["tail"]
    tail = block.Placement(top, tail_mosfet, plan.tail_x, centre - tail_mosfet.width // 2, width)

    # draw both halves
    rails = {"SAE": [], "DOUT": []}
    for spec in HALVES:
        half = Half(boxes, top, centre, spec["side"], width)
        for name, rail in draw_half(half, spec, plan, devices, ntap, tail).items():
            rails[name].append(rail)

    # run the latch lanes past the tail
    # Each lane ends at its own node's pad in one half and at the other
    # node's strap in the other half.
    rows_top, rows_bottom = plan.rows
    pad_top = rows_top["pad"] + 2 * PAD_END
    strap_top = rows_top["strap"] + 2 * STRAP_HALF
    pad_bottom = rows_bottom["pad"] + 2 * PAD_END
    strap_bottom = rows_bottom["strap"] + 2 * STRAP_HALF
    boxes.add(POLY, plan.outer_lane[0], centre - strap_bottom, plan.outer_lane[1], centre + pad_top)
    boxes.add(POLY, plan.inner_lane[0], centre - pad_bottom, plan.inner_lane[1], centre + strap_top)

    # tie the tail's source to the ring's left side over the lanes
    source = tail.left + CONTACT_HALF
    boxes.add(LI, 0, tail.bottom - kit.LI_PAST_DIFF, source, tail.top + kit.LI_PAST_DIFF)
    for x, pad in ((columns.edge, columns.left_edge_pad), (width - columns.edge, columns.right_edge_pad)):
        block.contact_column(boxes, x, tail.bottom, tail.top, pad, name="VSS contacts of the ring beside the tail")

    # draw the substrate ring and its VSS rails
    vss_rails = draw_ring(boxes, plan)

    # join both latch pfets to one VDD plate over the middle
    plate_bottom = centre - rows_bottom["latch"] - devices["latch_p"].width - VIA_ENCLOSURE
    plate_top = centre + rows_top["latch"] + devices["latch_p"].width + VIA_ENCLOSURE
    plate = boxes.add(MET2, 0, plate_bottom, width, plate_top)
    boxes.insert(top)

    # label the tracks and rails
    block.draw_tracks(top, spans, height)
    for rail in vss_rails:
        block.pin(top, MET2_PIN, "VSS", rail)
    for rail in rails["SAE"]:
        block.pin(top, MET2_PIN, "SAE", rail)
    for rail in rails["DOUT"]:
        block.pin(top, MET2_PIN, "DOUT", rail)
    block.pin(top, MET2_PIN, "VDD", plate)
    return layout, width, height


def main(argv=None):
    return SCRIPT.main(draw, argv)


if __name__ == "__main__":
    sys.exit(main())
