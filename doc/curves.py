#!/usr/bin/env python3
"""Makes the datasheet's typical curves, doc/curve_*.png, from the runs of make curves."""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dipvane import trimsweep, waves  # noqa: E402

DOC = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_TEMPS = {"tt": 27, "ss_cold": 0, "ff_hot": 70}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
DRAWN = ["ptat_core", "ref_core", "cmp_pair"]

# The specification's windows, drawn as guides
TRIP_WINDOW_V = (1.40, 1.60)
HYST_WINDOW_MV = (20, 60)


SIZE = (6.4, 4.2)
DPI = 100


class CurveError(Exception):
    pass


# Run records

def read_values(folder):
    """Rows of a run's spec/values.csv as (row, corner, conditions, sample, value)."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.exists():
        raise CurveError(f"{path} is missing")
    records = []
    with open(path) as handle:
        for line in csv.DictReader(handle):
            where = line["where"]
            if "," in where:
                continue
            match = re.fullmatch(r"(\w+)((?: \w+=\S+)*)(?: sample (\d+))?", where)
            if not match:
                raise CurveError(f"{path}: cannot read the conditions '{where}'")
            conditions = dict(item.split("=") for item in match.group(2).split())
            try:
                value = float(line["value"])
            except ValueError:
                raise CurveError(f"{path}: row {line['row']} at {where} has no value "
                                 f"('{line['value']}')") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}: row {line['row']} at {where} is not finite")
            sample = int(match.group(3)) if match.group(3) else None
            records.append((line["row"], match.group(1), conditions, sample, value))
    return records


def pick(records, row, corner, sample=None, **conditions):
    """The one value of a row at a corner and conditions, or an error."""
    found = [value for name, where, given, number, value in records
             if name == row and where == corner and number == sample
             and all(float(given.get(key, "nan")) == float(want) for key, want in conditions.items())]
    if len(found) != 1:
        raise CurveError(f"{len(found)} values of {row} at {corner} {conditions} sample {sample}")
    return found[0]


def samples(records, row, corner):
    values = [value for name, where, _, number, value in records
              if name == row and where == corner and number is not None]
    if not values:
        raise CurveError(f"no mismatch samples of {row} at {corner}")
    return np.array(values)


def run_folder(folder, bench, name):
    path = Path(folder) / "spec" / bench / name
    if not path.is_dir():
        raise CurveError(f"run folder {path} is missing")
    return path


def every_run(folder, bench):
    found = sorted(path.parent for path in (Path(folder) / "spec" / bench).glob("*/run.sp"))
    if not found:
        raise CurveError(f"{folder}: no runs of {bench}")
    return found


def netlist(run):
    """'extracted core' or 'schematic', read from the cells that the run simulated."""
    cells = Path(run) / "cells.spice"
    if not cells.exists():
        raise CurveError(f"{cells} is missing")
    text = cells.read_text()
    present = [cell for cell in DRAWN if f".subckt {cell} " in text]
    extracted = [cell for cell in present if f"* {cell}, extracted by Magic" in text]
    if not present:
        return "schematic"
    if extracted != present or present != DRAWN:
        raise CurveError(f"{cells}: drawn cells {present}, of which extracted {extracted}")
    return "extracted core"


def same_netlist(runs):
    runs = list(runs)
    if not runs:
        raise CurveError("no run folders to read the netlist from")
    labels = {netlist(run) for run in runs}
    if len(labels) != 1:
        raise CurveError(f"runs mix netlists: {sorted(labels)}")
    return labels.pop()


def notes_on_trips(label, values):
    for where, value in values:
        if not TRIP_WINDOW_V[0] <= value <= TRIP_WINDOW_V[1]:
            print(f"note: {label} at {where} is {value:.4f} V, outside "
                  f"{TRIP_WINDOW_V[0]:.2f} to {TRIP_WINDOW_V[1]:.2f} V")


def new_figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, **options)


def finish(figure, axes, title, name, **legend):
    """Legend, grid and title of a single-panel curve, then the file."""
    axes.legend(fontsize=legend.pop("fontsize", 8), **legend)
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=9)
    save(figure, name)


def save(figure, name):
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path.relative_to(DOC.parent)} ({path.stat().st_size // 1024} kB)")


# Curves

def swept(folder, name, bench):
    """A sweep folder's records, the values of its swept condition, and its netlist label."""
    records = read_values(folder)
    points = sorted({float(given[name]) for _, _, given, _, _ in records if name in given})
    if len(points) < 3:
        raise CurveError(f"{folder}: only {len(points)} values of {name}")
    return records, points, same_netlist(every_run(folder, bench))


