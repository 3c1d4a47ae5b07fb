# Cell sizing equations against hand calculations
import pytest

from sopwise import cellsize, kit
from sopwise.cellsize import ROW_PITCH_FIXED, SizingError, beta_ratio, equation_sizes, pull_up_ratio, row_pitch
from sopwise.ngspice import Corner, RunError, run_deck, run_decks

TT = Corner("tt", "tt", 1.8, 27)

# Drain currents of the reference devices at VGS = VDD and 10 mV either side,
# with VDS = VDD, and the model's threshold at VGS = VDD from the same sweep,
# a second way to the figures of the operating point deck
STEP = 0.01
SWEEP_DECK = """* sopwise drain current of the reference devices about VGS = VDD
xn dn gn 0 0 {nfet} W={width} L={length} nf=1
xp dp gp vdd vdd {pfet} W={width} L={length} nf=1
vdd vdd 0 {vdd}
vdn vdd dn 0
vdp dp 0 0
vgn gn 0 {vdd}
vgp gp 0 0
.control
save all @m.xn.m{nfet}[vth] @m.xp.m{pfet}[vth]
dc vgn {low} {high} {step}
let slope = (i(vdn)[2] - i(vdn)[0]) / (2 * {step})
let threshold = @m.xn.m{nfet}[vth][1]
echo "sweep_gmn = $&slope"
echo "sweep_vthn = $&threshold"
dc vgp {step} {back} {back}
let slope = (i(vdp)[2] - i(vdp)[0]) / (2 * {step})
let threshold = @m.xp.m{pfet}[vth][1]
echo "sweep_gmp = $&slope"
echo "sweep_vthp = $&threshold"
.endc
.end
"""


def test_beta_ratio_hand_value():
    print("beta ratio at 1.8 V, Vtn 0.5 V, read bump of a quarter of Vtn")
    # (1.8 - 0.125 - 0.5)^2 / (2 ((1.8 - 0.5) 0.125 - 0.125^2 / 2)) = 1.380625 / 0.309375
    assert beta_ratio(1.8, 0.5) == pytest.approx(4.462626, rel=1e-5)
    # half of Vtn: 1.1025 / 0.5875
    assert beta_ratio(1.8, 0.5, bump=0.5) == pytest.approx(1.876596, rel=1e-5)


def test_pull_up_ratio_hand_value():
    print("pull-up ratio at 1.8 V, Vtn 0.5 V, |Vtp| 0.6 V, kn/kp 3.75")
    # 2 * 3.75 * ((1.8 - 0.5) 0.5 - 0.5^2 / 2) / (1.8 - 0.6)^2 = 7.5 * 0.525 / 1.44
    assert pull_up_ratio(1.8, 0.5, 0.6, 300e-6, 80e-6) == pytest.approx(2.734375, rel=1e-9)


def corner_point(vdd, vthn, vthp, kn, kp):
    return {"vdd": vdd, "vthn": vthn, "vthp": vthp, "kn": kn, "kp": kp}


@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_worst_corner_is_taken_in_either_order(order):
    print(f"corners in the order {order}")
    points = {
        # a low threshold needs the larger beta ratio and allows the smaller pull-up ratio
        "weak": corner_point(1.8, 0.5, 0.6, 100e-6, 80e-6),
        "strong": corner_point(1.8, 0.7, 0.6, 300e-6, 40e-6),
    }
    ordered = {name: points[name] for name in order}
    sizes, beta, ratio = equation_sizes(ordered)
    assert beta == pytest.approx(beta_ratio(1.8, 0.5))
    assert ratio == pytest.approx(pull_up_ratio(1.8, 0.5, 0.6, 100e-6, 80e-6))
    # 4.4626 times the 0.42 um access width is 1.874 um, rounded up
    assert sizes["pull_down"][0] == pytest.approx(1.88)


@pytest.mark.parametrize("vthn, width", [(0.415, 2.5), (0.414, None), (0.4, None)])
def test_sizer_keeps_to_the_drawable_width(vthn, width):
    print(f"Vtn {vthn} V: a pull-down the layout cannot draw is refused")
    # 0.42 um times the beta ratio: 2.4925 um at 0.415 V, 2.5012 um at 0.414 V, 2.629 um at 0.4 V
    points = {"tt": corner_point(1.8, vthn, 0.6, 100e-6, 80e-6)}
    if width is None:
        with pytest.raises(SizingError, match="outside the drawable 0.42 to 2.5 um"):
            equation_sizes(points)
    else:
        assert equation_sizes(points)[0]["pull_down"][0] == pytest.approx(width)


