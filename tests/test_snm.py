# Read SNM measurement tests
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sopwise import snm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SUPPLY = 1.8
GRID = np.arange(901) * 0.002


def curve(inputs, outputs):
    return snm.TransferCurve(sweep=inputs, inputs=inputs, outputs=outputs)


def broken_line(corners_x, corners_y):
    """Sample a piecewise-linear curve on the 2 mV grid plus its own corners."""
    inputs = np.unique(np.round(np.concatenate((GRID, corners_x)), 9))
    return curve(inputs, np.interp(inputs, corners_x, corners_y))


def tanh_inverter(swing, base, gain, middle):
    return curve(GRID, base + swing * (1 - np.tanh(gain * (GRID - middle))) / 2)


def tanh_unity(swing, base, gain, middle):
    """Closed-form VIL, VIH, VOH and VOL of the tanh inverter."""
    # Solve swing * gain / 2 * sech(gain * (x - middle))**2 = 1
    offset = math.acosh(math.sqrt(swing * gain / 2))
    level = math.tanh(offset)
    return (
        middle - offset / gain,
        middle + offset / gain,
        base + swing * (1 + level) / 2,
        base + swing * (1 - level) / 2,
    )


def write_wrdata(path, names, sweep, forced, free):
    rows = [" " + "".join(f"{name:<18}" for name in names)]
    for values in zip(sweep, forced, free):
        rows.append(" " + "  ".join(f"{value:.10e}" for value in values) + " ")
    path.write_text("\n".join(rows) + "\n")


