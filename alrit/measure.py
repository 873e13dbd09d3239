# ----------------------------------------------------------------------
# measure.py  figures computed from bench output files
# ----------------------------------------------------------------------
# Pure Python, so that the benches' post step runs under any python3.

import bisect
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """Bench output that can't be turned into a figure."""


def read_columns(path, count):
    """The numeric columns of an ngspice wrdata file, which must hold exactly count of them."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few for a curve")
    return [list(column) for column in zip(*rows)]


# ----------------------------------------------------------------------
# Butterfly
# ----------------------------------------------------------------------

def _rotated(x_values, y_values):
    """The curve in axes turned by 45 degrees, as (u, v) lists in increasing u.

    The forcing sweep must move u one way only; a curve that turns back can't be read."""
    u = [(x - y) / math.sqrt(2) for x, y in zip(x_values, y_values)]
    v = [(x + y) / math.sqrt(2) for x, y in zip(x_values, y_values)]
    steps = [b - a for a, b in zip(u, u[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise MeasureError("a transfer curve folds back on itself, so the butterfly can't be read")
    return (u, v) if steps[0] > 0 else (u[::-1], v[::-1])


def _at(u, v, where):
    index = bisect.bisect_left(u, where)
    if index == 0:
        return v[0]
    if index == len(u):
        return v[-1]
    share = (where - u[index - 1]) / (u[index] - u[index - 1])
    return v[index - 1] + share * (v[index] - v[index - 1])


def butterfly(qb_forced, q_out, q_forced, qb_out, points=2001):
    """The two lobes of the butterfly in volts, each the side of its largest square.

    Curve A is Q against a forced QB, curve B is QB against a forced Q; both are drawn with Q
    along x. After a 45 degree turn the side of a lobe's square is its widest gap in v over the
    square root of two (Seevinck, List and Lohstroh, 1987). The lobes lie either side of the
    metastable crossing, where the gap v(A) - v(B) rises through zero. A cell with no such
    crossing holds one state only. Its open lobe is then read on the wider side of its stable
    crossing, and the lost lobe comes out as zero or less.
    """
    lengths = {len(qb_forced), len(q_out), len(q_forced), len(qb_out)}
    if len(lengths) != 1:
        raise MeasureError("the four butterfly columns differ in length")
    ua, va = _rotated(q_out, qb_forced)
    ub, vb = _rotated(q_forced, qb_out)
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise MeasureError("the two transfer curves do not overlap")
    places = [low + (high - low) * step / (points - 1) for step in range(points)]
    gaps = [_at(ua, va, where) - _at(ub, vb, where) for where in places]

    # Split at the metastable crossing, where the gap rises through zero
    crossings = [index for index in range(points - 1) if (gaps[index] < 0) != (gaps[index + 1] < 0)]
    rising = [index for index in crossings if gaps[index] < gaps[index + 1]]
    middle = (points - 1) / 2
    if rising:
        split = min(rising, key=lambda index: abs(index - middle))
        below = max(-gap for gap in gaps[:split + 1])
        above = max(gaps[split + 1:])
        return above / math.sqrt(2), below / math.sqrt(2)

    # One state only: both lobes from the wider side of the stable crossing
    side = gaps
    if crossings:
        split = min(crossings, key=lambda index: abs(index - middle))
        side = gaps[:split + 1] if split + 1 > points - split - 1 else gaps[split + 1:]
    above, below = max(side), max(-gap for gap in side)
    return above / math.sqrt(2), below / math.sqrt(2)


def snm(path):
    """Lines of the hold figures from the bench's hold.txt."""
    columns = read_columns(path, 8)
    above, below = butterfly(columns[1], columns[3], columns[5], columns[7])
    return [f"lobe_a_mv = {above * 1000:.3f}", f"lobe_b_mv = {below * 1000:.3f}", f"snm_mv = {min(above, below) * 1000:.3f}"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] != "snm":
        print("usage: python3 -m alrit.measure snm [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        print("\n".join(snm(folder / "hold.txt")))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
