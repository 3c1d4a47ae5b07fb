# Tests of the sopwise_cell layout scripts

import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import check_drc  # noqa: E402
import sopwise_cell  # noqa: E402
import sopwise_cell_lef  # noqa: E402
import sopwise_cell_tile  # noqa: E402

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
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A"
    environment = dict(os.environ, LAYOUT_DEVICE_LIST=str(devices / "devices.txt"),
                       LAYOUT_DEVICE_DIR=str(devices))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit / "libs.tech/magic/sky130A.magicrc"),
                    str(ROOT / "layout/sopwise_cell_devices.tcl")],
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
        diff = db.Region(top.begin_shapes_rec(layout.layer(*sopwise_cell.DIFF))) & clip
        poly = db.Region(top.begin_shapes_rec(layout.layer(*sopwise_cell.POLY))) & clip
        gates = list((diff & poly).merged().each())
        assert len(gates) == 1
        widths.append(gates[0].bbox().height())
    return widths


@pytest.fixture(scope="module")
def base_cell(tmp_path_factory):
    return build_cell(tmp_path_factory.mktemp("base"), BASE_SIZES)


# Sizes file

def test_sizes_are_read_in_nm(tmp_path):
    sizes = sopwise_cell.read_sizes(write_sizes(tmp_path / "sizes.yaml", BASE_SIZES))
    assert sizes == {"pull_down": (930, 150), "pull_up": (420, 170), "access": (420, 150), "clamp": (420, 150)}


def test_missing_sizes_file_is_refused(tmp_path):
    output = tmp_path / "devices.txt"
    assert sopwise_cell.main(["devices", str(tmp_path / "none.yaml"), str(output)]) == 1
    assert not output.exists()


def test_garbled_sizes_file_is_refused(tmp_path):
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text("cell: [pull_down: {w: 0.84\n")
    with pytest.raises(sopwise_cell.SizesError, match="not YAML"):
        sopwise_cell.read_sizes(sizes)


def test_sizes_without_a_device_are_refused(tmp_path):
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
    sizes = write_sizes(tmp_path / "sizes.yaml", BASE_SIZES)
    assert sopwise_cell.main(["draw", str(sizes), str(tmp_path / "nothing"), str(tmp_path / "cell.gds")]) == 1
    assert not (tmp_path / "cell.gds").exists()


def test_access_width_moves_the_drawn_access_devices(base_cell, tmp_path):
    wide = build_cell(tmp_path, dict(BASE_SIZES, access=(0.84, 0.15)))
    print("access gates:", gate_widths(base_cell, "access"), "then", gate_widths(wide, "access"))
    assert gate_widths(base_cell, "access") == [420, 420]
    assert gate_widths(wide, "access") == [840, 840]
    assert gate_widths(wide, "clamp") == [420, 420]


def test_storage_node_labels_sit_on_the_bitline_side(base_cell):
    layout = db.Layout()
    layout.read(str(base_cell))
    top = layout.cell(sopwise_cell.CELL)
    li = db.Region(top.begin_shapes_rec(layout.layer(*sopwise_cell.LI))).merged()
    labels = {shape.text.string: shape.text for shape in
              top.shapes(layout.layer(*sopwise_cell.LI_LABEL)).each(db.Shapes.STexts)}
    bitline = {shape.text.string: shape.text.x for shape in
               top.shapes(layout.layer(*sopwise_cell.MET1_PIN)).each(db.Shapes.STexts)}
    access = sorted((inst for inst in top.each_inst() if inst.cell.name.endswith("_access")),
                    key=lambda inst: inst.bbox().left)

    # Q beside BL, QB beside BLB
    for name, side, other in (("Q", access[0], access[1]), ("QB", access[1], access[0])):
        text = labels[name]
        net = li.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
        assert not (net & db.Region(side.bbox())).is_empty()
        assert (net & db.Region(other.bbox())).is_empty()
    assert (labels["Q"].x < labels["QB"].x) == (bitline["BL"] < bitline["BLB"])


# LEF

def test_lef_lists_ports_in_order_and_covers_the_size(base_cell, tmp_path):
    output = tmp_path / "cell.lef"
    assert sopwise_cell_lef.main([str(base_cell), "sopwise_cell", str(output)]) == 0
    text = output.read_text()
    assert text.startswith("# Generated by ")
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == ["BL", "BLB", "WL", "VCL", "VDD", "VSS"]
    box = db.Layout()
    box.read(str(base_cell))
    bbox = box.cell("sopwise_cell").dbbox()
    assert f"  SIZE {bbox.width():.3f} BY {bbox.height():.3f} ;" in text


