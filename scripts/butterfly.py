#!/usr/bin/env python3
import math
import os
import sys


class CurveError(Exception):
    pass


def read_curves(path):
    """Sweep, q and qb columns of a wrdata file, header row skipped."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise CurveError(f"{path}: no such file, the deck wrote no transfer curves")
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror})")

    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise CurveError(f"{path}: file is empty")
    if not _is_number(rows[0][0]):
        rows = rows[1:]
    if len(rows) < 3:
        raise CurveError(f"{path}: {len(rows)} data rows, at least 3 are needed")

    sweep, out_q, out_qb = [], [], []
    for number, row in enumerate(rows, start=1):
        if len(row) != 3:
            raise CurveError(f"{path}: data row {number} has {len(row)} columns, 3 expected")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise CurveError(f"{path}: data row {number} is not numeric: {' '.join(row)}")
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}: data row {number} holds a non-finite value")
        sweep.append(values[0])
        out_q.append(values[1])
        out_qb.append(values[2])

    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise CurveError(f"{path}: sweep column is not strictly increasing")
    return sweep, out_q, out_qb


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def rotate(points):
    """Points turned by 45 degrees into (u, v) and sorted by u.

    A decreasing transfer curve becomes a function of u, and the diagonal
    of an axis-aligned square becomes a step in v.
    """
    rotated = [((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in points]
    rotated.sort()
    if any(later[0] <= earlier[0] for earlier, later in zip(rotated, rotated[1:])):
        raise CurveError("transfer curve is not decreasing, so it has no butterfly")
    return rotated


def interpolate(curve, u):
    low, high = 0, len(curve) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if curve[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = curve[low], curve[high]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobe_sides(curve_q, curve_qb):
    """Largest square sides in the lobes with q high and with q low.

    Both curves are (x, y) points with x = v(qb) and y = v(q). A lobe
    that has closed gives 0.
    """
    rotated_q = rotate(curve_q)
    rotated_qb = rotate(curve_qb)
    start = max(rotated_q[0][0], rotated_qb[0][0])
    end = min(rotated_q[-1][0], rotated_qb[-1][0])
    if start >= end:
        raise CurveError("transfer curves do not overlap")

    # Both curves are piecewise linear in u, so the widest gap lies on a vertex of one of them.
    abscissae = {start, end}
    abscissae.update(u for u, _ in rotated_q + rotated_qb if start < u < end)
    widest_high = widest_low = 0.0
    for u in abscissae:
        gap = interpolate(rotated_q, u) - interpolate(rotated_qb, u)
        widest_high = max(widest_high, gap)
        widest_low = max(widest_low, -gap)
    return widest_high / math.sqrt(2), widest_low / math.sqrt(2)


def static_noise_margin(sweep, out_q, out_qb):
    """SNM in volts, from the output of each half against the common input."""
    curve_q = list(zip(sweep, out_q))
    curve_qb = list(zip(out_qb, sweep))
    return min(lobe_sides(curve_q, curve_qb))


def main(argv):
    if len(argv) != 2:
        print("usage: butterfly.py FILE (relative to $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    try:
        snm = static_noise_margin(*read_curves(path))
    except CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {1000 * snm:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
