# Cell sizing equations against hand calculations
import pytest

from sopwise.cellsize import ROW_PITCH_FIXED, SizingError, beta_ratio, equation_sizes, pull_up_ratio, row_pitch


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