def trip_temperature(root):
    records, temps, label = swept(root / "ramp_temp", "temp", "ramp")

    figure, axes = new_figure()
    for corner in CORNERS:
        fall = [pick(records, "curve_fall", corner, temp=temp) for temp in temps]
        rise = [pick(records, "curve_rise", corner, temp=temp) for temp in temps]
        notes_on_trips("falling trip", [(f"{corner} {temp:g} C", value)
                                        for temp, value in zip(temps, fall)])
        axes.plot(temps, fall, "o-", color=COLOURS[corner], label=f"{corner}, falling")
        axes.plot(temps, rise, "s--", color=COLOURS[corner], markerfacecolor="none",
                  label=f"{corner}, rising")
    for limit in TRIP_WINDOW_V:
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("trip (V)")
    axes.set_ylim(1.38, 1.62)
    finish(figure, axes, f"Trips against temperature, ramp bench, tt, ss_cold and ff_hot, {label}",
           "curve_trip_temp.png", fontsize=7, ncol=3, loc="lower center")


def trip_rate(root):
    records, rates, label = swept(root / "fallrate", "rate", "fallrate")

    # Static trips of the ramp bench at each corner's own temperature
    static = read_values(root / "ramp_temp")
    static_tt = read_values(root / "ramp_samples")

    figure, axes = new_figure()
    lowest = TRIP_WINDOW_V[0]
    for corner in CORNERS:
        fall = [pick(records, "curve_fall_rate", corner, rate=rate) for rate in rates]
        lowest = min(lowest, *fall)
        notes_on_trips("falling trip on a linear fall", [(f"{corner} {rate / 1e3:g} V/ms", value)
                                                          for rate, value in zip(rates, fall)])
        axes.plot(np.array(rates) / 1e3, fall, "o-", color=COLOURS[corner],
                  label=f"{corner}, {CORNER_TEMPS[corner]} C")
        if corner == "tt":
            settled = pick(static_tt, "curve_fall", corner)
        else:
            settled = pick(static, "curve_fall", corner, temp=CORNER_TEMPS[corner])
        axes.axhline(settled, color=COLOURS[corner], linewidth=0.9, linestyle="--")
    axes.plot([], [], "--", color="grey", linewidth=0.9, label="static trip, ramp bench")
    for limit in TRIP_WINDOW_V:
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xlabel("supply fall rate (V/ms)")
    axes.set_ylabel("falling trip (V)")
    axes.set_ylim(math.floor(lowest * 50) / 50 - 0.02, 1.62)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    axes.set_title(f"Falling trip against fall rate, fallrate bench from 1.8 V, {label}",
                   fontsize=9)
    save(figure, "curve_trip_rate.png")


def immunity(root):
    folder = root / "immunity"
    path = folder / "widths.csv"
    if not path.exists():
        raise CurveError(f"{path} is missing")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise CurveError(f"{path} has no depths")
    corners = {row["corner"] for row in rows}
    if len(corners) != 1:
        raise CurveError(f"{path}: mixed corners {corners}")
    corner = corners.pop()
    label = same_netlist(run.parent for run in folder.glob("depth_*/width_*/spec/immunity/*/run.sp"))

    figure, axes = new_figure()
    finite = [float(row["reset_us"]) for row in rows if not math.isinf(float(row["reset_us"]))]
    ceiling_us = max(finite + [1.0]) * 1.5
    edges_only, bounded = [], []
    for row in rows:
        depth = float(row["depth_v"])
        low, high = float(row["no_reset_us"]), float(row["reset_us"])
        if high == 0:
            edges_only.append(depth)
        elif math.isinf(high):
            axes.annotate(f"no reset up to {low:g} us", (depth, ceiling_us * 0.9), ha="center",
                          rotation=90, va="top", fontsize=7)
        else:
            bounded.append((depth, low, high))
    if bounded:
        depths, lows, highs = (np.array(column) for column in zip(*bounded))
        middles = (lows + highs) / 2
        axes.errorbar(depths, middles, yerr=[middles - lows, highs - middles], fmt="o-",
                      color="black", capsize=3, label="shortest resetting width, bisection bounds")
    if edges_only:
        axes.plot(edges_only, [0] * len(edges_only), "v", color="tab:red",
                  label="reset on the 1 us edges alone")
    trip = pick(read_values(root / "ramp_samples"), "curve_fall", corner)
    axes.axvline(trip, color="grey", linestyle=":", linewidth=0.8)
    axes.annotate(f"falling trip {trip:.3f} V", (trip, ceiling_us * 0.05), textcoords="offset points",
                  xytext=(-3, 0), ha="right", va="bottom", rotation=90, fontsize=7)
    axes.set_ylim(-0.1 * ceiling_us, ceiling_us)
    axes.set_xlim(-0.1, 1.6)
    axes.set_xlabel("dip bottom (V), from 1.8 V with 1 us edges")
    axes.set_ylabel("time at the bottom (us)")
    finish(figure, axes, f"Dip immunity, immunity deck, {corner}, {CORNER_TEMPS[corner]} C, {label}",
           "curve_immunity.png", loc="upper left")


