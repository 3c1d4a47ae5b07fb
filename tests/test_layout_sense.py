# Sense amplifier layout script tests

import pathlib
import sys

import klayout.db as db
import pytest

from sopwise import kit
from sopwise.schematic import SENSE_DEVICES, SENSE_PORTS
from sopwise.sizes import SizesError
from test_layout_periphery import CELL_TRACKS as NARROW_TRACKS
from test_layout_periphery import TRACK_NETS, WIDE_TRACKS, cell_gds, generate, nm, write_sizes

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import block  # noqa: E402
import check_layout  # noqa: E402
import sopwise_sense as sense  # noqa: E402

PORTS = {name for name, _ in SENSE_PORTS}
TRIAL = {"isolation": (0.84, 0.15), "input_bl": (3.22, 0.25), "input_blb": (3.22, 0.25), "latch_p": (1.61, 0.25),
         "tail": (3.22, 0.15), "output_n": (0.42, 0.15), "output_p": (0.84, 0.15)}
COUNTS = {role: sum(1 for device in SENSE_DEVICES if device[1] == role) for role in TRIAL}

# Tracks of the cell drawn at the count rule's sizes
# The periphery tests' stand-in cell, 2.40 um wide, is too narrow for the
# sense amplifier since its ring's sides keep inside the p implant.
CELL_TRACKS = {"width": 2540, "VSS": [(0, 140), (2400, 2540)], "BL": [(450, 590)], "VCL": [(1200, 1340)],
               "BLB": [(1950, 2090)]}

# Mirror pairs of the latch, top half first
PAIRS = [("input_bl", "input_blb"), ("latch_p", "latch_p"), ("isolation", "isolation"), ("output_p", "output_p"),
         ("output_n", "output_n")]


def build(folder, sizes, tracks=CELL_TRACKS):
    """Run the three layout steps as make does, and return the block's GDS."""
    sizes_file = write_sizes(folder / "sizes.yaml", "sense", sizes)
    devices = folder / "devices"
    print(f"building {sense.CELL} in {folder} at {sizes}")
    assert sense.main(["devices", str(sizes_file), str(devices / "devices.txt")]) == 0
    generate(devices, sense, sense.read_sizes(sizes_file))
    gds = folder / f"{sense.CELL}.gds"
    cell = cell_gds(folder / "sopwise_cell.gds", tracks)
    assert sense.main(["draw", str(sizes_file), str(devices), str(gds), str(cell)]) == 0
    return gds


def read_top(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(sense.CELL)


def instances(gds):
    """Return [(role, diffusion box)] of every placed transistor."""
    layout, top = read_top(gds)
    found = []
    for instance in top.each_inst():
        role = instance.cell.name.removeprefix(f"{sense.CELL}_")
        if role in TRIAL:
            box = instance.cell.bbox_per_layer(layout.layer(*kit.DIFF)).transformed(instance.trans)
            found.append((role, box))
    return found


def gate_sizes(gds):
    """Drawn gate (w, l) in nm of every instance by role."""
    layout, top = read_top(gds)
    diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.DIFF)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.POLY)))
    sizes = {}
    for role, box in instances(gds):
        gates = list(((diff & poly) & db.Region(box)).merged().each())
        assert len(gates) == 1, (role, len(gates))
        sizes.setdefault(role, []).append((gates[0].bbox().height(), gates[0].bbox().width()))
    return sizes


def pins(gds, layer):
    """Return [(label, pin box)] of one pin layer."""
    layout, top = read_top(gds)
    shapes = top.shapes(layout.layer(*layer))
    boxes = [shape.bbox() for shape in shapes.each(db.Shapes.SBoxes)]
    found = []
    for shape in shapes.each(db.Shapes.STexts):
        spot = db.Point(shape.text.x, shape.text.y)
        under = [box for box in boxes if box.contains(spot)]
        assert len(under) == 1, shape.text.string
        found.append((shape.text.string, under[0]))
    return found


@pytest.fixture(scope="module")
def trial(tmp_path_factory):
    return build(tmp_path_factory.mktemp("sense"), TRIAL)


# Sizes file

def test_sizes_are_read_in_nm(tmp_path):
    print("the sense section is read in nm")
    assert sense.read_sizes(write_sizes(tmp_path / "sizes.yaml", "sense", TRIAL)) == nm(TRIAL)


def test_missing_sizes_file_is_refused(tmp_path):
    print("a missing sizes file must fail and write no device list")
    output = tmp_path / "devices.txt"
    assert sense.main(["devices", str(tmp_path / "none.yaml"), str(output)]) == 1
    assert not output.exists()


