"""Trim code held by the latch while the flag is low, through sags, and cleared by a power cycle."""

import os

import numpy as np

from dipvane import ramp, waves

# Latch nodes, bit 4 (the sign) first, and their complements
BITS = ("code4", "code3", "code2", "code1", "code0")
COMPLEMENTS = tuple(f"{bit}_b" for bit in BITS)
COLUMNS = ("vdd", "reset_n", "cmp_out") + BITS + COMPLEMENTS

# trim_load is high for 20 us from t_load. The deck writes its edges into PWL sources during the
# run, where ngspice does not stop at their corners, so an edge may land a solver step early.
# The code is not judged within LOAD_MARGIN of t_load on either side.
LOAD_MARGIN = 30e-6

# A held level must have settled within this of its target, and the deep sag's bottom must lie
# within DEPTH_TOLERANCE of its level
LEVEL_TOLERANCE = 1e-3
DEPTH_TOLERANCE = 0.02

# The power cycle must bring the supply below this, and a return counts once it passes RETURNED
CYCLE_BOTTOM = 0.05
RETURNED = 1.79

PHASE_FIELDS = ("code", "sag", "deep", "trip", "rest", "t_rest", "t_load", "t_back", "t_sag",
                "t_return", "t_deep", "t_cycle")


def read_phases(path):
    """{name: value} of the deck's phases.txt: a 'phases' line, then one 'name = value' line for
    each of PHASE_FIELDS in that order (ngspice's print)."""
    body = waves.list_lines(path, "phases", "phase list")
    if len(body) != len(PHASE_FIELDS):
        raise waves.WaveformError(f"{path}: {len(body)} values, expected {len(PHASE_FIELDS)}")
    phases = dict(zip(PHASE_FIELDS, waves.printed_values(path, body, 0, PHASE_FIELDS)))
    if phases["code"] != round(phases["code"]) or not -16 <= phases["code"] <= 15:
        raise waves.WaveformError(f"{path}: code {phases['code']:g} is not a 5-bit code")
    times = [phases[name] for name in PHASE_FIELDS if name.startswith("t_")]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise waves.WaveformError(f"{path}: the phases are not in time order")
    return phases


def codes(vdd, bits, complements):
    """Signed code that the latch holds at each sample, nan where a bit and its complement
    do not read opposite levels."""
    value = np.zeros(len(vdd))
    valid = np.ones(len(vdd), dtype=bool)
    for weight, (bit, complement) in enumerate(zip(bits[::-1], complements[::-1])):
        high = waves.logic(bit, vdd)
        valid &= high != waves.logic(complement, vdd)
        value += np.where(high, 2 ** weight, 0)
    value = np.where(value >= 16, value - 32, value)
    return np.where(valid, value, np.nan)


def code_at(time, code, when):
    """Code of the last sample at or before when."""
    return float(code[max(int(np.searchsorted(time, when, side="right")) - 1, 0)])


def code_mismatches(time, code, windows):
    """Windows (start, end, expected) in which any sample reads another code."""
    count = 0
    for start, end, expected in windows:
        window = (time >= start) & (time <= end)
        if not np.any(window):
            raise waves.WaveformError(f"no samples from {start * 1e3:.3f} to {end * 1e3:.3f} ms")
        if not np.all(code[window] == expected):
            count += 1
    return count


def settled_level(time, vdd, when, target, what):
    level = waves.at(time, vdd, when)
    if abs(level - target) > LEVEL_TOLERANCE:
        raise waves.WaveformError(f"the {what} ends at {level:.4f} V, not at its {target:.4f} V")
    return level


def edges_between(time, signal, vdd, start, end, rising):
    return [t for t, _ in waves.cross(time, signal, 0.5 * vdd, start=start, rising=rising)
            if t <= end]


def rest_releases(time, vdd, reset_n, cmp_out, phases):
    """Flag releases from the start of the rest to its end, counting a flag that never asserted
    before it as one.

    The rest must lie above the untrimmed rising trip, which the comparator shows by rising
    there before the load. Otherwise the rest tests nothing, and the bench fails.
    """
    t_rest, t_load, t_back = phases["t_rest"], phases["t_load"], phases["t_back"]
    settled_level(time, vdd, t_back, phases["rest"], "rest")
    if not edges_between(time, cmp_out, vdd, t_rest, t_load, rising=True):
        raise waves.WaveformError(f"cmp_out does not rise at the rest of {phases['rest']:.4f} V "
                                  f"before the load, so the rest is not above the rising trip")
    count = len(edges_between(time, reset_n, vdd, t_rest, t_back, rising=True))
    return count + int(waves.high_at(time, reset_n, vdd, t_rest))


