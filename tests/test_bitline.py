# Bitline capacitance against hand calculations
import math
from pathlib import Path

import pytest

from sopwise import bitline
from sopwise.cellsize import netlist_cell
from sopwise.ngspice import RunError
from sopwise.sizes import read_cell_sizes
from sopwise.spec import read_spec

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "column16.yaml"

# Bin of a 0.42/0.15 um nfet_01v8 at tt
# Copied from libs.tech/combined/continuous/models_fet.spice, model card
# nshort_model.48 (L 0.15 to 0.18 um, W 0.42 to 0.55 um) inside the
# subcircuit sky130_fd_pr__nfet_01v8. The card gives only the source-side
# junction values, and BSIM4 takes every drain-side value (cjd, mjd, pbd,
# cjswd, ...) from its source-side one. At tt sw_func_nsd_pw_cj and
# sw_func_tox_lv_ratio are exactly 1 (parameters_fet_tt.spice and
# models_global.spice), so the card's expressions reduce to the numbers below.
CJ = 1.35e-3  # F/m2, cjs = sw_nsd_pw_cj
MJ = 0.44  # mjs
PB = 0.729  # V, pbs
CJSW = 3.67354204e-11  # F/m, cjsws
MJSW = 9e-4  # mjsws
PBSW = 0.2  # V, pbsws
CJSWG = 2.38232788e-10  # F/m, cjswgs
MJSWG = 0.8  # mjswgs
PBSWG = 0.95578  # V, pbswgs
CGDO = 2.449068e-10  # F/m, cgdo and cgso
CGDL = 0.0  # F/m, cgdl and cgsl
CF = 1.4067e-12  # F/m, cf

# Junction geometry of the xschem symbol for nf=1, in m and m2
# dwc = 0 and dwj takes it, so the junction and overlap widths are W.
WIDTH = 0.42e-6
AREA = WIDTH * 0.29e-6
PERIMETER = 2 * (WIDTH + 0.29e-6)
FEMTO = 1e-15


def junction(voltage, width=WIDTH, area=AREA, perimeter=PERIMETER):
    """Return the reverse-biased junction capacitance of one drain or source in F.

    With perMod = 1 the given perimeter includes the gate edge, so BSIM4
    takes W off it for the sidewall and gives the gate edge its own term.
    """
    return (CJ * area / (1 + voltage / PB) ** MJ
            + CJSW * (perimeter - width) / (1 + voltage / PBSW) ** MJSW
            + CJSWG * width / (1 + voltage / PBSWG) ** MJSWG)


def overlap(width=WIDTH):
    """Return the overlap and fringe capacitance of one gate edge in F.

    Under capMod = 2 the bias-dependent overlap scales with cgdl, which is
    0 here, so an off device keeps (cgdo + cf) * W.
    """
    return (CGDO + CGDL + CF) * width


@pytest.fixture(scope="module")
def typical():
    corners = {corner.name: corner for corner in read_spec(ROOT / "specs" / "column16.yaml").corners}
    corner = corners["tt"]
    assert (corner.vdd, corner.temp) == (1.8, 27)
    return corner


def test_device_capacitance_hand_value(tmp_path, typical):
    print("devices of one row on BL at tt, 27 C, 1.8 V against the model's own parameters, with the access "
          "device and clamp at 0.42/0.15 um, the bin the constants come from")
    # the committed cell's access device and clamp lie in another bin, so this
    # cell takes the committed sizes with those two at the bin's size
    sizes = dict(read_cell_sizes(SIZES), access=(0.42, 0.15), clamp=(0.42, 0.15))
    netlist = netlist_cell(sizes, tmp_path / "schematic")

    # add the access drain and the clamp source, both at VDD over VSS
    # Left out: the temperature terms (tnom is 30 C, so tcj and tpb move the
    # figure by about 0.03 %) and the intrinsic charge of the off devices.
    hand = 2 * (junction(typical.vdd) + overlap()) / FEMTO
    measured = bitline.device_capacitance(netlist, typical, tmp_path / "run") / FEMTO
    print(f"hand {hand:.5f} fF, ngspice {measured:.5f} fF, {100 * (measured / hand - 1):+.3f} %")

    # compare within 0.028 fF, 5 % of the hand value
    assert measured == pytest.approx(hand, abs=0.028)