def test_garbled_sizes_file_is_refused(tmp_path):
    print("a garbled sizes file must fail")
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text("sense: [tail: {w: 3.22\n")
    with pytest.raises(SizesError, match="not YAML"):
        sense.read_sizes(sizes)
    assert sense.main(["devices", str(sizes), str(tmp_path / "devices.txt")]) == 1


def test_sizes_without_input_blb_are_refused(tmp_path):
    print("a sense section without input_blb must fail")
    sizes = {role: size for role, size in TRIAL.items() if role != "input_blb"}
    with pytest.raises(SizesError, match="input_blb"):
        sense.read_sizes(write_sizes(tmp_path / "sizes.yaml", "sense", sizes))


@pytest.mark.parametrize("role, size, accepted", [
    ("input_bl", (5.0, 0.25), True),
    ("input_bl", (5.005, 0.25), False),
    ("tail", (0.42, 1.0), True),
    ("tail", (0.42, 1.005), False),
    ("output_n", (0.415, 0.15), False),
    ("isolation", (0.84, 0.145), False),
])
def test_size_limits(tmp_path, role, size, accepted):
    print(f"sense.{role} at {size}: accepted {accepted}")
    file = write_sizes(tmp_path / "sizes.yaml", "sense", dict(TRIAL, **{role: size}))
    if accepted:
        assert sense.read_sizes(file)[role] == nm({role: size})[role]
    else:
        with pytest.raises(SizesError, match="outside the drawable|off the"):
            sense.read_sizes(file)


def test_device_list_names_every_role_and_the_well_tap(tmp_path):
    print("the device list holds one line for each role and one for the well tap")
    listing = tmp_path / "devices.txt"
    sense.write_device_list(nm(TRIAL), listing)
    names = [line.split()[0] for line in listing.read_text().splitlines()]
    assert names == [sense.device_name(role) for role in TRIAL] + [sense.device_name("ntap")]


# Drawing

def test_trial_gates_have_their_role_sizes(trial):
    print("every sense device is drawn at its role's size")
    drawn = gate_sizes(trial)
    print("drawn:", drawn)
    assert {role: len(sizes) for role, sizes in drawn.items()} == COUNTS
    for role, (width, length) in nm(TRIAL).items():
        assert drawn[role] == [(width, length)] * COUNTS[role]


def test_trial_block_has_the_cell_width_and_tracks(trial):
    print("the sense amplifier starts at the origin, is the cell's width and has the five tracks as pins")
    layout, top = read_top(trial)
    box = top.bbox()
    assert (box.left, box.bottom, box.width()) == (0, 0, CELL_TRACKS["width"])
    tracks = sorted((pin_box.left, label, pin_box) for label, pin_box in pins(trial, kit.MET1_PIN))
    assert [label for _, label, _ in tracks] == TRACK_NETS
    spans = [CELL_TRACKS["VSS"][0], CELL_TRACKS["BL"][0], CELL_TRACKS["VCL"][0], CELL_TRACKS["BLB"][0],
             CELL_TRACKS["VSS"][1]]
    assert [(pin_box.left, pin_box.right) for _, _, pin_box in tracks] == spans
    assert all(pin_box.bottom == 0 and pin_box.top == box.top for _, _, pin_box in tracks)


def test_trial_ports_are_labelled_on_metal(trial):
    print("every port is labelled on its own metal, and nothing else is")
    layout, top = read_top(trial)
    labels = set()
    for pin_layer, metal_layer in ((kit.MET1_PIN, kit.MET1), (kit.MET2_PIN, kit.MET2)):
        metal = db.Region(top.begin_shapes_rec(layout.layer(*metal_layer))).merged()
        for label, pin_box in pins(trial, pin_layer):
            assert (db.Region(pin_box) - metal).is_empty(), label
            labels.add(label)
    assert labels == PORTS


def test_trial_rails_span_the_width(trial):
    print("SAE, VDD and VSS span the width, and DOUT stays clear of the side edges")
    width = CELL_TRACKS["width"]
    labels = []
    for label, pin_box in pins(trial, kit.MET2_PIN):
        labels.append(label)
        if label == "DOUT":
            assert pin_box.left >= kit.M2_SPACE and pin_box.right <= width - kit.M2_SPACE
        else:
            assert (pin_box.left, pin_box.right) == (0, width), label
    assert sorted(labels) == ["DOUT", "SAE", "SAE", "VDD", "VSS", "VSS"]


