# Tests of the device box measurement

import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import device_boxes  # noqa: E402
import sopwise_cell  # noqa: E402
from sopwise import kit  # noqa: E402

# Synthetic devices in nm, each shape as layer, box and child-cell flag
# The whole boxes are 0.84, 0.72, 0.20 and 0.30 um2 and the core boxes 0.50,
# 0.20, 0.20 and 0.12 um2. Each tap is 0.15 um2 whole and 0.08 um2 core.
SYNTHETIC = {
    "pull_down": [(kit.DIFF, (0, 0, 500, 1000), False), (kit.NSDM, (-100, -100, 600, 1100), False)],
    "pull_up": [(kit.DIFF, (0, 0, 500, 400), False), (kit.NWELL, (-200, -200, 700, 600), True)],
    "access": [(kit.DIFF, (0, 0, 400, 300), False), (kit.POLY, (150, -100, 250, 400), False)],
    "clamp": [(kit.DIFF, (0, 0, 400, 300), False), (kit.PSDM, (-100, -100, 500, 400), False)],
    "ptap": [(kit.TAP, (0, 0, 200, 400), False), (kit.PSDM, (-50, -50, 250, 450), False)],
    "ntap": [(kit.TAP, (0, 0, 400, 200), False), (kit.LICON, (100, 50, 300, 150), False),
             (kit.NSDM, (-50, -50, 450, 250), False)],
}

# Sums by hand, two of each transistor and one of each tap
TRANSISTOR_BOX = 2 * (0.84 + 0.72 + 0.20 + 0.30)
TRANSISTOR_CORE = 2 * (0.50 + 0.20 + 0.20 + 0.12)
TAP_BOX = 0.15 + 0.15
TAP_CORE = 0.08 + 0.08


def write_device(path, name, shapes):
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    cell = layout.create_cell(name)
    child = None
    for layer, box, in_child in shapes:
        if in_child and child is None:
            child = layout.create_cell(name + "_part")
            cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
        (child if in_child else cell).shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))


@pytest.fixture
def folder(tmp_path):
    print(f"writing synthetic devices in {tmp_path}")
    for role, shapes in SYNTHETIC.items():
        name = device_boxes.device_name(role)
        write_device(tmp_path / f"{name}.gds", name, shapes)
    return tmp_path


def test_synthetic_sums(folder, capsys):
    print("the sums of synthetic boxes equal the hand sums")
    transistors, taps = device_boxes.measure_all(folder)
    sums = [device_boxes.total(group, which) for group in (transistors, taps) for which in ("box", "core")]
    print("sums:", sums)
    assert sums == pytest.approx([TRANSISTOR_BOX, TRANSISTOR_CORE, TAP_BOX, TAP_CORE], abs=1e-9)

    # Check the printed table
    assert device_boxes.main([str(folder)]) == 0
    text = capsys.readouterr().out
    assert "pull_down      2    0.700  1.200   0.8400    0.500  1.000   0.5000" in text
    assert f"sum over 8 transistors: box {TRANSISTOR_BOX:.4f} um2, core {TRANSISTOR_CORE:.4f} um2" in text
    assert f"sum over 2 taps: box {TAP_BOX:.4f} um2, core {TAP_CORE:.4f} um2" in text


def garble(folder, role, how):
    """Break one device file of the folder in one way."""
    name = device_boxes.device_name(role)
    file = folder / f"{name}.gds"
    if how == "missing":
        file.unlink()
    elif how == "unreadable":
        file.write_bytes(b"not a stream file\n")
    elif how == "other cell":
        write_device(file, "other", SYNTHETIC[role])
    elif how == "empty":
        write_device(file, name, [])
    elif how == "implant only":
        write_device(file, name, [(kit.NSDM, (0, 0, 500, 500), False)])


@pytest.mark.parametrize("how, complaint", [
    ("missing", "missing file"),
    ("unreadable", "cannot read"),
    ("other cell", "holds no cell sopwise_cell_clamp"),
    ("empty", "is empty"),
    ("implant only", "no diffusion, poly or contacts"),
])
def test_broken_device_fails(folder, capsys, how, complaint):
    print(f"a device file that is {how} must fail with '{complaint}'")
    garble(folder, "clamp", how)
    assert device_boxes.main([str(folder)]) == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert len(errors) == 1 and complaint in errors[0]


def test_missing_folder_fails(tmp_path, capsys):
    print("a missing device folder must fail")
    assert device_boxes.main([str(tmp_path / "none")]) == 1
    assert "missing device folder" in capsys.readouterr().err


def test_placed_boxes_are_counted_once(folder, capsys):
    print("overlapping placed boxes are counted once")
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    top = layout.create_cell(device_boxes.CELL)
    part = layout.create_cell("part")
    part.shapes(layout.layer(*kit.DIFF)).insert(db.Box(0, 0, 500, 500))
    top.shapes(layout.layer(*kit.MET1)).insert(db.Box(0, 0, 2000, 1000))
    for x in (0, 250):
        top.insert(db.CellInstArray(part.cell_index(), db.Trans(x, 0)))
    layout.write(str(folder / "cell.gds"))

    # Count overlapping boxes once
    assert device_boxes.main([str(folder), "--placed", str(folder / "cell.gds")]) == 0
    assert "cover 0.3750 um2, outside them 1.6250 um2" in capsys.readouterr().out
    assert device_boxes.main([str(folder), "--placed", str(folder / "none.gds")]) == 1


def test_generated_nfet_diffusion_by_hand(tmp_path):
    print("the generated 0.42/0.15 um nfet diffusion matches the hand figure")
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text("cell:\n  pull_down: {w: 0.93, l: 0.15}\n  pull_up: {w: 0.42, l: 0.17}\n"
                     "  access: {w: 0.42, l: 0.15}\n  clamp: {w: 0.42, l: 0.15}\n")

    # Build the devices as make does
    listing = tmp_path / "devices.txt"
    assert sopwise_cell.main(["devices", str(sizes), str(listing)]) == 0
    environment = dict(os.environ, LAYOUT_DEVICE_LIST=str(listing), LAYOUT_DEVICE_DIR=str(tmp_path))
    print(f"generating the cell's devices in {tmp_path}")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.kit_file(kit.MAGIC_RC)),
                          str(ROOT / "layout/devices.tcl")],
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, env=environment)
    assert run.returncode == 0, run.stdout + run.stderr
    assert device_boxes.main([str(tmp_path)]) == 0
    name = device_boxes.device_name("access")
    _, cell = device_boxes.read_cell(tmp_path / f"{name}.gds", name)
    diffusion = device_boxes.layer_box(cell, [kit.DIFF])

    # Compare with the hand figure
    # The generator's GDS shows each licon 0.17 um wide (kit.CONTACT), 0.06 um
    # from the gate, with the diffusion 0.06 um past it. The diffusion is then
    # W tall and 0.15 + 2 * (0.06 + 0.17 + 0.06) = 0.73 um wide.
    gate_to_contact, diffusion_past_contact = 60, 60
    width = 150 + 2 * (gate_to_contact + kit.CONTACT + diffusion_past_contact)
    print(f"access diffusion {diffusion.width()} x {diffusion.height()} nm, by hand {width} x 420 nm")
    assert (diffusion.width(), diffusion.height()) == (width, 420)
