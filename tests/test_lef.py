# LEF writer tests on a synthetic block

import pathlib
import sys

import klayout.db as db
import pytest

from sopwise import kit

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import lef  # noqa: E402

TOP = "block"
PORTS = [("A", "INPUT", "SIGNAL"), ("B", "OUTPUT", "SIGNAL"), ("C", "INOUT", "SIGNAL")]

# Pins by layer in nm: label, box
PINS = {
    "li1": [("A", (0, 0, 170, 1000))],
    "met1": [("B", (1000, 0, 1140, 3000))],
    "met2": [("C", (0, 2500, 3000, 2800))],
}

# Shapes on no pin, in nm. The li1 box under the met1 pin and the met2 box over
# the li1 pin sit where a pin of another layer is, and the met1 box of the
# subcell is placed at (2000, 500).
OBSTRUCTIONS = {
    "li1": [(500, 200, 670, 800), (1000, 100, 1140, 900)],
    "met1": [(1500, 0, 1640, 1500)],
    "met2": [(0, 0, 170, 1000), (0, 3000, 3000, 3280)],
}
SUBCELL_MET1 = (0, 0, 300, 200)
SUBCELL_AT = (2000, 500)

# The same obstructions as the LEF gives them, in um
OBS_UM = {
    "li1": {("0.500", "0.200", "0.670", "0.800"), ("1.000", "0.100", "1.140", "0.900")},
    "met1": {("1.500", "0.000", "1.640", "1.500"), ("2.000", "0.500", "2.300", "0.700")},
    "met2": {("0.000", "0.000", "0.170", "1.000"), ("0.000", "3.000", "3.000", "3.280")},
}
PINS_UM = {
    "A": {("li1", ("0.000", "0.000", "0.170", "1.000"))},
    "B": {("met1", ("1.000", "0.000", "1.140", "3.000"))},
    "C": {("met2", ("0.000", "2.500", "3.000", "2.800"))},
}


