#!/usr/bin/env python3
import math
import os
import sys


class TraceError(Exception):
    pass


def read_traces(path):
    """Time, BL, q and qb columns from a wrdata file, header row skipped."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TraceError(f"{path}: no such file, the deck wrote no write trace")
    except OSError as error:
        raise TraceError(f"{path}: cannot be read ({error.strerror})")

    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise TraceError(f"{path}: file is empty")
    if not _is_number(rows[0][0]):
        rows = rows[1:]
    if len(rows) < 2:
        raise TraceError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    columns = ([], [], [], [])
    for number, row in enumerate(rows, start=1):
        if len(row) != 4:
            raise TraceError(f"{path}: data row {number} has {len(row)} columns, 4 expected")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise TraceError(f"{path}: data row {number} is not numeric: {' '.join(row)}")
        if not all(math.isfinite(value) for value in values):
            raise TraceError(f"{path}: data row {number} holds a non-finite value")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise TraceError(f"{path}: time column is not strictly increasing")
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def trip_voltage(bitline, q, qb):
    """BL voltage where q first falls through qb, interpolated between samples."""
    if q[0] <= qb[0]:
        raise TraceError("cell does not start with q above qb, so it holds no 1 to overwrite")
    for index in range(1, len(q)):
        before = q[index - 1] - qb[index - 1]
        after = q[index] - qb[index]
        if after <= 0:
            share = before / (before - after)
            return bitline[index - 1] + share * (bitline[index] - bitline[index - 1])
    raise TraceError("q never falls through qb, so the cell did not flip")


def main(argv):
    if len(argv) != 2:
        print("usage: write_trip.py FILE (relative to $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    try:
        _, bitline, q, qb = read_traces(path)
        trip = trip_voltage(bitline, q, qb)
    except TraceError as error:
        print(f"write_trip: {error}", file=sys.stderr)
        return 1
    print(f"trip_mv = {1000 * trip:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
