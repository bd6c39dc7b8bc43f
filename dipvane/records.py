"""Records too long for ngspice, run on the model at each corner's block parameters.

Usage: python3 -m dipvane.records RUNS OUT.md, where RUNS/C is the --out folder of
`signoff sim signoff/dipvane.toml model --corner C` for each corner C.
"""

import math
import multiprocessing
import os
import random
import subprocess
import sys

import numpy as np

from dipvane import model, ramp, waves

CORNERS = ("tt", "ss_cold", "ff_hot")

# Model step of the long records, s
TICK = 1e-6

# Brown-out sequence
CYCLES = 1000
SEED = 7
HOLD = 2e-3
EDGE = 10e-6

# A dip this far below the model's falling trip, for this long, must give a reset
MISS_MARGIN = 0.02
MISS_WIDTH = 100e-6


# Profiles


def power_up():
    return [(0.0, 0.0), (1.0, 1.8), (1.005, 1.8)]


def discharge(step=0.1, period=0.1, width=2e-3, edge=10e-6):
    """1.95 V to 1.1 V over 10 s, with a load step of `step` volts every `period` seconds."""
    points = [(0.0, 0.0), (100e-6, 1.95), (5e-3, 1.95)]
    start, end = 5e-3, 5e-3 + 10.0

    def base(t):
        return 1.95 - 0.85 * (t - start) / (end - start)

    t = start + period
    while t + width + 2 * edge < end:
        points += [(t, base(t)), (t + edge, base(t) - step), (t + edge + width, base(t + width) - step),
                   (t + 2 * edge + width, base(t + 2 * edge + width))]
        t += period
    points.append((end, 1.1))
    points.append((end + 5e-3, 1.1))
    return points


def brownout(cycles=CYCLES, seed=SEED):
    """Settled supply, then dips of random depth (0 to 1.7 V) and width (10 us to 1 ms).

    Returns the profile and each dip's (start, depth, width).
    """
    generator = random.Random(seed)
    points = [(0.0, 0.0), (100e-6, 1.8)]
    t = 3e-3
    dips = []
    for _ in range(cycles):
        depth = generator.uniform(0.0, 1.7)
        width = math.exp(generator.uniform(math.log(10e-6), math.log(1e-3)))
        points += [(t, 1.8), (t + EDGE, depth), (t + EDGE + width, depth), (t + 2 * EDGE + width, 1.8)]
        dips.append((t, depth, width))
        t += 2 * EDGE + width + HOLD
    points.append((t, 1.8))
    return points, dips


# Measurements


def flag_runs(time, vdd, reset_n):
    """(fall, rise) times of each time the flag is low after its first release; rise is None
    for a flag still low at the end."""
    high = waves.logic(reset_n, vdd)
    if not np.any(high):
        raise waves.WaveformError("reset_n never releases")
    first = int(np.argmax(high))
    lows = ramp.runs(time[first:], ~high[first:])
    if lows and not high[-1]:
        lows[-1] = (lows[-1][0], None)
    return lows


def power_up_figures(time, vdd, reset_n):
    high = waves.logic(reset_n, vdd)
    if not np.any(high):
        raise waves.WaveformError("reset_n never releases")
    release = int(np.argmax(high))
    return {"release_v": float(vdd[release]), "release_s": float(time[release]),
            "later_resets": len(flag_runs(time, vdd, reset_n))}


def discharge_figures(time, vdd, reset_n, end):
    runs = flag_runs(time, vdd, reset_n)
    if not runs:
        raise waves.WaveformError("reset_n never asserts during the discharge")
    lengths = [rise - fall for fall, rise in runs if rise is not None]
    return {
        "first_assert_s": float(runs[0][0]),
        "first_assert_v": waves.at(time, vdd, runs[0][0]),
        "resets": len(runs),
        "shortest_reset_us": min(lengths) * 1e6 if lengths else float("nan"),
        "low_at_end": int(runs[-1][1] is None and runs[-1][0] < end),
    }


def brownout_figures(time, vdd, reset_n, dips, fall_v, rise_v):
    """Each dip is a reset if the flag falls between its start and the next dip's start.

    missed: dips at least MISS_MARGIN below the falling trip for MISS_WIDTH or longer with no
    reset. spurious: resets of dips that stay above the rising trip.
    """
    runs = flag_runs(time, vdd, reset_n)
    falls = np.array([fall for fall, _ in runs])
    starts = [start for start, _, _ in dips] + [time[-1] + 1.0]
    resets = missed = spurious = 0
    shortest = float("inf")
    for index, (start, depth, width) in enumerate(dips):
        inside = [run for run, fall in zip(runs, falls) if start <= fall < starts[index + 1]]
        if inside:
            resets += 1
            fall, rise = inside[0]
            back = start + 2 * EDGE + width
            if rise is not None:
                shortest = min(shortest, rise - max(back, fall))
            if depth > rise_v:
                spurious += 1
        elif depth < fall_v - MISS_MARGIN and width >= MISS_WIDTH:
            missed += 1
    return {"cycles": len(dips), "resets": resets, "missed": missed, "spurious": spurious,
            "shortest_reset_us": shortest * 1e6 if resets else float("nan")}