def test_trial_met1_keeps_the_bitline_shields(trial):
    print("met1 off the tracks lies only in the channels beside the shield track, and the shield rule holds")
    layout, top = read_top(trial)
    height = top.bbox().height()
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.MET1))).merged()
    bl, shield, blb = CELL_TRACKS["BL"][0], CELL_TRACKS["VCL"][0], CELL_TRACKS["BLB"][0]
    tracks = db.Region([db.Box(left, 0, right, height) for left, right in
                        CELL_TRACKS["VSS"] + CELL_TRACKS["BL"] + CELL_TRACKS["VCL"] + CELL_TRACKS["BLB"]])
    loose = metal - metal.interacting(tracks)
    channels = db.Region([db.Box(bl[1] + kit.M1_SPACE, 0, shield[0] - kit.M1_SPACE, height),
                          db.Box(shield[1] + kit.M1_SPACE, 0, blb[0] - kit.M1_SPACE, height)])
    assert (loose - channels).is_empty()
    report = check_layout.Report("shields", sense.CELL)
    check_layout.check_shields(layout, top, report, ["BL", "BLB"])
    print(report.line())
    assert report.code == check_layout.PASSED


def test_trial_gates_lie_inside_the_vss_ring(trial):
    print("every gate lies inside one closed p+ tap ring on VSS")
    layout, top = read_top(trial)
    report = check_layout.Report("ring", sense.CELL)
    check_layout.check_ring(layout, top, report)
    print(report.line())
    assert report.code == check_layout.PASSED
    assert "11 gates" in report.line()


def test_trial_ring_relabelled_off_vss_fails(trial):
    print("the drawn ring fails once every VSS label of the block is renamed VDD")
    layout, top = read_top(trial)
    for layer in (kit.LI_PIN, kit.MET1_PIN, kit.MET2_PIN):
        shapes = top.shapes(layout.layer(*layer))
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text.string == "VSS":
                shape.text = db.Text("VDD", shape.text.trans)
    report = check_layout.Report("ring", sense.CELL)
    check_layout.check_ring(layout, top, report)
    print(report.line())
    assert report.code == check_layout.FAILED
    assert "not VSS alone" in report.line()


def test_trial_ring_with_a_cut_fails(trial):
    print("the drawn ring fails once a 0.3 um slot is cut through its bottom row")
    layout, top = read_top(trial)
    flat = top.dup()
    flat.flatten(True)
    tap = layout.layer(*kit.TAP)
    ring = db.Region(flat.shapes(tap)).merged()
    bottom = min(polygon.bbox().bottom for polygon in ring.each())
    slot = db.Region(db.Box(1500, bottom - 10, 1800, bottom + 400))
    kept = ring - slot
    flat.shapes(tap).clear()
    flat.shapes(tap).insert(kept)
    report = check_layout.Report("ring", sense.CELL)
    check_layout.check_ring(layout, flat, report)
    print(report.line())
    assert report.code == check_layout.FAILED


@pytest.mark.parametrize("implant, other", [(kit.PSDM, kit.NSDM), (kit.NSDM, kit.PSDM)])
def test_trial_implants_enclose_their_taps_and_diffusions(trial, implant, other):
    print(f"{implant} encloses its taps and diffusions by {kit.IMPLANT_ENCLOSURE} nm inside the block (psd.5a, nsd.5a)")
    layout, top = read_top(trial)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    implanted = region(implant)
    inside = (region(kit.TAP) + region(kit.DIFF)).merged() & implanted
    assert not inside.is_empty()
    assert (inside & region(other)).is_empty()
    short = implanted.enclosing_check(inside, kit.IMPLANT_ENCLOSURE)
    print("short enclosures:", [str(pair.to_dtype(layout.dbu)) for pair in short.each()])
    assert short.is_empty()


def test_mirrored_neighbours_keep_the_tap_spacing(trial):
    print("the block beside its mirror image on each side keeps the tap and diffusion spacing across the shared edges")
    layout, top = read_top(trial)
    width = top.bbox().width()
    row = layout.create_cell("row")
    for trans in (db.Trans(0, 0), db.Trans(db.Trans.M90, 2 * width, 0), db.Trans(2 * width, 0)):
        row.insert(db.CellInstArray(top.cell_index(), trans))
    for layer in (kit.TAP, kit.DIFF):
        shapes = db.Region(row.begin_shapes_rec(layout.layer(*layer))).merged()
        assert shapes.space_check(kit.DIFF_SPACE).is_empty(), layer
    taps = db.Region(row.begin_shapes_rec(layout.layer(*kit.TAP))).merged()
    assert taps.count() == 3 * db.Region(top.begin_shapes_rec(layout.layer(*kit.TAP))).merged().count()


