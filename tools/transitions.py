#!/usr/bin/env python3
"""Transition points, gain and attenuation of the quantizer from a slow input ramp."""

import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE = 0.9                                   # V, differential peak
LSB = 2 / 7                                        # in FS
IDEAL = np.array([(2 * j - 8) / 7 for j in range(1, 8)])
COLUMNS = ["u", "y", "lat"] + [f"q{j}" for j in range(1, 8)]


def read_record(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return {name: data[:, position] for position, name in enumerate(names)}


def decisions(record):
    """Input, Y and the seven bits of every decision, taken around each rising edge of lat."""
    lat = record["lat"]
    middle = (lat.max() + lat.min()) / 2
    if lat.max() - lat.min() < 0.5:
        raise ValueError("lat does not switch")
    edges = np.flatnonzero((lat[:-1] < middle) & (lat[1:] >= middle)) + 1
    edges = edges[edges >= 1]
    if len(edges) < 3:
        raise ValueError(f"only {len(edges)} decisions in the record")

    # Y and U just before the edge, the bits halfway to the next edge
    spacing = int(np.median(np.diff(edges)))
    reads = edges + spacing // 2
    keep = reads < len(lat)
    edges, reads = edges[keep], reads[keep]
    u = record["u"][edges - 1] / FULL_SCALE
    y = record["y"][edges - 1] / FULL_SCALE
    bits = np.array([record[f"q{j}"][reads] > middle for j in range(1, 8)])
    return u, y, bits


def transition(u, bits):
    """Input at which one comparator turns, from the count of its zeros over the ramp.

    The ramp may run in windows. A turn that falls in a gap between two windows is placed at
    the gap's middle and marked as not found."""
    order = np.sort(u)
    zeros = int(np.count_nonzero(~bits))
    if zeros == 0:
        return order[0], False
    if zeros == len(order):
        return order[-1], False
    pitch = np.median(np.diff(order))
    inside = order[zeros] - order[zeros - 1] <= 1.5 * pitch
    return (order[zeros - 1] + order[zeros]) / 2, bool(inside)


def figures(record):
    u, y, bits = decisions(record)
    points, found = zip(*(transition(u, row) for row in bits))
    points = np.array(points)
    gain = np.polyfit(points, IDEAL, 1)[0]
    worst = np.max(np.abs(points - IDEAL)) / LSB
    attenuation = np.polyfit(u, y, 1)[0]
    return points, gain, worst, attenuation, found


def main():
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "transitions.txt"
    else:
        sys.exit("transitions: give the record, or run under signoff")
    try:
        points, gain, worst, attenuation, found = figures(read_record(path))
    except (OSError, ValueError) as error:
        sys.exit(f"transitions: {error}")

    for j, (point, seen) in enumerate(zip(points, found), start=1):
        if not seen:
            print(f"transitions: comparator {j} turns outside the ramp's windows", file=sys.stderr)
        print(f"t{j} = {point:.5f}")
    print(f"gain = {gain:.5f}")
    print(f"worst_lsb = {worst:.5f}")
    print(f"atten = {attenuation:.5f}")


if __name__ == "__main__":
    main()