def test_planted_capacitor_is_measured(tmp_path, typical):
    print("a stand-in cell with 1 fF on BL reads 1 fF")
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt sopwise_cell BL BLB WL VCL VDD VSS\n"
                    "rq Q VDD 1k\nrqb QB VSS 1k\ncbl BL VSS 1f\ncblb BLB VSS 1f\n.ends\n")
    measured = bitline.device_capacitance(cell, typical, tmp_path / "run") / FEMTO
    assert measured == pytest.approx(1.0, abs=0.001)


@pytest.mark.parametrize("case, words", [
    ("missing netlist", "exited"),
    ("no cell in the netlist", "exited"),
    ("cell that loses Q", "did not hold Q high"),
])
def test_failed_run_raises(tmp_path, typical, case, words):
    print(f"a {case} must raise RunError")
    cell = tmp_path / "cell.spice"
    if case == "no cell in the netlist":
        cell.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    elif case == "cell that loses Q":
        cell.write_text(".subckt sopwise_cell BL BLB WL VCL VDD VSS\n"
                        "rq Q VSS 1k\nrqb QB VDD 1k\ncbl BL VSS 1f\n.ends\n")
    with pytest.raises(RunError, match=words):
        bitline.device_capacitance(cell, typical, tmp_path / "run")


def test_wire_hand_value():
    print("a 10 um met1 bitline between two grounded met1 neighbours at 0.14 um")
    # area      25.78 * 0.14                                      =   3.6092 aF/um
    # fringe    2 * 40.57 * 2/pi * atan(0.02 * 25.78 * 0.14)      =   3.7222 aF/um
    # sidewall  2 * 44 / (0.14 + 0.25)                            = 225.6410 aF/um
    # 10 um * 232.9724 aF/um                                      = 2329.72 aF
    fringe = 2 * 40.57 * 2 / math.pi * math.atan(0.02 * 25.78 * 0.14)
    assert fringe == pytest.approx(3.7222, abs=1e-4)
    assert bitline.wire_capacitance(10.0) / FEMTO == pytest.approx(2.32972, abs=1e-5)
    twice = 2 * bitline.wire_capacitance(10.0) / FEMTO
    assert bitline.wire_capacitance(20.0) / FEMTO == pytest.approx(twice, abs=1e-6)


def test_row_adds_device_and_wire():
    print("per row: 0.556 fF of devices and 5.235 um of wire, in fF")
    row = bitline.row_figures(0.556e-15, 5.235)
    # 5.235 um * 232.9724 aF/um = 1219.61 aF
    assert row["device_ff"] == pytest.approx(0.556, abs=1e-6)
    assert row["wire_ff"] == pytest.approx(1.21961, abs=1e-5)
    assert row["total_ff"] == pytest.approx(0.556 + 1.21961, abs=1e-5)


@pytest.mark.parametrize("order", [("tt", "sf"), ("sf", "tt")])
def test_every_corner_keeps_its_own_figure(tmp_path, monkeypatch, order):
    print(f"runs at two corners keep their own figures, corners in the order {order}")
    from sopwise.ngspice import Corner
    corners = {"tt": Corner("tt", "tt", 1.8, 27), "sf": Corner("sf", "sf", 1.62, -40)}
    device = {"tt": 0.556e-15, "sf": 0.481e-15}
    monkeypatch.setattr(bitline, "run_decks", lambda jobs: [
        {bitline.STORED_FIGURE: job["corner"].vdd, bitline.DEVICE_FIGURE: device[job["corner"].name]}
        for job in jobs])
    rows = bitline.per_row_all("cell.spice", [corners[name] for name in order], tmp_path, 5.235)
    assert rows["tt"]["device_ff"] == pytest.approx(0.556, abs=1e-6)
    assert rows["sf"]["device_ff"] == pytest.approx(0.481, abs=1e-6)
