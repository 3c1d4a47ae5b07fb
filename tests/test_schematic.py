# Sizes reader and schematic writer
import subprocess
import sys
from pathlib import Path

import pytest

from sopwise.schematic import cell_schematic, cell_symbol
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


def test_committed_schematic_matches_sizes(tmp_path):
    print("the committed schematic and symbol are those typed out from the committed sizes")
    subprocess.run([sys.executable, "-m", "sopwise.schematic", "--sizes", "sizes/column16.yaml",
                    "--out", str(tmp_path)], cwd=ROOT, check=True)
    for name in ("sopwise_cell.sch", "sopwise_cell.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_symbol_keeps_port_order():
    print("the symbol lists the ports in their order")
    text = cell_symbol("test")
    names = [line.split("name=")[1].split()[0] for line in text.splitlines() if "name=" in line and "dir=" in line]
    assert names == ["BL", "BLB", "WL", "VCL", "VDD", "VSS"]