def waveforms(root):
    ramp_run = run_folder(root / "ramp_samples", "ramp", "tt")
    dip_run = run_folder(root / "typical", "dip", "tt")
    label = same_netlist([ramp_run, dip_run])
    ramp = waves.read(ramp_run / "ramp.txt", ["vdd", "reset_n", "cmp_out"])
    dip = waves.read(dip_run / "dip.txt", ["vdd", "reset_n"])

    figure, (top, bottom) = new_figure(2)
    top.plot(ramp["time"] * 1e3, ramp["vdd"], color="lightgrey", linewidth=3, label="vdd")
    top.plot(ramp["time"] * 1e3, ramp["cmp_out"], color="tab:blue", linewidth=1.2,
             label="cmp_out")
    top.plot(ramp["time"] * 1e3, ramp["reset_n"], color="tab:red", linewidth=0.9,
             label="reset_n")
    top.set_title(f"Power-up and brown-out, ramp and dip benches, tt, 27 C, {label}",
                  fontsize=9)
    top.set_ylabel("ramp (V)")
    top.legend(fontsize=7, loc="lower left", ncol=3)

    bottom.plot(dip["time"] * 1e3, dip["vdd"], color="lightgrey", linewidth=3, label="vdd")
    bottom.plot(dip["time"] * 1e3, dip["reset_n"], color="tab:red", linewidth=0.9,
                label="reset_n")
    bottom.set_ylabel("dip (V)")
    bottom.set_xlabel("time (ms)")
    bottom.legend(fontsize=7, loc="lower left", ncol=2)
    for axes in (top, bottom):
        axes.set_ylim(-0.1, 2.1)
        axes.grid(alpha=0.3)
    save(figure, "curve_waveforms.png")


def hysteresis_spread(root):
    folder = root / "ramp_samples"
    records = read_values(folder)
    values = samples(records, "curve_hyst_samples", "tt")
    if len(values) != 30:
        raise CurveError(f"{folder}: {len(values)} hysteresis samples, expected 30")
    runs = every_run(folder, "ramp")
    if len(runs) != 31:
        raise CurveError(f"{folder}: {len(runs)} ramp runs, expected the nominal and 30 samples")
    label = same_netlist(runs)
    mean, sigma = values.mean(), values.std(ddof=1)

    figure, axes = new_figure()
    axes.hist(values, bins=np.arange(HYST_WINDOW_MV[0], HYST_WINDOW_MV[1] + 0.1, 2.5),
              color="tab:blue", edgecolor="white")
    for limit in HYST_WINDOW_MV:
        axes.axvline(limit, color="grey", linewidth=0.8, linestyle=":")
    axes.axvline(mean, color="black", linewidth=1)
    axes.text(0.03, 0.95, f"mean {mean:.1f} mV\nsigma {sigma:.2f} mV\n"
              f"{values.min():.1f} to {values.max():.1f} mV", transform=axes.transAxes,
              va="top", fontsize=9)
    axes.set_xlabel("hysteresis, rising less falling trip (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Hysteresis under mismatch, ramp bench, tt, 27 C, 30 fixed-seed samples, "
                   f"{label}", fontsize=9)
    save(figure, "curve_hyst_spread.png")


def supply_current(root):
    folder = root / "supply"
    records = read_values(folder)
    supplies = np.array(sorted({float(given["vdd"]) for _, _, given, _, _ in records
                                if "vdd" in given}))
    if len(supplies) < 3:
        raise CurveError(f"{folder}: only {len(supplies)} supplies")
    label = same_netlist(every_run(folder, "supply"))

    figure, axes = new_figure()
    for corner in CORNERS:
        current = np.array([pick(records, "curve_idd", corner, vdd=vdd) for vdd in supplies])
        released = np.array([pick(records, "curve_released", corner, vdd=vdd) > 0.5
                             for vdd in supplies])
        for state in (released, ~released):
            if np.any(np.diff(current[state]) < 0):
                print(f"note: supply current at {corner} falls with the supply in one flag state")
        steps = [(vdd, after - before) for vdd, before, after
                 in zip(supplies[1:], current[:-1], current[1:]) if after < before]
        for vdd, step in steps:
            print(f"note: supply current at {corner} is not monotonic, {step:.1f} nA at {vdd:g} V")
        axes.plot(supplies, current, "-", color=COLOURS[corner],
                  label=f"{corner}, {CORNER_TEMPS[corner]} C")
        axes.plot(supplies[released], current[released], "o", color=COLOURS[corner])
        axes.plot(supplies[~released], current[~released], "o", color=COLOURS[corner],
                  markerfacecolor="none")
    axes.plot([], [], "o", color="grey", label="reset_n released")
    axes.plot([], [], "o", color="grey", markerfacecolor="none", label="reset_n held low")
    axes.set_xlabel("supply (V), settled after a 100 us power-up")
    axes.set_ylabel("supply current (nA)")
    axes.set_ylim(bottom=0)
    finish(figure, axes, f"Supply current, test mode off, idle bench, tt, ss_cold and ff_hot, {label}",
           "curve_supply_current.png", loc="lower right")