def test_weak_write_lengthens_the_pull_up():
    print("a pull-up ratio below one lengthens the pull-up")
    points = {"fs": corner_point(1.62, 0.8, 0.3, 70e-6, 30e-6)}
    sizes, _beta, ratio = equation_sizes(points)
    assert ratio < 1
    width, length = sizes["pull_up"]
    assert width == pytest.approx(0.42)
    assert (width / length) <= ratio * 0.42 / 0.15 + 1e-9


def test_pull_down_never_below_least_width():
    print("a beta ratio below one keeps the pull-down at the least width")
    # a made-up threshold of 1.1 V: 0.180625 / 0.309375 = 0.584
    sizes, beta, _ratio = equation_sizes({"tt": corner_point(1.8, 1.1, 0.68, 72e-6, 34e-6)})
    assert beta == pytest.approx(0.583838, rel=1e-5)
    assert beta < 1
    assert sizes["pull_down"][0] == pytest.approx(0.42)


def test_row_pitch_matches_the_drawn_cell():
    print("the row pitch estimate at the committed sizes is the height of the committed abstract")
    from pathlib import Path
    from sopwise.sizes import read_cell_sizes
    sizes = read_cell_sizes("sizes/column16.yaml")
    size_line = next(line for line in Path("lef/sopwise_cell.lef").read_text().splitlines()
                     if line.strip().startswith("SIZE "))
    height = float(size_line.split()[3])
    assert row_pitch(sizes) == pytest.approx(height, abs=1e-6)


def test_row_pitch_grows_with_the_stacked_widths():
    print("a 0.1 um wider pull-down adds 0.1 um to the row pitch")
    sizes = {"clamp": (0.42, 0.15), "access": (0.42, 0.15), "pull_down": (1.0, 0.15), "pull_up": (0.42, 0.17)}
    assert row_pitch(sizes) == pytest.approx(ROW_PITCH_FIXED + 2.26)
    wider = dict(sizes, pull_down=(1.1, 0.15))
    assert row_pitch(wider) - row_pitch(sizes) == pytest.approx(0.1)


def sweep_deck(corner):
    """Return the drain-current deck of the reference devices at a corner."""
    return SWEEP_DECK.format(nfet=kit.model_name(kit.NFET), pfet=kit.model_name(kit.PFET),
                             width=cellsize.REFERENCE_WIDTH, length=cellsize.REFERENCE_LENGTH, vdd=f"{corner.vdd:g}",
                             low=f"{corner.vdd - STEP:g}", high=f"{corner.vdd + STEP:g}", step=f"{STEP:g}",
                             back=f"{-STEP:g}")


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    """Run the operating point deck and the drain-current sweep at tt."""
    print("running the operating point deck and the drain-current sweep at tt")
    work = tmp_path_factory.mktemp("points")
    sweep = {"deck_text": sweep_deck(TT), "folder": work / "sweep", "corner": TT,
             "expect": ("sweep_gmn", "sweep_vthn", "sweep_gmp", "sweep_vthp")}
    point, swept = run_decks([cellsize.operating_point_job(TT, work / "point"), sweep])
    return cellsize.operating_point_figures(TT, point), swept


def test_thresholds_against_the_sweep(operating_points):
    print("Vtn and |Vtp| at tt against the model's own threshold in a DC sweep of each device alone, in mV")
    figures, swept = operating_points
    print(f"Vtn {figures['vthn'] * 1e3:.1f} mV against {swept['sweep_vthn'] * 1e3:.1f} mV, "
          f"|Vtp| {figures['vthp'] * 1e3:.1f} mV against {abs(swept['sweep_vthp']) * 1e3:.1f} mV")

    # the two thresholds lie 107 mV apart at tt, so a swap fails
    assert figures["vthn"] * 1e3 == pytest.approx(swept["sweep_vthn"] * 1e3, abs=1.0)
    assert figures["vthp"] * 1e3 == pytest.approx(abs(swept["sweep_vthp"]) * 1e3, abs=1.0)