@pytest.mark.parametrize("layer, space", [
    (kit.NWELL, kit.NWELL_SPACE), (kit.NSDM, kit.IMPLANT_SPACE), (kit.PSDM, kit.IMPLANT_SPACE),
    (kit.DIFF, kit.DIFF_SPACE), (kit.TAP, kit.DIFF_SPACE), (kit.POLY, kit.POLY_SPACE), (kit.LI, kit.LI_SPACE),
    (kit.MET2, kit.M2_SPACE),
])
def test_trial_shapes_clear_the_top_and_bottom_edges(trial, layer, space):
    print(f"the sense amplifier keeps {layer} {space} nm clear of its top and bottom edges")
    layout, top = read_top(trial)
    shapes = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    assert not shapes.is_empty()
    assert shapes.bbox().bottom >= space and top.bbox().top - shapes.bbox().top >= space


def test_trial_halves_mirror_each_other(trial):
    print("each device of the top half mirrors its partner of the bottom half about the tail's centre line")
    placed = instances(trial)
    tails = [box for role, box in placed if role == "tail"]
    assert len(tails) == 1
    centre = tails[0].center().y
    for upper, lower in PAIRS:
        boxes = sorted((box for role, box in placed if role in (upper, lower)), key=lambda box: box.bottom)
        assert len(boxes) == 2, (upper, lower)
        low, high = boxes
        assert (low.left, low.right) == (high.left, high.right)
        assert centre - low.top == high.bottom - centre, (upper, lower)


@pytest.mark.parametrize("input_bl, input_blb", [((1.61, 0.25), (3.22, 0.25)), ((3.22, 0.25), (1.61, 0.25))])
def test_inputs_draw_from_their_own_sizes(tmp_path, input_bl, input_blb):
    print(f"input_bl at {input_bl} and input_blb at {input_blb} draw at their own sizes")
    sizes = dict(TRIAL, input_bl=input_bl, input_blb=input_blb)
    gds = build(tmp_path, sizes)
    drawn = gate_sizes(gds)
    for role, (width, length) in nm(sizes).items():
        assert drawn[role] == [(width, length)] * COUNTS[role]
    layout, top = read_top(gds)
    report = check_layout.Report("ring", sense.CELL)
    check_layout.check_ring(layout, top, report)
    assert report.code == check_layout.PASSED


@pytest.mark.parametrize("output_n, output_p", [((0.42, 0.3), (0.84, 0.15)), ((0.42, 0.15), (0.84, 0.3))])
def test_output_inverter_draws_unequal_lengths_in_both_orders(tmp_path, output_n, output_p):
    print(f"the output inverters draw output_n at {output_n} and output_p at {output_p}")
    sizes = dict(TRIAL, output_n=output_n, output_p=output_p, isolation=(0.42, 0.3), latch_p=(5.0, 0.15))
    drawn = gate_sizes(build(tmp_path, sizes))
    for role, (width, length) in nm(sizes).items():
        assert drawn[role] == [(width, length)] * COUNTS[role]


def test_sense_follows_a_wider_cell(tmp_path):
    print("the sense amplifier takes the width and tracks of a wider cell")
    gds = build(tmp_path, TRIAL, WIDE_TRACKS)
    layout, top = read_top(gds)
    assert top.bbox().width() == WIDE_TRACKS["width"]
    lefts = sorted(pin_box.left for _, pin_box in pins(gds, kit.MET1_PIN))
    assert lefts == [0, 470, 1230, 1990, 2460]


def centred_tracks(width):
    """Return the tracks of a cell of a width, with the shield in the middle."""
    middle = width // 2
    return {"width": width, "VSS": [(0, 140), (width - 140, width)], "BL": [(450, 590)],
            "VCL": [(middle - 70, middle + 70)], "BLB": [(width - 590, width - 450)]}