def run_command(folder, supply="1.62"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=supply)
    return subprocess.run(
        [sys.executable, "-m", "sopwise.snm"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def copy_sf_case(folder):
    shutil.copy(CASES / "snm_sf_fwd.txt", folder / snm.FORWARD_FILE)
    shutil.copy(CASES / "snm_sf_rev.txt", folder / snm.REVERSE_FILE)


# Hand calculation at VDD = 1.8 V
# f: QB = 1.8 up to Q = 0.7, falls with slope -4 to 0.2 at Q = 1.1, then 0.2.
# g: Q = 1.7 up to QB = 0.6, falls with slope -4 to 0.1 at QB = 1.0, then 0.1.
# In the (Q, QB) plane curve A runs (0.7, 1.8) (1.1, 0.2) and curve B runs
# (1.7, 0.6) (0.1, 1.0), with B's slant QB = 1.025 - 0.25 Q. The curves meet
# at (0.1, 1.8), (0.9533, 0.7867) and (1.7, 0.2). A square's diagonal lies
# along (1, 1), and its longest diagonal in a lobe starts at a corner.
# Q-low lobe, lower-left on B, upper-right on A:
#   from B's (0.1, 1.0): 1.0 + t = 1.8 - 4 (0.1 + t - 0.7), so t = 0.64
#   from A's (0.7, 1.8) down to B's Q = 0.1: t = 0.6
#   side 0.64 V
# Q-high lobe, lower-left on A, upper-right on B:
#   from A's (1.1, 0.2): 0.2 + t = 1.025 - 0.25 (1.1 + t), so t = 0.44
#   from B's (1.7, 0.6) down to A's QB = 0.2: t = 0.4
#   side 0.44 V
HAND_F = ([0.0, 0.7, 1.1, SUPPLY], [1.8, 1.8, 0.2, 0.2])
HAND_G = ([0.0, 0.6, 1.0, SUPPLY], [1.7, 1.7, 0.1, 0.1])


def test_hand_square():
    print("the hand-calculated butterfly gives squares of 0.64 V and 0.44 V")
    margins = snm.largest_square(broken_line(*HAND_F), broken_line(*HAND_G))
    assert margins.q_low == pytest.approx(0.64, abs=1e-3)
    assert margins.q_high == pytest.approx(0.44, abs=1e-3)
    assert margins.smallest == pytest.approx(0.44, abs=1e-3)
    assert margins.crossings == 3


def test_smaller_lobe_in_both_orders():
    print("the smaller lobe is found in either order of the inverters")
    # Swap the inverters so the smaller lobe moves to the other state
    margins = snm.largest_square(broken_line(*HAND_G), broken_line(*HAND_F))
    assert margins.q_low == pytest.approx(0.44, abs=1e-3)
    assert margins.q_high == pytest.approx(0.64, abs=1e-3)
    assert margins.smallest == pytest.approx(0.44, abs=1e-3)


@pytest.mark.parametrize("side", [0.149, 0.151])
def test_square_either_side_of_limit(side):
    print(f"a {side * 1e3:.0f} mV square falls on its side of the specification's 150 mV limit")
    # Put both corners of each lobe on one diagonal, so both lobes are the side
    low = 0.2
    corners = ([0.0, low + side, SUPPLY - side, SUPPLY], [SUPPLY, SUPPLY, low, low])
    margins = snm.largest_square(broken_line(*corners), broken_line(*corners))
    assert margins.smallest * 1e3 == pytest.approx(side * 1e3, abs=0.05)
    assert (margins.smallest * 1e3 >= 150) == (side > 0.150)


TANH_F = (1.5, 0.1, 6.0, 0.80)
TANH_G = (1.4, 0.2, 5.0, 0.85)


def test_unity_gain_points():
    print("the unity-gain points of two tanh inverters match the closed form")
    for parameters in (TANH_F, TANH_G):
        points = snm.unity_gain_points(tanh_inverter(*parameters))
        found = (points.vil, points.vih, points.voh, points.vol)
        assert found == pytest.approx(tanh_unity(*parameters), abs=1e-4)


def test_eq2_tanh():
    print("eq. (2) of two tanh inverters matches the closed form in both orders")

    # Compute both states in closed form
    vil_f, vih_f, voh_f, vol_f = tanh_unity(*TANH_F)
    vil_g, vih_g, voh_g, vol_g = tanh_unity(*TANH_G)
    q_high = math.hypot(voh_g - vih_f, vil_g - vol_f)
    q_low = math.hypot(voh_f - vih_g, vil_f - vol_g)
    assert q_low < q_high

    # Check both orders of the inverters
    margins = snm.eq2_margins(tanh_inverter(*TANH_F), tanh_inverter(*TANH_G))
    assert margins.q_high.snm == pytest.approx(q_high, abs=1e-4)
    assert margins.q_low.snm == pytest.approx(q_low, abs=1e-4)
    assert margins.smallest == pytest.approx(q_low, abs=1e-4)
    swapped = snm.eq2_margins(tanh_inverter(*TANH_G), tanh_inverter(*TANH_F))
    assert swapped.q_high.snm == pytest.approx(q_low, abs=1e-4)
    assert swapped.smallest == pytest.approx(q_low, abs=1e-4)


def symmetric_eq2_inverter(target, skew=None):
    """Build a tanh inverter whose eq. (2) SNM is the target."""
    # Set NMH + NML by swing and gain, and NMH - NML by the middle
    swing, base, gain = 1.4, 0.11, 2.2
    offset = math.acosh(math.sqrt(swing * gain / 2))
    total = swing * math.tanh(offset) - 2 * offset / gain
    if skew is None:
        skew = math.sqrt(2 * target**2 - total**2)
    return (swing, base, gain, base + swing / 2 - skew / 2), total


@pytest.mark.parametrize("target", [0.149, 0.151])
def test_eq2_either_side_of_limit(target):
    print(f"an eq. (2) SNM of {target * 1e3:.0f} mV falls on its side of the specification's "
          "150 mV limit")
    parameters, _ = symmetric_eq2_inverter(target)
    vil, vih, voh, vol = tanh_unity(*parameters)
    assert math.hypot(voh - vih, vil - vol) == pytest.approx(target, abs=1e-9)
    inverter = tanh_inverter(*parameters)
    value = snm.eq2_margins(inverter, inverter).smallest * 1e3
    assert value == pytest.approx(target * 1e3, abs=0.05)
    assert (value >= 150) == (target > 0.150)


def test_eq2_negative_margin_fails():
    print("a negative eq. (2) margin must fail")

    # Skew past NMH + NML, so NML goes below zero
    _, total = symmetric_eq2_inverter(0.15)
    parameters, _ = symmetric_eq2_inverter(0.15, skew=total + 0.05)
    inverter = tanh_inverter(*parameters)
    with pytest.raises(snm.SnmError, match="negative"):
        snm.eq2_margins(inverter, inverter)


def test_flat_curve_fails():
    print("a flat curve must fail both measures")
    flat = curve(GRID, np.full_like(GRID, 0.9))
    normal = broken_line(*HAND_G)
    with pytest.raises(snm.SnmError, match="not bistable"):
        snm.largest_square(flat, normal)
    with pytest.raises(snm.SnmError, match="slope of -1"):
        snm.unity_gain_points(flat)


@pytest.mark.parametrize("name", ["low gain", "high low level"])
def test_monostable_pair_fails(name):
    print(f"a monostable pair must fail ({name})")
    if name == "low gain":
        forward = reverse = tanh_inverter(1.6, 0.1, 1.0, 0.9)
    else:
        forward = broken_line([0.0, 0.7, 1.1, SUPPLY], [1.8, 1.8, 1.0, 1.0])
        reverse = broken_line(*HAND_G)
    with pytest.raises(snm.SnmError, match="not bistable"):
        snm.largest_square(forward, reverse)


def test_shallow_curve_has_no_unity_gain():
    print("a curve shallower than -1 has no unity-gain points")
    with pytest.raises(snm.SnmError, match="slope of -1"):
        snm.unity_gain_points(tanh_inverter(1.6, 0.1, 1.0, 0.9))


def good_lines():
    return (CASES / "snm_sf_fwd.txt").read_text().split("\n")


def bad_text(kind):
    lines = good_lines()
    text = "\n".join(lines)
    if kind == "garbled line":
        lines[300] = " 5.9800000000e-01  5.98000x0000e-01  9.6e-01 "
    elif kind == "two numbers":
        lines[300] = " 5.9800000000e-01  5.9800000000e-01 "
    elif kind == "nan":
        lines[300] = " 5.9800000000e-01  nan  9.6e-01 "
    elif kind == "cut in a row":
        return text[:-30]
    elif kind == "cut in a number":
        return text[:-5]
    elif kind == "wrong header":
        lines[0] = " v-sweep           v(xdut.qb)        v(xdut.q)        "
    elif kind == "blank line":
        lines.insert(300, "")
    elif kind == "falling sweep":
        lines[300], lines[301] = lines[301], lines[300]
    elif kind == "few rows":
        lines = lines[:40] + [""]
    elif kind == "empty":
        return ""
    return "\n".join(lines)


BAD_KINDS = [
    "garbled line", "two numbers", "nan", "cut in a row", "cut in a number",
    "wrong header", "blank line", "falling sweep", "few rows", "empty",
]


@pytest.mark.parametrize("kind", BAD_KINDS)
def test_bad_file_fails(tmp_path, kind):
    print(f"a bad butterfly file must fail ({kind})")
    path = tmp_path / "snm_fwd.txt"
    path.write_text(bad_text(kind))
    with pytest.raises(snm.SnmError):
        snm.read_transfer(path, snm.Q_NODE, snm.QB_NODE)


def test_missing_file_fails(tmp_path):
    print("a missing butterfly file must fail")
    with pytest.raises(snm.SnmError, match="cannot read"):
        snm.read_transfer(tmp_path / "snm_fwd.txt", snm.Q_NODE, snm.QB_NODE)


def test_written_file_reads_back(tmp_path):
    print("a written wrdata file reads back")
    hand = broken_line(*HAND_F)
    path = tmp_path / "snm_fwd.txt"
    names = [snm.SWEEP_NAME, snm.Q_NODE, snm.QB_NODE]
    write_wrdata(path, names, hand.sweep, hand.inputs, hand.outputs)
    back = snm.read_transfer(path, snm.Q_NODE, snm.QB_NODE)
    assert np.allclose(back.outputs, hand.outputs, atol=1e-9)


# Regression of the committed sf case (1.62 V, -40 C)
# The curves are signoff's run at sf on the extracted cell with a pull-down of
# W 0.84 um and a pull-up of L 0.15 um, not with the committed sizes, which give
# 348.23 mV there. A fresh run comes within 2.1 uV of them (Read SNM test
# cases, section The sf case). They give 336.17 mV by the largest square and
# 521.66 mV by eq. (2), and they cross five times because the middle point is
# stable too.
def test_sf_case():
    print("the committed sf case gives 336.17 mV and 521.66 mV")
    forward = snm.read_transfer(CASES / "snm_sf_fwd.txt", snm.Q_NODE, snm.QB_NODE)
    reverse = snm.read_transfer(CASES / "snm_sf_rev.txt", snm.QB_NODE, snm.Q_NODE)
    margins = snm.largest_square(forward, reverse)
    assert margins.smallest * 1e3 == pytest.approx(336.17, abs=0.01)
    assert margins.crossings == 5
    assert snm.eq2_margins(forward, reverse).smallest * 1e3 == pytest.approx(521.66, abs=0.01)


def test_command_on_sf_case(tmp_path):
    print("the post script prints both figures of the sf case")
    copy_sf_case(tmp_path)
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "read_snm_mv = 336.17\nread_snm_eq2_mv = 521.66\n"


@pytest.mark.parametrize("fault", ["garbled", "missing", "monostable", "wrong supply", "no supply"])
def test_command_fails_without_figures(tmp_path, fault):
    print(f"the post script must fail and print no figure ({fault})")

    # Break one input
    copy_sf_case(tmp_path)
    supply = "1.62"
    if fault == "garbled":
        (tmp_path / snm.REVERSE_FILE).write_text(bad_text("garbled line"))
    elif fault == "missing":
        (tmp_path / snm.REVERSE_FILE).unlink()
    elif fault == "monostable":
        sweep = np.arange(811) * 0.002
        names = [snm.SWEEP_NAME, snm.Q_NODE, snm.QB_NODE]
        write_wrdata(tmp_path / snm.FORWARD_FILE, names, sweep, sweep, np.full_like(sweep, 0.8))
    elif fault == "wrong supply":
        supply = "1.8"
    elif fault == "no supply":
        supply = ""

    # Expect a failure and no figure
    result = run_command(tmp_path, supply)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("sopwise.snm: ")


# The wide-access case is the bench's own output at ff with the access devices
# widened to 1.5 um on the schematic, exactly as signoff's schematic run writes
# it (Read SNM test cases, section The wide-access case). Its square is below
# the specification's limit and its low-side unity-gain margin is negative.
def test_negative_margin_prints_the_square_alone(tmp_path):
    print("a negative eq. (2) margin prints the square alone and exits 0")
    shutil.copy(CASES / "snm_ff_wide_access_fwd.txt", tmp_path / snm.FORWARD_FILE)
    shutil.copy(CASES / "snm_ff_wide_access_rev.txt", tmp_path / snm.REVERSE_FILE)
    result = run_command(tmp_path, "1.98")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "read_snm_mv = 107.74\n"
    assert "read_snm_eq2_mv has no value" in result.stderr
