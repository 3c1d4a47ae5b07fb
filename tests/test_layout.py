# Layout script tests

import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from sopwise import kit

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import lef  # noqa: E402
import sopwise_cell  # noqa: E402
import sopwise_cell_tile3x3 as tile3x3  # noqa: E402

BASE_SIZES = {
    "pull_down": (0.93, 0.15),
    "pull_up": (0.42, 0.17),
    "access": (0.42, 0.15),
    "clamp": (0.42, 0.15),
}


def write_sizes(path, sizes):
    lines = ["design: test", "cell:"]
    lines += [f"  {role}: {{w: {width}, l: {length}}}" for role, (width, length) in sizes.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def build_cell(folder, sizes):
    """Run the three layout steps as make does, and return the cell's GDS."""
    sizes_file = write_sizes(folder / "sizes.yaml", sizes)
    devices = folder / "devices"
    print(f"building sopwise_cell in {folder}")
    assert sopwise_cell.main(["devices", str(sizes_file), str(devices / "devices.txt")]) == 0
    environment = dict(os.environ, LAYOUT_DEVICE_LIST=str(devices / "devices.txt"),
                       LAYOUT_DEVICE_DIR=str(devices))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.kit_file(kit.MAGIC_RC)),
                    str(ROOT / "layout/devices.tcl")],
                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, env=environment, check=True)
    gds = folder / "sopwise_cell.gds"
    assert sopwise_cell.main(["draw", str(sizes_file), str(devices), str(gds)]) == 0
    return gds