# With 0.15 um inputs the BLB half's drain row meets the li of its lane
# contact at a width of 2960 nm, and a gap narrower than the li spacing
# opens between them up to 3280 nm. From 3290 nm the drain rows come within
# the li spacing of the tail's drain row unless the tail moves right. 2480 nm
# is the narrowest cell that takes the trial's 0.15 um tail, and 3140 nm the
# widest cell drawn with every cell length at 0.15 or 0.5 um.
@pytest.mark.parametrize("width", [2480, 2960, 2970, 3140, 3280, 3290])
def test_latch_node_li_keeps_its_spacing_as_the_cell_widens(tmp_path, width):
    print(f"a cell {width} nm wide with short inputs leaves no li gap below the li spacing")
    gds = build(tmp_path, dict(TRIAL, input_bl=(3.22, 0.15), input_blb=(3.22, 0.15)), centred_tracks(width))
    layout, top = read_top(gds)
    li = db.Region(top.begin_shapes_rec(layout.layer(*kit.LI))).merged()
    assert li.space_check(kit.LI_SPACE).is_empty()


# Across the top half's pad row and the tail, in nm: the ring's inset 135,
# its narrow tap 150, the poly contact's spacing to p+ tap 235, the contact
# 170 and its poly 50, the poly spacing 210, the inner lane 150, poly to
# diffusion 75, the tail's diffusion 730, the diffusion to tap spacing 270,
# the ring's tap 170 and its inset 135 add up to 2480.
@pytest.mark.parametrize("width, fits", [(2480, True), (2470, False)])
def test_tail_fits_from_a_cell_width(tmp_path, width, fits):
    print(f"a cell {width} nm wide takes the trial's 0.15 um tail: {fits}")
    sizes = nm(TRIAL)
    generate(tmp_path, sense, sizes)
    cell = cell_gds(tmp_path / "cell.gds", centred_tracks(width))
    if fits:
        layout, drawn_width, _height = sense.draw(sizes, tmp_path, cell)
        assert drawn_width == width
    else:
        with pytest.raises(block.LayoutError, match="device sopwise_sense_tail .* past the ring's diffusion spacing"):
            sense.draw(sizes, tmp_path, cell)


@pytest.mark.xfail(strict=True, raises=block.LayoutError,
                   reason="listed miss sopwise-layout:sense_narrow_cell: the ring's sides keep the p implant's "
                          "enclosure and the tap spacing inside the block, so the sense amplifier needs a cell 2.48 um "
                          "wide for a 0.15 um tail, and the cell with 0.15 um access and clamp devices, as drawn "
                          "before the count study, is 2.40 um wide (the count rule's cell is 2.54 um)")
def test_sense_fits_the_narrowest_cell(tmp_path):
    print("the sense amplifier draws in the periphery tests' 2.40 um stand-in cell")
    sizes = nm(TRIAL)
    generate(tmp_path, sense, sizes)
    sense.draw(sizes, tmp_path, cell_gds(tmp_path / "cell.gds", NARROW_TRACKS))


@pytest.mark.parametrize("role, size, complaint", [
    ("tail", (3220, 300), "device sopwise_sense_tail .* does not fit"),
    ("latch_p", (1610, 700), "device sopwise_sense_latch_p .* does not fit"),
    ("isolation", (840, 540), "device sopwise_sense_isolation .* does not fit"),
    ("input_blb", (3220, 700), "device sopwise_sense_input_blb .* does not fit"),
])
def test_draw_refuses_a_device_that_does_not_fit(tmp_path, role, size, complaint):
    print(f"sense.{role} at {size} nm must fail naming the device")
    sizes = dict(nm(TRIAL), **{role: size})
    generate(tmp_path, sense, sizes)
    with pytest.raises(block.LayoutError, match=complaint):
        sense.draw(sizes, tmp_path, cell_gds(tmp_path / "cell.gds", CELL_TRACKS))


def test_draw_refuses_missing_device_layouts(tmp_path):
    print("a missing device layout must fail and write no sense amplifier")
    sizes = write_sizes(tmp_path / "sizes.yaml", "sense", TRIAL)
    output = tmp_path / "block.gds"
    cell = cell_gds(tmp_path / "cell.gds", CELL_TRACKS)
    assert sense.main(["draw", str(sizes), str(tmp_path / "nothing"), str(output), str(cell)]) == 1
    assert not output.exists()


def test_draw_refuses_a_missing_cell_layout(tmp_path):
    print("the sense amplifier without the cell's layout must fail and write nothing")
    sizes = write_sizes(tmp_path / "sizes.yaml", "sense", TRIAL)
    output = tmp_path / "block.gds"
    assert sense.main(["draw", str(sizes), str(tmp_path), str(output)]) == 1
    assert sense.main(["draw", str(sizes), str(tmp_path), str(output), str(tmp_path / "none.gds")]) == 1
    assert not output.exists()
