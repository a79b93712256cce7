#!/usr/bin/env python3
"""Read static noise margin of the bitcell from the butterfly that benches/bitcell/cell.sp writes."""

import argparse
import math
import os
import sys

import numpy as np

COLUMNS = ("v(xsq.q)", "v(xsq.qb)", "v(xsqb.qb)", "v(xsqb.q)")


def read_butterfly(path):
    with open(path) as handle:
        names = handle.readline().split()
        if tuple(names[1:]) != COLUMNS:
            raise ValueError(f"{path}: unexpected columns {names}")
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 20:
        raise ValueError(f"{path}: {len(rows)} points, too few for a butterfly")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != len(COLUMNS) + 1 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: malformed rows")
    q_in, qb_out, qb_in, q_out = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    return (q_in, qb_out), (q_out, qb_in)


def lobe_sides(curve_qb, curve_q, points=4001):
    """Sides of the largest squares in the two lobes, in the (Q, QB) plane.

    curve_qb is the QB inverter (QB against Q), curve_q the Q inverter
    (Q against QB), both given as (x, y) = (Q, QB) samples.
    """
    rotated = []
    for x, y in (curve_qb, curve_q):
        u = (x - y) / math.sqrt(2)
        v = (x + y) / math.sqrt(2)
        order = np.argsort(u)
        u, v = u[order], v[order]
        if np.any(np.diff(u) <= 0):
            raise ValueError("transfer curve is not monotonic")
        rotated.append((u, v))
    low = max(rotated[0][0][0], rotated[1][0][0])
    high = min(rotated[0][0][-1], rotated[1][0][-1])
    if high <= low:
        raise ValueError("transfer curves do not overlap")
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, *rotated[1]) - np.interp(grid, *rotated[0])
    return gap.max() / math.sqrt(2), -gap.min() / math.sqrt(2)


def static_noise_margin(curve_qb, curve_q):
    return min(lobe_sides(curve_qb, curve_q))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    curve_qb, curve_q = read_butterfly(os.path.join(args.folder, "butterfly.txt"))
    print(f"read_snm_mv = {1000 * static_noise_margin(curve_qb, curve_q):.2f}")


if __name__ == "__main__":
    sys.exit(main())
