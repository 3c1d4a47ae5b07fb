# Cell sizing equations against hand calculations
import pytest

from sopwise.cellsize import SizingError, beta_ratio, equation_sizes, misses, pull_up_ratio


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


def fake_sizing(monkeypatch, figures):
    """Stand in for the simulations of cellsize.main at two corners."""
    from sopwise import cellsize
    from sopwise.ngspice import Corner
    corners = [Corner("tt", "tt", 1.8, 27), Corner("sf", "sf", 1.62, -40)]
    point = {"vthn": 0.78, "vthp": 0.68, "kn": 7e-5, "kp": 3.4e-5}
    monkeypatch.setattr(cellsize, "read_corners", lambda path: corners)
    monkeypatch.setattr(cellsize, "operating_point", lambda corner, folder: dict(point))
    monkeypatch.setattr(cellsize, "confirm", lambda sizes, corners, folder: figures)
    return cellsize


def limits_file(path, least):
    """Write a limits file whose two SNM rows have the same least value."""
    rows = [f'[[spec]]\nname = "{name}"\nfigure = "snm.{figure}"\nmin = {least}\n'
            for name, figure in (("read_snm", "read_snm_mv"), ("read_snm_eq2", "read_snm_eq2_mv"))]
    path.write_text("\n".join(rows))
    return path


def run_sizing(cellsize, tmp_path, least=150):
    out = tmp_path / "sizes.yaml"
    limits = limits_file(tmp_path / "limits.toml", least)
    status = cellsize.main(["--out", str(out), "--work", str(tmp_path / "work"), "--limits", str(limits)])
    return status, out


def test_unmet_row_writes_nothing(tmp_path, monkeypatch, capsys):
    print("a read SNM below its limit at one corner leaves the sizes file unwritten")
    cellsize = fake_sizing(monkeypatch, {
        "tt": {"read_snm_mv": 300.0, "read_snm_eq2_mv": 500.0},
        "sf": {"read_snm_mv": 149.9, "read_snm_eq2_mv": 500.0},
    })
    status, out = run_sizing(cellsize, tmp_path)
    assert status == 1
    assert not out.exists()
    assert "read_snm_mv at sf is 149.9 mV, 0.1 mV short" in capsys.readouterr().err


def test_met_rows_write_the_worst_corner(tmp_path, monkeypatch):
    print("rows met just above the limit write the sizes with the worst corner of each")
    import yaml
    cellsize = fake_sizing(monkeypatch, {
        "tt": {"read_snm_mv": 150.1, "read_snm_eq2_mv": 400.0},
        "sf": {"read_snm_mv": 300.0, "read_snm_eq2_mv": 150.2},
    })
    status, out = run_sizing(cellsize, tmp_path)
    assert status == 0
    data = yaml.safe_load(out.read_text())
    assert data["confirmed"]["read_snm_mv"] == {"worst": 150.1, "corner": "tt", "limit_min": 150.0}
    assert data["confirmed"]["read_snm_eq2_mv"] == {"worst": 150.2, "corner": "sf", "limit_min": 150.0}


@pytest.mark.parametrize("value, status", [(199.9, 1), (200.1, 0)])
def test_limit_comes_from_the_limits_file(tmp_path, monkeypatch, value, status):
    print(f"with the limits file at 200 mV, {value} mV gives exit {status}")
    cellsize = fake_sizing(monkeypatch, {
        "tt": {"read_snm_mv": value, "read_snm_eq2_mv": 400.0},
        "sf": {"read_snm_mv": 300.0, "read_snm_eq2_mv": 400.0},
    })
    assert run_sizing(cellsize, tmp_path, least=200)[0] == status


def test_missing_limits_row_writes_nothing(tmp_path, monkeypatch, capsys):
    print("a limits file without the SNM rows leaves the sizes file unwritten")
    cellsize = fake_sizing(monkeypatch, {"tt": {"read_snm_mv": 300.0, "read_snm_eq2_mv": 400.0}})
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    out = tmp_path / "sizes.yaml"
    assert cellsize.main(["--out", str(out), "--work", str(tmp_path / "work"), "--limits", str(limits)]) == 1
    assert not out.exists()
    assert "0 binding rows on snm.read_snm_mv" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("tt", "sf"), ("sf", "tt")])
def test_misses_checks_both_bounds(order):
    print(f"a least and a greatest bound are both held, corners in the order {order}")
    limits = {"read_snm_mv": ("read_snm", 150.0, None), "read_snm_eq2_mv": ("read_snm_eq2", None, 600.0)}
    values = {"tt": {"read_snm_mv": 149.0, "read_snm_eq2_mv": 500.0},
              "sf": {"read_snm_mv": 151.0, "read_snm_eq2_mv": 600.5}}
    found = misses({name: values[name] for name in order}, limits)
    assert sorted(found) == [("sf", "read_snm_eq2_mv", 600.5, 600.0), ("tt", "read_snm_mv", 149.0, 150.0)]
