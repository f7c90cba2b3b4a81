import math
import os
import sys
from pathlib import Path

import numpy as np

from darsa.butterfly import SweepError, largest_squares

SUPPLY = "v(vdd)"
SCALE = "v-sweep"
Q = "v(xc.q)"
QB = "v(xc.qb)"

# mode: (file with Q forced, file with QB forced)
FILES = {
    "read": ("snm_read_q.dat", "snm_read_qb.dat"),
    "hold": ("snm_hold_q.dat", "snm_hold_qb.dat"),
}


class DataError(Exception):
    """A curve file that is missing or cannot be read."""


def read_curve(path, forced, response):
    """Return (forced, response, vdd) arrays from one wrdata file."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error

    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise DataError(f"{path}: empty")
    header = [SCALE, forced, response, SUPPLY]
    if rows[0] != header:
        raise DataError(f"{path}: header {' '.join(rows[0])!r}, expected {' '.join(header)!r}")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise DataError(f"{path}, line {number}: {len(row)} columns, expected {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError as error:
            raise DataError(f"{path}, line {number}: {error}") from error
    if not values:
        raise DataError(f"{path}: no data rows")

    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: values that are not finite")
    return data[:, 1], data[:, 2], data[:, 3]


def supply_of(*supplies):
    """The one supply level common to every file."""
    levels = np.concatenate(supplies)
    vdd = float(np.median(levels))
    if vdd <= 0 or np.max(np.abs(levels - vdd)) > 1e-3 * vdd:
        raise DataError(f"supply column is not one positive level ({levels.min():.4g} to {levels.max():.4g} V)")
    expected = os.environ.get("SIGNOFF_VDD")
    if expected:
        try:
            expected_vdd = float(expected)
        except ValueError as error:
            raise DataError(f"SIGNOFF_VDD={expected!r} is not a number") from error
        if not math.isclose(vdd, expected_vdd, rel_tol=1e-3):
            raise DataError(f"curves were swept at {vdd:.4g} V, the run is at {expected_vdd:.4g} V")
    return vdd


def margins(folder):
    """Return {mode: (side_lower, side_upper)} in volts for read and hold."""
    result = {}
    for mode, (q_file, qb_file) in FILES.items():
        q_forced, qb_response, supply_a = read_curve(Path(folder) / q_file, Q, QB)
        qb_forced, q_response, supply_b = read_curve(Path(folder) / qb_file, QB, Q)
        vdd = supply_of(supply_a, supply_b)
        result[mode] = largest_squares((q_forced, qb_response), (qb_forced, q_response), vdd)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        sides = margins(folder)
    except (DataError, SweepError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(f"rsnm_mv = {1e3 * min(sides['read']):.2f}")
    print(f"hsnm_mv = {1e3 * min(sides['hold']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