def write_block(path, dbu=kit.DBU_UM, obstructions=OBSTRUCTIONS, subcell=True):
    """Write the synthetic block: pins with their labels and pin boxes, and shapes on no pin."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(TOP)
    layers = {name: (layout.layer(*drawing), layout.layer(*pin)) for name, drawing, pin in kit.LEF_METALS}
    for name, pins in PINS.items():
        drawing, pin = layers[name]
        for label, box in pins:
            top.shapes(drawing).insert(db.Box(*box))
            top.shapes(pin).insert(db.Box(*box))
            center = db.Box(*box).center()
            top.shapes(pin).insert(db.Text(label, db.Trans(center.x, center.y)))
    for name, boxes in obstructions.items():
        for box in boxes:
            top.shapes(layers[name][0]).insert(db.Box(*box))
    if subcell:
        sub = layout.create_cell("sub")
        sub.shapes(layers["met1"][0]).insert(db.Box(*SUBCELL_MET1))
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans(*SUBCELL_AT)))
    layout.write(str(path))
    return path


def lef_sections(text):
    """Return ({pin: {(layer, rect)}}, {layer: {rect}}) from the PIN and OBS sections of a LEF."""
    pins, obstructions = {}, {}
    section, layer = None, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("  PIN "):
            section = ("pin", words[1])
            pins[words[1]] = set()
        elif line == "  OBS":
            section = ("obs", None)
        elif line == "  END" or line.startswith("  END "):
            section = None
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            assert section is not None, f"RECT outside a PIN or OBS: {line}"
            assert words[-1] == ";", line
            rect = tuple(words[1:5])
            if section[0] == "pin":
                pins[section[1]].add((layer, rect))
            else:
                obstructions.setdefault(layer, set()).add(rect)
    return pins, obstructions


def test_obstructions_in_nm(tmp_path):
    print("every shape on no pin is an obstruction on its own layer, subcell shapes included, in nm")
    gds = write_block(tmp_path / "block.gds")
    box, pins, obstructions = lef.abstract(gds, TOP, PORTS)
    assert box == db.Box(0, 0, 3000, 3280)
    found = {name: [(rect.left, rect.bottom, rect.right, rect.top) for rect in rects]
             for name, rects in obstructions}
    expected = {name: sorted(boxes, key=lambda b: (b[1], b[0], b[3], b[2])) for name, boxes in OBSTRUCTIONS.items()}
    expected["met1"] = sorted(expected["met1"] + [(2000, 500, 2300, 700)], key=lambda b: (b[1], b[0], b[3], b[2]))
    assert found == expected
    assert [name for name, _ in obstructions] == ["li1", "met1", "met2"]
    assert {port: [(name, [(r.left, r.bottom, r.right, r.top) for r in rects]) for name, rects in shapes]
            for port, shapes in pins.items()} == {
        "A": [("li1", [(0, 0, 170, 1000)])], "B": [("met1", [(1000, 0, 1140, 3000)])],
        "C": [("met2", [(0, 2500, 3000, 2800)])]}


def test_lef_obstructions_in_um(tmp_path):
    print("the LEF puts every shape on no pin under OBS on its own layer in um, and every pin under PIN")
    gds = write_block(tmp_path / "block.gds")
    box, pins, obstructions = lef.abstract(gds, TOP, PORTS)
    text = lef.lef_text(TOP, gds, PORTS, box, pins, obstructions)
    assert "  SIZE 3.000 BY 3.280 ;" in text
    found_pins, found_obs = lef_sections(text)
    for layer, rects in sorted(found_obs.items()):
        print(f"OBS {layer}: {sorted(rects)}")
    assert found_obs == OBS_UM
    assert found_pins == PINS_UM

    # a pin box must never be listed as an obstruction on its own layer
    for shapes in found_pins.values():
        for layer, rect in shapes:
            assert rect not in found_obs.get(layer, set())


def test_lef_without_obstructions_has_an_empty_obs(tmp_path):
    print("a block with pins alone has an OBS section with no layer")
    gds = write_block(tmp_path / "block.gds", obstructions={}, subcell=False)
    box, pins, obstructions = lef.abstract(gds, TOP, PORTS)
    assert obstructions == []
    _, found_obs = lef_sections(lef.lef_text(TOP, gds, PORTS, box, pins, obstructions))
    assert found_obs == {}


def test_lef_command_writes_the_obstructions(tmp_path, capsys):
    print("lef.py writes the same OBS from a GDS and a netlist on its command line")
    gds = write_block(tmp_path / "block.gds")
    netlist = tmp_path / "block.spice"
    netlist.write_text(f".subckt {TOP} A B C\n*.PININFO A:I B:O C:B\n.ends\n")
    output = tmp_path / "out" / "block.lef"
    assert lef.main([str(gds), str(netlist), TOP, str(output)]) == 0
    assert "3.000 x 3.280 um" in capsys.readouterr().out
    found_pins, found_obs = lef_sections(output.read_text())
    assert found_obs == OBS_UM
    assert found_pins == PINS_UM


@pytest.mark.parametrize("case, complaint", [
    ("missing", "missing file"),
    ("garbled", "cannot read"),
    ("empty", "cannot read"),
    ("no top cell", "holds no cell block"),
    ("database unit", "database unit"),
])
def test_bad_layout_fails(tmp_path, capsys, case, complaint):
    print(f"a {case} GDS must fail with '{complaint}'")
    gds = tmp_path / "block.gds"
    if case == "garbled":
        gds.write_bytes(b"this is not a GDS stream\n" * 20)
    elif case == "empty":
        gds.write_bytes(b"")
    elif case == "no top cell":
        layout = db.Layout()
        layout.dbu = kit.DBU_UM
        layout.create_cell("other").shapes(layout.layer(*kit.MET1)).insert(db.Box(0, 0, 100, 100))
        layout.write(str(gds))
    elif case == "database unit":
        write_block(gds, dbu=kit.DBU_UM / 2)
    with pytest.raises(lef.LefError, match=complaint):
        lef.abstract(gds, TOP, PORTS)

    # the command fails with one message and writes nothing
    netlist = tmp_path / "block.spice"
    netlist.write_text(f".subckt {TOP} A B C\n*.PININFO A:I B:O C:B\n.ends\n")
    output = tmp_path / "block.lef"
    assert lef.main([str(gds), str(netlist), TOP, str(output)]) == 1
    assert complaint in capsys.readouterr().err
    assert not output.exists()