def labelled_gds(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sopwise_cell")
    metal, pin = layout.layer(68, 20), layout.layer(68, 16)
    for index, (name, on_metal) in enumerate(labels):
        box = db.Box(index * 500, 0, index * 500 + 140, 2000)
        cell.shapes(metal).insert(box if on_metal else box.moved(0, 3000))
        cell.shapes(pin).insert(box)
        cell.shapes(pin).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("labels, complaint", [
    ([("BL", True), ("FOO", True)], "not a port"),
    ([("BL", True)], "no label for BLB"),
    ([(name, name != "VCL") for name in ("BL", "BLB", "WL", "VCL", "VDD", "VSS")], "on no met1"),
])
def test_lef_refuses_bad_labels(tmp_path, labels, complaint):
    with pytest.raises(sopwise_cell_lef.LefError, match=complaint):
        sopwise_cell_lef.abstract(labelled_gds(tmp_path / "cell.gds", labels), "sopwise_cell")


def test_lef_refuses_a_missing_layout(tmp_path):
    assert sopwise_cell_lef.main([str(tmp_path / "none.gds"), "sopwise_cell", str(tmp_path / "x.lef")]) == 1


# Tile

def test_tile_mirrors_across_every_shared_edge(base_cell):
    layout, top = sopwise_cell_tile.tile(base_cell, 2, 2)
    cell = layout.cell("sopwise_cell").bbox()
    assert top.bbox() == db.Box(0, 0, 2 * cell.width(), 2 * cell.height())

    # Mirror images across shared edges
    for layer in (sopwise_cell.DIFF, sopwise_cell.POLY, sopwise_cell.LI, sopwise_cell.MET1):
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        one = shapes & db.Region(cell)
        for mirror in (db.Trans(db.Trans.M90, 2 * cell.width(), 0), db.Trans(db.Trans.M0, 0, 2 * cell.height())):
            image = shapes & db.Region(cell.transformed(mirror))
            assert (one.transformed(mirror) ^ image).is_empty()
        assert (one.transformed(db.Trans(db.Trans.R180, 2 * cell.width(), 2 * cell.height()))
                ^ (shapes & db.Region(cell.moved(cell.width(), cell.height())))).is_empty()


def test_tile_refuses_a_cell_off_the_origin(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("sopwise_cell")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(-10, 0, 500, 500))
    layout.write(str(tmp_path / "cell.gds"))
    with pytest.raises(ValueError, match="origin"):
        sopwise_cell_tile.tile(tmp_path / "cell.gds", 2, 2)


# DRC check

def spaced_gds(path, space):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    metal = layout.layer(68, 20)
    cell.shapes(metal).insert(db.Box(0, 0, 300, 300))
    cell.shapes(metal).insert(db.Box(300 + space, 0, 600 + space, 300))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("space, expected", [(140, 0), (135, 1)])
def test_drc_check_at_the_met1_space_limit(tmp_path, space, expected):
    gds = spaced_gds(tmp_path / "pair.gds", space)
    assert check_drc.main([str(gds), "pair", str(tmp_path / "drc")]) == expected


def test_drc_check_fails_on_a_missing_layout(tmp_path):
    assert check_drc.main([str(tmp_path / "none.gds"), "pair", str(tmp_path / "drc")]) == 2


def test_drc_check_fails_when_a_tool_is_missing(tmp_path, monkeypatch):
    gds = spaced_gds(tmp_path / "pair.gds", 140)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert check_drc.main([str(gds), "pair", str(tmp_path / "drc")]) == 2


def test_drc_report_counts_by_rule(tmp_path):
    report = tmp_path / "report.lyrdb"
    item = "<item><category>'m1.2'</category><values><value>box: (0,0;1,1)</value></values></item>"
    report.write_text(f"<report-database><items>{item}{item}</items></report-database>")
    assert check_drc.read_report(report) == [("m1.2", 2)]


@pytest.mark.parametrize("text", ["<report-database><items><item>", "<other/>", ""])
def test_garbled_drc_report_fails(tmp_path, text):
    report = tmp_path / "report.lyrdb"
    report.write_text(text)
    with pytest.raises(check_drc.CheckError):
        check_drc.read_report(report)


@pytest.mark.parametrize("text", [
    "STYLE drc(full)\nMARKS 0\n",
    "STYLE drc(fast)\nMARKS 0\nCHECK FINISHED\n",
    "STYLE drc(full)\nCHECK FINISHED\n",
    "STYLE drc(full)\nMARK 0 0 1 1 why\nMARKS 2\nCHECK FINISHED\n",
])
def test_incomplete_magic_output_fails(tmp_path, text):
    with pytest.raises(check_drc.CheckError):
        check_drc.read_marks(text, tmp_path / "magic.log")


def test_magic_marks_count_by_reason(tmp_path):
    text = "STYLE drc(full)\nMARK 0 0 1 1 a (x.1)\nMARK 1 1 2 2 a (x.1)\nMARK 0 0 1 1 b\nMARKS 3\nCHECK FINISHED\n"
    assert check_drc.read_marks(text, tmp_path / "magic.log") == [("a (x.1)", 2), ("b", 1)]
