#!/usr/bin/env python3
"""Shortest supply dip that resets the detector, by bisection on the width at each depth."""

import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/curves.toml"
CORNER = "tt"
DEPTHS_V = [1.45, 1.4, 1.3, 1.2, 1.1, 1.0, 0.8, 0.5, 0.0]

# Widths are the time at the bottom of the dip, between the 1 us edges
WIDEST_US = 200.0
NARROWEST_US = 0.1
RESOLUTION = 0.05

# One ngspice run per worker, three at a time
WORKERS = 3


class RunError(Exception):
    pass


def resets(folder, depth, width_us):
    """Run the immunity deck once and return True if the flag asserted."""
    out = folder / f"width_{width_us:.4g}us"
    command = ["signoff", "sim", CONFIG, "immunity", "--corner", CORNER,
               "--at", f"depth={depth}", "--at", f"width={width_us:.4g}u",
               "-j", "1", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)

    values = out / "spec" / "values.csv"
    if not values.exists():
        raise RunError(f"{values} is missing (signoff exit {result.returncode})")
    with open(values) as handle:
        found = [row["value"] for row in csv.DictReader(handle) if row["row"] == "curve_reset"]
    if len(found) != 1 or found[0] not in ("0", "0.0", "1", "1.0"):
        raise RunError(f"{values}: no single 0 or 1 for curve_reset, found {found}")
    return float(found[0]) > 0.5


def shortest_reset(folder, depth):
    """(no_reset_us, reset_us, runs): the dip width lies between the two bounds."""
    runs = 0

    def trial(width_us):
        nonlocal runs
        runs += 1
        return resets(folder, depth, width_us)

    if trial(0.0):
        return 0.0, 0.0, runs
    if not trial(WIDEST_US):
        return WIDEST_US, math.inf, runs

    low, high = 0.0, WIDEST_US
    while high - low > max(RESOLUTION * high, NARROWEST_US):
        middle = math.sqrt(low * high) if low > 0 else high / 8
        if trial(middle):
            high = middle
        else:
            low = middle
    return low, high, runs


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: immunity.py OUTPUT_FOLDER")
    root = Path(sys.argv[1])
    root.mkdir(parents=True, exist_ok=True)

    def one(depth):
        return depth, shortest_reset(root / f"depth_{depth:g}", depth)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, DEPTHS_V))

    with open(root / "widths.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["depth_v", "no_reset_us", "reset_us", "runs", "corner"])
        for depth, (low, high, runs) in results:
            writer.writerow([depth, low, high, runs, CORNER])
            print(f"dip to {depth:g} V: no reset at {low:.3g} us, reset at {high:.3g} us ({runs} runs)")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"error: {error}")