def sag_figures(time, vdd, reset_n, phases):
    """Assertions and releases through the sag, and whether the flag is released again when
    the deep sag starts."""
    t_sag, t_return, t_deep = phases["t_sag"], phases["t_return"], phases["t_deep"]
    if not waves.high_at(time, reset_n, vdd, t_sag):
        raise waves.WaveformError("reset_n is not released before the sag")
    level = settled_level(time, vdd, t_return, phases["sag"], "sag")
    asserts = len(edges_between(time, reset_n, vdd, t_sag, t_return, rising=False))
    releases = len(edges_between(time, reset_n, vdd, t_sag, t_return, rising=True))
    return level, asserts, releases, waves.high_at(time, reset_n, vdd, t_deep)


def cycle_release(time, vdd, reset_n, phases):
    """Time of the flag's release after the power cycle."""
    t_cycle = phases["t_cycle"]
    after = time >= t_cycle
    if not np.any(after) or vdd[after].min() > CYCLE_BOTTOM:
        raise waves.WaveformError(f"the power cycle does not reach {CYCLE_BOTTOM} V")
    t_bottom = time[after][np.argmin(vdd[after])]
    back = waves.cross(time, vdd, RETURNED, start=t_bottom, rising=True)
    if not back:
        raise waves.WaveformError("the supply does not return after the power cycle")
    releases = waves.cross(time, reset_n, 0.5 * vdd, start=back[0][0], rising=True)
    if not releases:
        raise waves.WaveformError("reset_n never releases after the power cycle")
    return releases[0][0]


def measure_waves(columns, trials, phases):
    time, vdd, reset_n, cmp_out = (columns[name] for name in ("time", "vdd", "reset_n", "cmp_out"))
    t_cycle = phases["t_cycle"]
    loaded = phases["code"]

    # untrimmed falling trips before and after the power cycle
    before = [trial for trial in trials if trial[2] <= t_cycle]
    after = [trial for trial in trials if trial[1] >= t_cycle]
    if len(before) + len(after) != len(trials):
        raise waves.WaveformError("a trial spans the power cycle")
    fall_v, flipped, held = ramp.static_trip(time, vdd, reset_n, before, "fall")
    fall_after_v, _, _ = ramp.static_trip(time, vdd, reset_n, after, "fall")
    bracket = held - flipped
    if abs(phases["trip"] - fall_v) > 1e-6:
        raise waves.WaveformError(f"the deck rested from a trip of {phases['trip']:.5f} V, "
                                  f"the trials give {fall_v:.5f} V")

    # flag through the rest and the sag
    releases_at_rest = rest_releases(time, vdd, reset_n, cmp_out, phases)
    sag_v, asserts, releases, released_after = sag_figures(time, vdd, reset_n, phases)
    sag_errors = abs(asserts - 1) + releases + int(not released_after)

    # latch contents: 0 from power-up to the load, the loaded code to the power cycle, 0 after it
    code = codes(vdd, [columns[name] for name in BITS], [columns[name] for name in COMPLEMENTS])
    _, _, t_release = ramp.power_up(time, vdd, reset_n)
    t_cleared = cycle_release(time, vdd, reset_n, phases)
    deep = vdd[(time >= phases["t_deep"]) & (time <= t_cycle)].min()
    if abs(deep - phases["deep"]) > DEPTH_TOLERANCE:
        raise waves.WaveformError(f"the deep sag reaches {deep:.3f} V, not {phases['deep']:.3f} V")
    mismatches = code_mismatches(time, code, [
        (t_release, phases["t_load"] - LOAD_MARGIN, 0),
        (phases["t_load"] + LOAD_MARGIN, t_cycle, loaded),
        (t_cleared, time[-1], 0),
    ])
    trip_mismatch = int(abs(fall_after_v - fall_v) > bracket + 1e-9)

    return [
        ("fall_v", fall_v),
        ("fall_after_v", fall_after_v),
        ("trip_shift_mv", (fall_after_v - fall_v) * 1e3),
        ("fall_bracket_mv", bracket * 1e3),
        ("rest_v", phases["rest"]),
        ("sag_v", sag_v),
        ("code_held", code_at(time, code, phases["t_return"])),
        ("code_deep", code_at(time, code, t_cycle)),
        ("code_cleared", code_at(time, code, time[-1])),
        ("rest_releases", releases_at_rest),
        ("sag_asserts", asserts),
        ("sag_releases", releases),
        ("sag_errors", sag_errors),
        ("code_mismatches", mismatches),
        ("trip_mismatch", trip_mismatch),
        ("errors", releases_at_rest + sag_errors + mismatches + trip_mismatch),
    ]


def measure(path):
    columns = waves.read(path, COLUMNS)
    folder = os.path.dirname(path)
    trials = ramp.read_trials(os.path.join(folder, "trials.txt"))
    phases = read_phases(os.path.join(folder, "phases.txt"))
    return measure_waves(columns, trials, phases)


if __name__ == "__main__":
    waves.main(measure, "trimhold.txt")
