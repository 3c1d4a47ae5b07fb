# Sizes reader and schematic writer
import subprocess
import sys
from pathlib import Path

import pytest

from sopwise.schematic import BLOCKS, cell_schematic, cell_symbol, tile_net, tile_ports, tile_schematic
from sopwise.sizes import SizesError, read_cell_sizes

ROOT = Path(__file__).resolve().parents[1]
GOOD = """cell:
  pull_down: {w: 0.84, l: 0.15}
  pull_up: {w: 0.42, l: 0.17}
  access: {w: 0.42, l: 0.15}
  clamp: {w: 0.5, l: 0.15}
"""


def write(tmp_path, text):
    path = tmp_path / "sizes.yaml"
    path.write_text(text)
    return path


def test_reads_good_sizes(tmp_path):
    print("reading a good sizes file")
    sizes = read_cell_sizes(write(tmp_path, GOOD))
    assert sizes["pull_up"] == (0.42, 0.17)
    assert sizes["clamp"] == (0.5, 0.15)


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("  pull_up: {w: 0.42, l: 0.17}\n", ""), "misses"),
    (GOOD + "  spare: {w: 1, l: 1}\n", "unknown"),
    (GOOD.replace("w: 0.84", "w: 0.41"), "outside"),
    (GOOD.replace("l: 0.17", "l: 0.145"), "outside"),
    (GOOD.replace("w: 0.84", "w: 0.843"), "grid"),
    (GOOD.replace("w: 0.84", "w: wide"), "number"),
    (GOOD.replace("{w: 0.84, l: 0.15}", "{w: 0.84}"), "exactly"),
    ("cell: [1, 2\n", "not YAML"),
    ("design: column16\n", "no cell"),
])
def test_refuses_bad_sizes(tmp_path, text, words):
    print(f"a bad sizes file must fail with '{words}'")
    with pytest.raises(SizesError, match=words):
        read_cell_sizes(write(tmp_path, text))


def test_refuses_missing_file(tmp_path):
    print("a missing sizes file must fail")
    with pytest.raises(SizesError, match="no sizes file"):
        read_cell_sizes(tmp_path / "absent.yaml")


def test_sizes_reach_the_schematic():
    print("a changed access width changes the schematic")
    sizes = {"pull_down": (0.84, 0.15), "pull_up": (0.42, 0.17), "access": (0.42, 0.15), "clamp": (0.42, 0.15)}
    text = cell_schematic(sizes, "test")
    assert text.count("W=0.42") == 6 and text.count("W=0.84") == 2
    wider = cell_schematic(dict(sizes, access=(1.0, 0.15)), "test")
    assert wider.count("W=1\n") == 2


def test_committed_schematics_match_sizes(tmp_path):
    print("every committed schematic and symbol is the one typed out from the committed sizes")
    subprocess.run([sys.executable, "-m", "sopwise.schematic", "--sizes", "sizes/column16.yaml",
                    "--out", str(tmp_path)], cwd=ROOT, check=True)
    for block in BLOCKS:
        for name in (f"{block}.sch", f"{block}.sym"):
            assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_tile_repeats_the_cell_nine_times():
    print("the tile has nine cell instances, no m=, each on its row's word line and its column's bitlines")
    text = tile_schematic(None, "test")
    instances = [line for line in text.splitlines() if line.startswith("C {sopwise_cell.sym}")]
    assert len(instances) == 9
    assert "m=" not in text.replace("sym}", "")
    labels = [line.split("lab=")[1].rstrip("}") for line in text.splitlines() if "lab_pin.sym" in line]
    assert labels[:6] == ["BL0", "BLB0", "WL0", "VCL0", "VDD", "VSS"]
    assert labels[-6:] == ["BL2", "BLB2", "WL2", "VCL2", "VDD", "VSS"]


@pytest.mark.parametrize("row, column, port, net", [
    (2, 1, "BL", "BL1"), (1, 2, "BLB", "BLB2"), (2, 0, "WL", "WL2"), (0, 2, "WL", "WL0"),
    (1, 1, "VCL", "VCL1"), (2, 2, "VDD", "VDD"),
])
def test_tile_nets(row, column, port, net):
    print(f"row {row}, column {column}: {port} is {net}")
    assert tile_net(row, column, port) == net


def test_tile_net_refuses_an_unknown_port():
    print("a port the cell does not have must fail")
    with pytest.raises(ValueError, match="no port"):
        tile_net(0, 0, "Q")


def test_tile_ports_cover_every_net():
    print("the tile's ports are the nets of its nine cells")
    nets = {tile_net(row, column, port) for row in range(3) for column in range(3)
            for port in ("BL", "BLB", "WL", "VCL", "VDD", "VSS")}
    assert {name for name, _ in tile_ports()} == nets


def test_symbol_keeps_port_order():
    print("the symbol lists the ports in their order")
    text = cell_symbol("test")
    names = [line.split("name=")[1].split()[0] for line in text.splitlines() if "name=" in line and "dir=" in line]
    assert names == ["BL", "BLB", "WL", "VCL", "VDD", "VSS"]