# Runs


def read_params(path):
    params = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            name, value = line.split()
            params[name] = float(value)
    return params


def run_corner(params_path, folder):
    params = read_params(params_path)
    params["TICK"] = TICK
    model.write_params(params, folder, os.path.basename(os.path.dirname(params_path)))

    data = model.run_model(folder, power_up(), "power_up", every=1000, tick=TICK)
    up = power_up_figures(data["time"], data["vdd"], data["reset_n"])

    profile = discharge()
    data = model.run_model(folder, profile, "discharge", every=1000, tick=TICK)
    down = discharge_figures(data["time"], data["vdd"], data["reset_n"], profile[-1][0])

    profile, dips = brownout()
    data = model.run_model(folder, profile, "brownout", every=1000, tick=TICK)

    # the model's own static trips, from the same parameters
    trips = model.run_static(folder, params, every=100, tick=TICK)
    cycles = brownout_figures(data["time"], data["vdd"], data["reset_n"], dips,
                              trips["fall_v"], trips["rise_v"])
    return up, down, cycles, trips


def run_safely(params, folder):
    os.makedirs(folder, exist_ok=True)
    try:
        return run_corner(params, folder)
    except (model.ModelError, waves.WaveformError) as error:
        return str(error)


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs, out = sys.argv[1], sys.argv[2]
    jobs = []
    for corner in CORNERS:
        params = os.path.join(runs, corner, "spec", "model", corner, "params.txt")
        if not os.path.exists(params):
            print(f"error: no model run for {corner}: {params} is missing", file=sys.stderr)
            return 1
        jobs.append((params, os.path.join(runs, "long", corner)))

    # one corner a process
    with multiprocessing.Pool(len(jobs)) as pool:
        outcomes = pool.starmap(run_safely, jobs)
    results = {}
    for corner, outcome in zip(CORNERS, outcomes):
        if isinstance(outcome, str):
            print(f"error: {corner}: {outcome}", file=sys.stderr)
            return 1
        results[corner] = outcome

    with open(out, "w") as handle:
        handle.write(report(results, commit()))
    print(f"wrote {out}")
    return 0


def report(results, revision):
    lines = [
        "# Long records on the model",
        "",
        f"Generated by `make records` (dipvane/records.py) on commit {revision}. Each corner runs the",
        "real-number model with the parameters that the model bench measured at that corner",
        "(`signoff sim signoff/dipvane.toml model --corner C`, drawn core extracted), at a 1 us step.",
        "These are model figures, not transistor figures.",
        "",
        "## Power-up over 1 s",
        "",
        "The supply rises linearly from 0 to 1.8 V in 1 s.",
        "",
        "| Corner | Release supply (V) | Release time (s) | Resets after release |",
        "| --- | --- | --- | --- |",
    ]
    for corner, (up, _, _, _) in results.items():
        lines.append(f"| {corner} | {up['release_v']:.4f} | {up['release_s']:.4f} | {up['later_resets']} |")
    lines += [
        "",
        "## Battery discharge",
        "",
        "The supply falls linearly from 1.95 V to 1.1 V over 10 s. Every 100 ms a load step pulls it",
        "100 mV lower for 2 ms. The first assertion comes when a load step reaches the falling trip.",
        "",
        "| Corner | First assertion (s) | Supply there (V) | Resets | Shortest reset (us) | Low at the end |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for corner, (_, down, _, _) in results.items():
        lines.append(f"| {corner} | {down['first_assert_s']:.3f} | {down['first_assert_v']:.4f} | "
                     f"{down['resets']} | {down['shortest_reset_us']:.0f} | {'yes' if down['low_at_end'] else 'no'} |")
    lines += [
        "",
        f"## Brown-out sequence of {CYCLES} cycles",
        "",
        f"From 1.8 V, dips of random depth (0 to 1.7 V) and width (10 us to 1 ms, log-uniform),",
        f"with 10 us edges and 2 ms at 1.8 V after each, from a fixed seed ({SEED}). A dip counts as",
        f"missed if it goes {MISS_MARGIN * 1e3:.0f} mV below the model's falling trip for {MISS_WIDTH * 1e6:.0f} us or longer",
        "without a reset, and as spurious if it resets while staying above the rising trip.",
        "The shortest reset is timed from the supply's return.",
        "",
        "| Corner | Model trips (V) | Cycles | Resets | Missed | Spurious | Shortest reset (us) |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for corner, (_, _, cycles, trips) in results.items():
        lines.append(f"| {corner} | {trips['fall_v']:.4f} / {trips['rise_v']:.4f} | {cycles['cycles']} | "
                     f"{cycles['resets']} | {cycles['missed']} | {cycles['spurious']} | "
                     f"{cycles['shortest_reset_us']:.0f} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