def test_read(root):
    folder = root / "typical"
    run = run_folder(folder, "testread", "tt")
    label = netlist(run)
    error = pick(read_values(folder), "curve_test_error", "tt")
    data = waves.read(run / "testread.txt", ["vdd", "test_en", "vref", "atest"])
    time_ms = data["time"] * 1e3
    shown = time_ms >= 2.9

    figure, axes = new_figure()
    axes.plot(time_ms[shown], data["vref"][shown] * 1e3, color="lightgrey", linewidth=3,
              label="vref")
    axes.plot(time_ms[shown], data["atest"][shown] * 1e3, color="tab:red", linewidth=1,
              label="atest")
    edges = waves.cross(data["time"], data["test_en"], 0.5 * data["vdd"])
    if len(edges) != 2:
        raise CurveError(f"{run}: test_en has {len(edges)} edges, expected entry and exit")
    entry, exit_ = (when * 1e3 for when, _ in edges)
    reading = entry + 0.5
    for when, text in ((entry, "test_en rises"), (reading, f"reading, error {error:.2f} mV"),
                       (exit_, "test_en falls")):
        axes.axvline(when, color="grey", linestyle=":", linewidth=0.8)
        axes.annotate(text, (when, 40), textcoords="offset points", xytext=(-3, 0), ha="right",
                      rotation=90, fontsize=7)
    axes.set_xlabel("time (ms), test_sel high from 3.6 to 3.7 ms")
    axes.set_ylabel("mV")
    finish(figure, axes, f"Test pin after test entry, testread bench, 50 pF and 1 Mohm, tt, 27 C, "
           f"{label}", "curve_test_read.png", loc="upper left")


def buffer_loop(root):
    folder = root / "bufstab"
    records = read_values(folder)
    runs = [run_folder(folder, "bufstab", corner) for corner in CORNERS]
    label = same_netlist(runs)

    figure, (magnitude, phase) = new_figure(2, sharex=True)
    for corner, run in zip(CORNERS, runs):
        data = waves.read(run / "bufstab.txt", ["loop_db", "loop_deg"])
        margin = pick(records, "curve_pm", corner)
        magnitude.plot(data["time"], data["loop_db"], color=COLOURS[corner],
                       label=f"{corner}, {CORNER_TEMPS[corner]} C, phase margin {margin:.1f} deg")
        phase.plot(data["time"], data["loop_deg"], color=COLOURS[corner])
    magnitude.axhline(0, color="grey", linewidth=0.8, linestyle=":")
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-60, 40)
    magnitude.legend(fontsize=7, loc="lower left")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xscale("log")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3)
    magnitude.set_title(f"Test buffer loop gain into 50 pF and 1 Mohm, bufstab bench, {label}",
                        fontsize=9)
    save(figure, "curve_buffer_loop.png")


def code_trip(root):
    """Falling trip against the trim code at 27 C: the ramp bench's static trips at a few codes,
    and the line through code 0's trip that the trimsweep bench's tap ratios give."""
    records, codes, label = swept(root / "trim_codes", "code", "ramp")

    figure, axes = new_figure()
    for corner in CORNERS:
        static = [pick(records, "curve_fall", corner, code=code, temp=27) for code in codes]
        ratios = trimsweep.read_codes(run_folder(root / "trimsweep", "trimsweep", f"{corner}_temp_27.0")
                                      / "codes.txt")
        zero = static[codes.index(0.0)]
        line = [zero * ratios[0] / ratios[code] for code in trimsweep.CODES]
        axes.plot(trimsweep.CODES, line, "-", color=COLOURS[corner], linewidth=1,
                  label=f"{corner}, tap ratios from code 0")
        axes.plot(codes, static, "o", color=COLOURS[corner], label=f"{corner}, static trips")
    axes.axhspan(1.485, 1.515, color="grey", alpha=0.2, label="trimmed window")
    axes.set_xlabel("trim code")
    axes.set_ylabel("falling trip at 27 C (V)")
    finish(figure, axes, f"Falling trip against trim code, 27 C, {label}", "curve_trim_code.png",
           fontsize=7, loc="upper left")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: curves.py RUNS_FOLDER (build/curves after make curves)")
    root = Path(sys.argv[1])
    try:
        for curve in (trip_temperature, trip_rate, immunity, waveforms, hysteresis_spread,
                      supply_current, test_read, buffer_loop, code_trip):
            curve(root)
    except (CurveError, waves.WaveformError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
