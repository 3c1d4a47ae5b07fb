# Read static noise margin
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SWEEP_NAME = "v-sweep"
Q_NODE = "v(xdut.q)"
QB_NODE = "v(xdut.qb)"
FORWARD_FILE = "snm_fwd.txt"
REVERSE_FILE = "snm_rev.txt"
MIN_ROWS = 50
SWEEP_STEP = 2e-3

# Treat gaps under a nanovolt as touching, so that rounding adds no crossing.
TOUCH = 1e-9
SLOPE_TOUCH = 1e-9
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ROOT2 = math.sqrt(2.0)


class SnmError(Exception):
    """A butterfly file or curve that gives no read SNM."""


class NegativeMarginError(SnmError):
    """The curves were read, but a unity-gain margin of eq. (2) is negative."""


@dataclass(frozen=True)
class TransferCurve:
    sweep: np.ndarray
    inputs: np.ndarray
    outputs: np.ndarray


@dataclass(frozen=True)
class SquareMargins:
    q_low: float
    q_high: float
    smallest: float
    crossings: int


@dataclass(frozen=True)
class UnityGain:
    vil: float
    vih: float
    voh: float
    vol: float


@dataclass(frozen=True)
class StateMargins:
    nmh: float
    nml: float
    snm: float


@dataclass(frozen=True)
class Eq2Margins:
    q_high: StateMargins
    q_low: StateMargins
    smallest: float