def gate_widths(gds, role):
    """Drawn gate widths in nm of the instances of one device role, left first."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(sopwise_cell.CELL)
    widths = []
    for instance in sorted(top.each_inst(), key=lambda inst: inst.bbox().left):
        if instance.cell.name != sopwise_cell.device_name(role):
            continue
        clip = db.Region(instance.bbox())
        diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.DIFF))) & clip
        poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.POLY))) & clip
        gates = list((diff & poly).merged().each())
        assert len(gates) == 1
        widths.append(gates[0].bbox().height())
    return widths


@pytest.fixture(scope="module")
def base_cell(tmp_path_factory):
    return build_cell(tmp_path_factory.mktemp("base"), BASE_SIZES)


# Sizes file

def test_sizes_are_read_in_nm(tmp_path):
    print("the sizes file is read in nm")
    sizes = sopwise_cell.read_sizes(write_sizes(tmp_path / "sizes.yaml", BASE_SIZES))
    assert sizes == {"pull_down": (930, 150), "pull_up": (420, 170), "access": (420, 150), "clamp": (420, 150)}


def test_missing_sizes_file_is_refused(tmp_path):
    print("a missing sizes file must fail and write no device list")
    output = tmp_path / "devices.txt"
    assert sopwise_cell.main(["devices", str(tmp_path / "none.yaml"), str(output)]) == 1
    assert not output.exists()


def test_garbled_sizes_file_is_refused(tmp_path):
    print("a garbled sizes file must fail")
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text("cell: [pull_down: {w: 0.84\n")
    with pytest.raises(sopwise_cell.SizesError, match="not YAML"):
        sopwise_cell.read_sizes(sizes)


def test_sizes_without_a_device_are_refused(tmp_path):
    print("a sizes file without the clamp must fail")
    sizes = dict(BASE_SIZES)
    del sizes["clamp"]
    with pytest.raises(sopwise_cell.SizesError, match="clamp"):
        sopwise_cell.read_sizes(write_sizes(tmp_path / "sizes.yaml", sizes))


@pytest.mark.parametrize("role, size, accepted", [
    ("access", (0.42, 0.15), True),
    ("access", (0.415, 0.15), False),
    ("pull_down", (2.5, 0.15), True),
    ("pull_down", (2.505, 0.15), False),
    ("clamp", (0.42, 0.145), False),
    ("clamp", (0.42, 0.5), True),
    ("clamp", (0.42, 0.505), False),
    ("pull_up", (0.4225, 0.15), False),
    ("pull_up", ("0.42", 0.15), False),
    ("pull_up", (True, 0.15), False),
])
def test_size_limits(tmp_path, role, size, accepted):
    print(f"{role} at {size}: accepted {accepted}")
    sizes = dict(BASE_SIZES, **{role: size})
    file = tmp_path / "sizes.yaml"
    lines = ["cell:"] + [f"  {name}: {{w: {width!r}, l: {length!r}}}".replace("'", '"')
                         for name, (width, length) in sizes.items()]
    file.write_text("\n".join(lines).replace("True", "true") + "\n")
    if accepted:
        assert sopwise_cell.read_sizes(file)[role] == (round(size[0] * 1000), round(size[1] * 1000))
    else:
        with pytest.raises(sopwise_cell.SizesError):
            sopwise_cell.read_sizes(file)


# Drawing

def test_draw_refuses_missing_device_layouts(tmp_path):
    print("a missing device layout must fail and write no cell")
    sizes = write_sizes(tmp_path / "sizes.yaml", BASE_SIZES)
    assert sopwise_cell.main(["draw", str(sizes), str(tmp_path / "nothing"), str(tmp_path / "cell.gds")]) == 1
    assert not (tmp_path / "cell.gds").exists()


def test_access_width_moves_the_drawn_access_devices(base_cell, tmp_path):
    print("a wider access device in the sizes file is drawn wider")
    wide = build_cell(tmp_path, dict(BASE_SIZES, access=(0.84, 0.15)))
    print("access gates:", gate_widths(base_cell, "access"), "then", gate_widths(wide, "access"))
    assert gate_widths(base_cell, "access") == [420, 420]
    assert gate_widths(wide, "access") == [840, 840]
    assert gate_widths(wide, "clamp") == [420, 420]


def test_storage_node_labels_sit_on_the_bitline_side(base_cell):
    print("Q sits beside BL and QB beside BLB")
    layout = db.Layout()
    layout.read(str(base_cell))
    top = layout.cell(sopwise_cell.CELL)
    li = db.Region(top.begin_shapes_rec(layout.layer(*kit.LI))).merged()
    labels = {shape.text.string: shape.text for shape in
              top.shapes(layout.layer(*kit.LI_LABEL)).each(db.Shapes.STexts)}
    bitline = {shape.text.string: shape.text.x for shape in
               top.shapes(layout.layer(*kit.MET1_PIN)).each(db.Shapes.STexts)}
    access = sorted((inst for inst in top.each_inst() if inst.cell.name.endswith("_access")),
                    key=lambda inst: inst.bbox().left)

    # Q beside BL, QB beside BLB
    for name, side, other in (("Q", access[0], access[1]), ("QB", access[1], access[0])):
        text = labels[name]
        net = li.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
        assert not (net & db.Region(side.bbox())).is_empty()
        assert (net & db.Region(other.bbox())).is_empty()
    assert (labels["Q"].x < labels["QB"].x) == (bitline["BL"] < bitline["BLB"])


@pytest.mark.parametrize("pull_down, pull_up, contact_right_of_pad", [
    ((0.93, 0.15), (0.42, 0.17), False),
    ((0.93, 0.5), (1.68, 0.5), True),
])
def test_word_line_contact_keeps_its_li_enclosure(tmp_path, pull_down, pull_up, contact_right_of_pad):
    print(f"pull-down {pull_down} and pull-up {pull_up}: the word-line licon keeps 80 nm of li at both ends")
    gds = build_cell(tmp_path, dict(BASE_SIZES, pull_down=pull_down, pull_up=pull_up))
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(sopwise_cell.CELL)
    li = db.Region(top.begin_shapes_rec(layout.layer(*kit.LI))).merged()

    # take the lowest licons and the mcons on their row
    licons = [shape.bbox() for shape in top.shapes(layout.layer(*kit.LICON)).each()]
    word = sorted((box for box in licons if box.bottom == min(box.bottom for box in licons)), key=lambda box: box.left)
    mcons = sorted((shape.bbox() for shape in top.shapes(layout.layer(*kit.MCON)).each()
                    if shape.bbox().bottom == word[0].bottom), key=lambda box: box.left)
    assert len(word) == 2 and len(mcons) == 2

    # the left contact lies on the expected side of its via pad
    assert (word[0].center().x > mcons[0].center().x) == contact_right_of_pad

    # each licon lies inside its li with 80 nm at both ends, on a piece of 0.0561 um2 or more
    for box in word:
        piece = li.interacting(db.Region(box))
        assert piece.count() == 1
        assert (db.Region(box.enlarged(80, 0)) - piece).is_empty()
        assert piece.area() * (layout.dbu ** 2) >= 0.0561 - 1e-9


# LEF

CELL_NETLIST = """** sch_path: sopwise_cell.sch
.subckt sopwise_cell BL BLB WL VCL VDD VSS
*.PININFO BL:B BLB:B WL:I VCL:B VDD:B VSS:B
XM1 Q QB VSS VSS nfet L=0.15 W=0.93
.ends
"""
CELL_PORTS = ["BL", "BLB", "WL", "VCL", "VDD", "VSS"]


def cell_netlist(path, text=CELL_NETLIST):
    path.write_text(text)
    return path


def test_lef_ports_come_from_the_subckt_line(tmp_path):
    print("the LEF ports are the netlist's, in order, with direction and use")
    ports = lef.read_ports(cell_netlist(tmp_path / "cell.spice"), "sopwise_cell")
    assert [name for name, _, _ in ports] == CELL_PORTS
    assert ports[2] == ("WL", "INPUT", "SIGNAL")
    assert ports[3] == ("VCL", "INOUT", "POWER")
    assert ports[5] == ("VSS", "INOUT", "GROUND")


def test_lef_ports_join_continued_subckt_lines(tmp_path):
    print("a .subckt line continued with + still gives every port")
    text = CELL_NETLIST.replace("WL VCL VDD VSS\n", "WL\n+ VCL VDD VSS\n")
    ports = lef.read_ports(cell_netlist(tmp_path / "cell.spice", text), "sopwise_cell")
    assert [name for name, _, _ in ports] == CELL_PORTS


@pytest.mark.parametrize("text, complaint", [
    (CELL_NETLIST.replace("sopwise_cell BL", "other_cell BL"), "0 .subckt lines"),
    (CELL_NETLIST + CELL_NETLIST, "2 .subckt lines"),
    (CELL_NETLIST.replace("*.PININFO BL:B BLB:B WL:I VCL:B VDD:B VSS:B\n", ""), "no ports with a PININFO"),
    (CELL_NETLIST.replace(" VSS:B", ""), "does not list"),
    (CELL_NETLIST.replace("WL:I", "WL:X"), "no LEF direction"),
    ("", "0 .subckt lines"),
])
def test_lef_refuses_bad_netlists(tmp_path, text, complaint):
    print(f"a bad netlist must fail with '{complaint}'")
    with pytest.raises(lef.LefError, match=complaint):
        lef.read_ports(cell_netlist(tmp_path / "cell.spice", text), "sopwise_cell")


def test_lef_refuses_a_missing_netlist(tmp_path):
    print("a missing netlist must fail")
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.read_ports(tmp_path / "none.spice", "sopwise_cell")


def test_lef_lists_ports_in_order_and_covers_the_size(base_cell, tmp_path):
    print("the LEF of the drawn cell has its ports in order and its size")
    output = tmp_path / "cell.lef"
    netlist = cell_netlist(tmp_path / "cell.spice")
    assert lef.main([str(base_cell), str(netlist), "sopwise_cell", str(output)]) == 0
    text = output.read_text()
    assert text.startswith("# Generated by ")
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == CELL_PORTS
    box = db.Layout()
    box.read(str(base_cell))
    bbox = box.cell("sopwise_cell").dbbox()
    assert f"  SIZE {bbox.width():.3f} BY {bbox.height():.3f} ;" in text


def labelled_gds(path, labels):
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    cell = layout.create_cell("sopwise_cell")
    metal, pin = layout.layer(*kit.MET1), layout.layer(*kit.MET1_PIN)
    for index, (name, on_metal) in enumerate(labels):
        box = db.Box(index * 500, 0, index * 500 + 140, 2000)
        cell.shapes(metal).insert(box if on_metal else box.moved(0, 3000))
        cell.shapes(pin).insert(box)
        cell.shapes(pin).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))
    layout.write(str(path))
    return path


PORTS = [(name, "INOUT", "SIGNAL") for name in CELL_PORTS]


@pytest.mark.parametrize("labels, complaint", [
    ([("BL", True), ("FOO", True)], "not a port"),
    ([("BL", True)], "no label for BLB"),
    ([(name, name != "VCL") for name in CELL_PORTS], "on no met1"),
])
def test_lef_refuses_bad_labels(tmp_path, labels, complaint):
    print(f"bad labels must fail with '{complaint}'")
    with pytest.raises(lef.LefError, match=complaint):
        lef.abstract(labelled_gds(tmp_path / "cell.gds", labels), "sopwise_cell", PORTS)


def test_lef_refuses_a_missing_layout(tmp_path):
    print("a missing layout must fail")
    netlist = cell_netlist(tmp_path / "cell.spice")
    assert lef.main([str(tmp_path / "none.gds"), str(netlist), "sopwise_cell", str(tmp_path / "x.lef")]) == 1


# Tile

@pytest.fixture(scope="module")
def base_tile(base_cell):
    return tile3x3.tile(base_cell)


def test_tile_mirrors_across_every_shared_edge(base_cell, base_tile):
    print("every cell of the tile is the mirror image of its neighbours, word-line edges included")
    layout, top = base_tile
    cell = layout.cell("sopwise_cell").bbox()
    width, height = cell.width(), cell.height()
    assert top.bbox() == db.Box(0, 0, 3 * width, 3 * height)
    for layer in (kit.DIFF, kit.POLY, kit.LI, kit.MET1, kit.MET2):
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        for row in range(3):
            for column in range(3):
                here = db.Region(cell.moved(column * width, row * height))
                mine = shapes & here

                # mirror across the right edge and the top edge
                if column < 2:
                    mirror = db.Trans(db.Trans.M90, 2 * (column + 1) * width, 0)
                    image = shapes & db.Region(cell.moved((column + 1) * width, row * height))
                    assert (mine.transformed(mirror) ^ image).is_empty(), (layer, row, column, "right")
                if row < 2:
                    mirror = db.Trans(db.Trans.M0, 0, 2 * (row + 1) * height)
                    image = shapes & db.Region(cell.moved(column * width, (row + 1) * height))
                    assert (mine.transformed(mirror) ^ image).is_empty(), (layer, row, column, "top")


def test_tile_joins_word_line_edges(base_tile):
    print("rows 1 and 2 meet at their word-line edges, rows 0 and 1 at their supply edges")
    layout, top = base_tile
    texts = {}
    for shape in top.shapes(layout.layer(*kit.MET2_PIN)).each(db.Shapes.STexts):
        texts.setdefault(shape.text.string, []).append(shape.text.y)
    height = layout.cell("sopwise_cell").bbox().height()
    word_lines = [texts[f"WL{row}"][0] for row in range(3)]
    assert word_lines[0] < height / 2
    assert 2 * height - word_lines[1] < height / 2 and word_lines[2] - 2 * height < height / 2

    # count the VDD rails under the labels
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.MET2))).merged()
    rails = set()
    for shape in top.shapes(layout.layer(*kit.MET2_PIN)).each(db.Shapes.STexts):
        if shape.text.string == "VDD":
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            rails.add(str(metal.interacting(spot)))
    assert len(rails) == 2


def test_tile_labels_are_the_schematic_ports(base_tile):
    print("the tile's labels name exactly the ports of its schematic")
    from sopwise.schematic import tile_ports
    layout, top = base_tile
    names = set()
    for layer in (kit.MET1_PIN, kit.MET2_PIN):
        names |= {shape.text.string for shape in top.shapes(layout.layer(*layer)).each(db.Shapes.STexts)}
    assert names == {name for name, _ in tile_ports()}


def test_tile_labels_lie_on_their_own_metal(base_tile):
    print("each bitline label of the tile lies on its own metal piece")
    layout, top = base_tile
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.MET1))).merged()
    pieces = {}
    for shape in top.shapes(layout.layer(*kit.MET1_PIN)).each(db.Shapes.STexts):
        text = shape.text
        piece = metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
        assert piece.count() == 1, text.string
        pieces.setdefault(text.string, set()).add(str(piece))
    for column in range(3):
        for name in (f"BL{column}", f"BLB{column}", f"VCL{column}"):
            assert len(pieces[name]) == 1, name
    assert len({next(iter(pieces[name])) for name in pieces if name != "VSS"}) == 9


def test_tile_refuses_a_cell_off_the_origin(tmp_path):
    print("a cell that does not start at the origin must fail")
    layout = db.Layout()
    cell = layout.create_cell("sopwise_cell")
    cell.shapes(layout.layer(*kit.MET1)).insert(db.Box(-10, 0, 500, 500))
    layout.write(str(tmp_path / "cell.gds"))
    with pytest.raises(tile3x3.LayoutError, match="origin"):
        tile3x3.tile(tmp_path / "cell.gds")


def test_tile_refuses_a_missing_cell_layout(tmp_path):
    print("a missing cell layout must fail and write nothing")
    output = tmp_path / "tile.gds"
    assert tile3x3.main(["draw", "sizes.yaml", str(tmp_path), str(output), str(tmp_path / "none.gds")]) == 1
    assert not output.exists()


def test_tile_refuses_a_cell_without_pins(tmp_path):
    print("a cell with no labelled pins must fail")
    layout = db.Layout()
    cell = layout.create_cell("sopwise_cell")
    cell.shapes(layout.layer(*kit.MET1)).insert(db.Box(0, 0, 500, 500))
    layout.write(str(tmp_path / "cell.gds"))
    with pytest.raises(tile3x3.LayoutError, match="no labelled pins"):
        tile3x3.tile(tmp_path / "cell.gds")