def test_transconductance_against_drain_current(operating_points):
    print("kn and kp at tt against k' = (dId/dVGS) / ((W/L) (VDD - Vt)) from the drain current at VDD +- 10 mV")
    figures, swept = operating_points
    aspect = cellsize.REFERENCE_WIDTH / cellsize.REFERENCE_LENGTH
    for kind in ("n", "p"):
        found = figures[f"k{kind}"] * 1e6
        hand = swept[f"sweep_gm{kind}"] / aspect / (TT.vdd - abs(swept[f"sweep_vth{kind}"])) * 1e6
        print(f"k{kind} {found:.2f} uA/V2 from the operating point, {hand:.2f} uA/V2 from the drain current")

        # The drain-current slope is the lower one, because the source's
        # series resistance takes part of the gate step: at tt the device's
        # inner source sat 40 mV (nfet) and 60 mV (pfet) off its terminal,
        # and the slope was 6 % and 10 % below the model's gm. kn is twice kp
        # at tt, so a swap or a factor of 2 lies far outside 6 uA/V2.
        assert hand < found < hand + 6.0


def test_operating_point_figures_hand_value():
    print("k' = gm / ((W/L) (VDD - Vt)) of both devices at 1.8 V, with Vtp given in either sign")
    # 0.42/0.15 um: kn = 200 uA/V / (2.8 * 1.0 V) = 71.4286 uA/V2, kp = 100 uA/V / (2.8 * 1.1 V) = 32.4675 uA/V2
    for vthp in (-0.7, 0.7):
        points = cellsize.operating_point_figures(TT, {"vthn": 0.8, "gmn": 2e-4, "vthp": vthp, "gmp": 1e-4})
        assert points["vthn"] * 1e3 == pytest.approx(800.0, abs=1e-6)
        assert points["vthp"] * 1e3 == pytest.approx(700.0, abs=1e-6)
        assert points["kn"] * 1e6 == pytest.approx(71.4286, abs=1e-3)
        assert points["kp"] * 1e6 == pytest.approx(32.4675, abs=1e-3)


def test_threshold_just_below_the_supply_counts():
    print("Vtn 1 mV below VDD leaves a 1 mV overdrive: kn = 200 uA/V / (2.8 * 1 mV)")
    points = cellsize.operating_point_figures(TT, {"vthn": 1.799, "gmn": 2e-4, "vthp": 0.7, "gmp": 1e-4})
    assert points["kn"] * 1e6 == pytest.approx(71428.6, abs=0.5)


@pytest.mark.parametrize("name, value", [
    ("vthn", 1.801),
    ("vthp", 1.801),
    ("gmn", 0.0),
    ("gmp", -1e-6),
    ("vthn", 783.342),
])
def test_garbled_operating_point_fails(name, value):
    print(f"{name} = {value:g} at VDD 1.8 V must be refused")
    figures = dict({"vthn": 0.8, "gmn": 2e-4, "vthp": 0.7, "gmp": 1e-4}, **{name: value})
    with pytest.raises((SizingError, RunError)):
        cellsize.operating_point_figures(TT, figures)


@pytest.mark.parametrize("name", ["vthn", "gmn", "vthp", "gmp"])
def test_missing_operating_point_figure_fails(name):
    print(f"operating point figures without {name} fail")
    figures = {"vthn": 0.8, "gmn": 2e-4, "vthp": 0.7, "gmp": 1e-4}
    del figures[name]
    with pytest.raises((KeyError, SizingError, RunError), match=name):
        cellsize.operating_point_figures(TT, figures)


def test_operating_point_run_without_a_figure_fails(tmp_path):
    print("an operating point run at tt that prints no gmp fails")
    job = cellsize.operating_point_job(TT, tmp_path / "point")
    lines = job["deck_text"].splitlines()
    assert sum(line.startswith('echo "gmp') for line in lines) == 1
    job["deck_text"] = "\n".join(line for line in lines if not line.startswith('echo "gmp')) + "\n"
    with pytest.raises(RunError, match="no figure gmp was printed"):
        run_deck(**job)