def read_transfer(path, forced, free):
    """Read one ngspice wrdata transfer curve, the forced node as input."""
    # Read text
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SnmError(f"{path}: cannot read ({error})") from error

    # Require the closing newline
    if not text.endswith("\n"):
        raise SnmError(f"{path}: no newline at the end, the file is cut short")
    lines = text[:-1].split("\n")

    # Check header
    header = lines[0].split()
    expected = [SWEEP_NAME, forced, free]
    if header != expected:
        raise SnmError(f"{path}: header {header} is not {expected}")

    # Parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3 or not all(NUMBER.fullmatch(field) for field in fields):
            raise SnmError(f"{path}: line {number} is not three numbers: {line!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < MIN_ROWS:
        raise SnmError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SnmError(f"{path}: a value is not finite")

    # Check both input columns rise
    if not np.all(np.diff(table[:, 0]) > 0):
        raise SnmError(f"{path}: the sweep does not rise strictly")
    if not np.all(np.diff(table[:, 1]) > 0):
        raise SnmError(f"{path}: the forced node {forced} does not rise strictly")
    return TransferCurve(sweep=table[:, 0], inputs=table[:, 1], outputs=table[:, 2])


def check_sweep(curve, supply, name):
    """Require a sweep from 0 V to the supply, within one step."""
    tolerance = 1.25 * SWEEP_STEP
    start, end = curve.sweep[0], curve.sweep[-1]
    if abs(start) > tolerance or abs(end - supply) > tolerance:
        raise SnmError(
            f"{name}: sweep runs from {start:.4f} V to {end:.4f} V, "
            f"not from 0 V to the supply of {supply:.4f} V"
        )


def _extend(inputs, outputs):
    """Continue a transfer curve past both ends of its sweep at its end values."""
    span = inputs[-1] - inputs[0]
    inputs = np.concatenate(([inputs[0] - span], inputs, [inputs[-1] + span]))
    outputs = np.concatenate(([outputs[0]], outputs, [outputs[-1]]))
    return inputs, outputs


def _rotate(x, y, name):
    """Turn plane points by 45 degrees into a function v(u) on a rising u."""
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    if u[0] > u[-1]:
        u, v = u[::-1], v[::-1]
    if not np.all(np.diff(u) > 0):
        raise SnmError(f"{name} rises with a slope of +1 or more, so it has no lobe")
    return u, v


def _sign_runs(values, touch):
    """Split the points that are clearly off zero into runs of one sign."""
    index = np.flatnonzero(np.abs(values) > touch)
    if index.size == 0:
        return []
    signs = np.sign(values[index])
    breaks = np.flatnonzero(signs[1:] != signs[:-1]) + 1
    return [(int(signs[part[0]]), index[part]) for part in np.split(np.arange(index.size), breaks)]


def largest_square(forward, reverse):
    """Return the side of the largest square in each lobe of the butterfly, in V."""
    # Extend both curves past their sweeps before placing them in the (Q, QB)
    # plane, because a stable point lies where one curve's high output meets
    # the end of the other's sweep and would otherwise hang on rounding.
    q, f = _extend(forward.inputs, forward.outputs)
    qb, g = _extend(reverse.inputs, reverse.outputs)
    u_forward, v_forward = _rotate(q, f, "the forward curve")
    u_reverse, v_reverse = _rotate(g, qb, "the reverse curve")

    # Sample on shared breakpoints
    low = max(u_forward[0], u_reverse[0])
    high = min(u_forward[-1], u_reverse[-1])
    if low >= high:
        raise SnmError("the two curves do not overlap after rotation")
    u = np.union1d(u_forward, u_reverse)
    u = np.union1d(u[(u > low) & (u < high)], [low, high])
    gap = np.interp(u, u_forward, v_forward) - np.interp(u, u_reverse, v_reverse)

    # Expect outside, lobe, lobe, outside
    runs = _sign_runs(gap, TOUCH)
    crossings = max(len(runs) - 1, 0)
    if crossings < 3:
        raise SnmError(f"the curves cross {crossings} time(s), so the cell is not bistable")
    if runs[0][0] != -1 or runs[-1][0] != 1:
        raise SnmError(f"the curves cross {crossings} times but do not form a butterfly")

    # Measure the outer lobes alone, because a cell whose middle point is
    # stable too crosses five times and has small eyes around the middle.
    q_low = float(np.max(gap[runs[1][1]])) / ROOT2
    q_high = float(np.max(-gap[runs[-2][1]])) / ROOT2
    return SquareMargins(
        q_low=q_low, q_high=q_high, smallest=min(q_low, q_high), crossings=crossings
    )


def unity_gain_points(curve):
    """Return VIL and VIH at the lowest and highest slope of -1, with VOH and VOL."""
    # Compare each slope with -1
    x, y = curve.inputs, curve.outputs
    centres = (x[:-1] + x[1:]) / 2
    excess = np.diff(y) / np.diff(x) + 1.0

    # Find each slope of -1
    runs = _sign_runs(excess, SLOPE_TOUCH)
    if len(runs) < 3 or runs[0][0] != 1 or runs[-1][0] != 1:
        raise SnmError("the curve has no pair of points with a slope of -1")
    points = []
    for (_, before), (_, after) in zip(runs[:-1], runs[1:]):
        first, second = before[-1], after[0]
        share = excess[first] / (excess[first] - excess[second])
        points.append(centres[first] + share * (centres[second] - centres[first]))

    # Keep the outermost pair
    vil, vih = points[0], points[-1]
    return UnityGain(
        vil=float(vil),
        vih=float(vih),
        voh=float(np.interp(vil, x, y)),
        vol=float(np.interp(vih, x, y)),
    )


def eq2_margins(forward, reverse):
    """Return the read SNM by eq. (2) to (4) for a cell of two inverters, in V.

    This is the project's reading of Read stability and power analysis of a
    proposed novel 8 transistor static random access memory cell in 45 nm
    technology, section 4.1. A negative NMH or NML would square away, so it
    raises NegativeMarginError instead.
    """
    forward_points = unity_gain_points(forward)
    reverse_points = unity_gain_points(reverse)

    # Combine one stored state
    def state(driven, driving, name):
        nmh = driving.voh - driven.vih
        nml = driving.vil - driven.vol
        if nmh < 0 or nml < 0:
            raise NegativeMarginError(
                f"state {name}: NMH {nmh * 1e3:.2f} mV, NML {nml * 1e3:.2f} mV, "
                "a negative margin has no eq. (2) value"
            )
        return StateMargins(nmh=nmh, nml=nml, snm=math.hypot(nmh, nml))

    # Take the smaller state
    q_high = state(forward_points, reverse_points, "Q high")
    q_low = state(reverse_points, forward_points, "Q low")
    return Eq2Margins(q_high=q_high, q_low=q_low, smallest=min(q_high.snm, q_low.snm))


def read_butterfly(folder, supply):
    """Read both butterfly files in a run folder and check their sweeps."""
    folder = Path(folder)
    forward = read_transfer(folder / FORWARD_FILE, Q_NODE, QB_NODE)
    reverse = read_transfer(folder / REVERSE_FILE, QB_NODE, Q_NODE)
    check_sweep(forward, supply, FORWARD_FILE)
    check_sweep(reverse, supply, REVERSE_FILE)
    return forward, reverse


def measure(folder, supply):
    """Read both butterfly files in a run folder and return both read SNMs in V."""
    forward, reverse = read_butterfly(folder, supply)
    return largest_square(forward, reverse), eq2_margins(forward, reverse)


def main():
    try:
        # Read run folder and supply
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SnmError("SIGNOFF_DIR is not set")
        try:
            supply = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise SnmError("SIGNOFF_VDD is not set to a number") from error
        if not math.isfinite(supply) or supply <= 0:
            raise SnmError(f"SIGNOFF_VDD of {supply} V is not a supply")
        forward, reverse = read_butterfly(folder, supply)
    except SnmError as error:
        print(f"sopwise.snm: {error}", file=sys.stderr)
        return 1

    # Print each figure, but leave read_snm_eq2_mv out and still exit 0 when an
    # eq. (2) margin is negative, because that is a failure of the cell and not
    # of the run. signoff then fails that row for want of a value and still
    # judges the square.
    status = 0
    for figure, method in (("read_snm_mv", lambda: largest_square(forward, reverse)),
                           ("read_snm_eq2_mv", lambda: eq2_margins(forward, reverse))):
        try:
            print(f"{figure} = {method().smallest * 1e3:.2f}")
        except NegativeMarginError as error:
            print(f"sopwise.snm: {figure} has no value: {error}", file=sys.stderr)
        except SnmError as error:
            print(f"sopwise.snm: {figure}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
