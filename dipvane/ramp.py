"""Static trips, start-up and flag errors of the ramp bench."""

import os

import numpy as np

from dipvane import waves, well

# Judged supply range and settled level of the bench
SUPPLY_MIN = waves.SUPPLY_MIN
SETTLED = 1.79

# The flag follows a falling comparator within the driver's gate delay
ASSERT_ALLOW = 10e-6

# A release may trail the comparator by the run's own settled t_ready plus this
RELEASE_ALLOW = 50e-6

# Near the falling trip the comparator takes its regeneration time to flip. A flag that was high
# when the supply fell past the trip may stay high for LOW_ALLOW once the supply is LOW_MARGIN
# below it, and for any time closer than that. A flag that rises below that level is an error.
LOW_MARGIN = 20e-3
LOW_ALLOW = 100e-6

# A trial that held its level must have settled within this of its target
SETTLE_TOLERANCE = 0.5e-3


def runs(time, flags):
    """(start, end) times of each run of True samples."""
    flags = np.asarray(flags, dtype=bool)
    padded = np.concatenate(([False], flags, [False]))
    changes = np.nonzero(padded[1:] != padded[:-1])[0]
    return [(time[start], time[min(end, len(time) - 1)])
            for start, end in zip(changes[0::2], changes[1::2] - 1)]


def power_up(time, vdd, reset_n):
    """Times at which the supply reaches SUPPLY_MIN and SETTLED, and of the flag's first release."""
    valid = vdd >= SUPPLY_MIN
    if not np.any(valid):
        raise waves.WaveformError(f"the supply never reaches {SUPPLY_MIN} V")
    t_valid = time[np.argmax(valid)]

    settled = np.nonzero(vdd >= SETTLED)[0]
    if settled.size == 0:
        raise waves.WaveformError(f"the supply never settles at {SETTLED} V or above")
    t_settle = time[settled[0]]

    if waves.logic(reset_n, vdd)[np.argmax(valid)]:
        return t_valid, t_settle, t_valid
    edges = waves.cross(time, reset_n, 0.5 * vdd, start=t_valid, rising=True)
    if not edges:
        raise waves.WaveformError("reset_n never releases")
    return t_valid, t_settle, edges[0][0]


def falling_trip(time, vdd, reset_n):
    """Time and supply of the flag's first assertion after its power-up release, on a walk."""
    _, _, t_release = power_up(time, vdd, reset_n)
    edges = waves.cross(time, reset_n, 0.5 * vdd, start=t_release, rising=False)
    edges = [edge for edge in edges if edge[0] > t_release]
    if not edges:
        raise waves.WaveformError("reset_n never asserts after its first release")
    return edges[0][0], waves.at(time, vdd, edges[0][0])


TRIAL_FIELDS = ("t_start", "t_end", "target")


def read_trials(path):
    """Trials of the searches, as (kind, start, end, target), from the deck's trials.txt.

    The deck writes a 'trials' line, then for each trial a line 'trial fall' or 'trial rise'
    followed by 't_start = ...', 't_end = ...' and 'target = ...' (ngspice's print).
    """
    body = waves.list_lines(path, "trials", "trial list")
    if len(body) % 4:
        raise waves.WaveformError(f"{path}: {len(body)} lines do not make whole trials")
    trials = []
    for first in range(0, len(body), 4):
        number = first + 2
        heading = body[first].split()
        if len(heading) != 2 or heading[0] != "trial" or heading[1] not in ("fall", "rise"):
            raise waves.WaveformError(f"{path}:{number}: not a trial heading: '{body[first]}'")
        values = waves.printed_values(path, body, first + 1, TRIAL_FIELDS)
        start, end, target = values
        if not start < end:
            raise waves.WaveformError(f"{path}:{number}: the trial ends before it starts")
        trials.append((heading[1], start, end, target))
    return trials


def static_trip(time, vdd, signal, trials, kind):
    """Static trip from the trials of one search, with the levels that bracket it.

    Each trial starts with signal on the far side of the trip (high for a fall, low for a rise)
    and moves the supply to its target. A trial flips when signal crosses half the supply before
    it ends. The trip lies between the highest target that flipped and the lowest that held
    (the other way round for a rise), and every flipped target must lie beyond every held one.
    """
    falling = kind == "fall"
    chosen = [trial for trial in trials if trial[0] == kind]
    if not chosen:
        raise waves.WaveformError(f"no {kind} trials")
    flipped, held = [], []
    for _, start, end, target in chosen:
        armed = waves.high_at(time, signal, vdd, start)
        if armed != falling:
            raise waves.WaveformError(f"{kind} trial at {start * 1e3:.4f} ms does not start "
                                      f"{'high' if falling else 'low'}")
        # The deck stops a trial on the sample where it flips, so its end belongs to it
        window = (time > start) & (time < end)
        high = np.append(waves.logic(signal[window], vdd[window]),
                         waves.high_at(time, signal, vdd, end))
        if np.any(~high if falling else high):
            flipped.append(target)
        else:
            settled = waves.at(time, vdd, end)
            if abs(settled - target) > SETTLE_TOLERANCE:
                raise waves.WaveformError(f"{kind} trial at {start * 1e3:.4f} ms ends at "
                                          f"{settled:.4f} V, not at its {target:.4f} V")
            held.append(target)
    if not flipped or not held:
        raise waves.WaveformError(f"the {kind} trials do not bracket a trip "
                                  f"({len(flipped)} flipped, {len(held)} held)")
    if falling:
        inner, outer = max(flipped), min(held)
    else:
        inner, outer = min(flipped), max(held)
    if (outer <= inner) if falling else (outer >= inner):
        raise waves.WaveformError(f"the {kind} trials disagree: {inner:.5f} V flipped "
                                  f"and {outer:.5f} V held")
    return 0.5 * (inner + outer), inner, outer


def rising_trip(time, vdd, cmp_out, t_from):
    """Supply at the comparator's first rise after t_from, on a walk."""
    edges = waves.cross(time, cmp_out, 0.5 * vdd, start=t_from, rising=True)
    if not edges:
        raise waves.WaveformError(f"cmp_out never rises after {t_from * 1e3:.3f} ms")
    return waves.at(time, vdd, edges[0][0])


def settled_t_ready(time, vdd, reset_n, cmp_out, t_release):
    """Delay of the first release after the power-up release, from its comparator rise, or None.

    The power-up release comes 6 to 10% sooner, because the timer charges faster while pbias
    settles over the first 150 us or so.
    """
    for t_rise, _ in waves.cross(time, cmp_out, 0.5 * vdd, start=t_release, rising=True):
        releases = waves.cross(time, reset_n, 0.5 * vdd, start=t_rise, rising=True)
        falls = waves.cross(time, cmp_out, 0.5 * vdd, start=t_rise, rising=False)
        if releases and (not falls or releases[0][0] < falls[0][0]):
            return releases[0][0] - t_rise
    return None


def flag_errors(time, vdd, reset_n, cmp_out, fall_v):
    """t_ready at power-up and once settled, and the runs where the flag fails to follow the
    comparator or the supply.

    Returns (t_ready, t_ready_settled, low_errors, follow_errors). Every release is held to
    the settled t_ready, or to the power-up one where there is no later release.
    """
    flag_high = waves.logic(reset_n, vdd)
    cmp_high = waves.logic(cmp_out, vdd)
    valid = vdd >= SUPPLY_MIN
    t_valid, _, t_release = power_up(time, vdd, reset_n)

    # Power-up t_ready, from the comparator's last rise before the release
    before = [edge[0] for edge in waves.cross(time, cmp_out, 0.5 * vdd, rising=True)
              if edge[0] <= t_release]
    t_cmp = max(before) if before else t_valid
    t_ready = max(t_release - max(t_cmp, t_valid), 0.0)
    t_ready_settled = settled_t_ready(time, vdd, reset_n, cmp_out, t_release)
    if t_ready_settled is None:
        t_ready_settled = t_ready

    # Flag high well below the falling trip, either rising there or staying past the allowance
    low = valid & (vdd < fall_v - LOW_MARGIN)
    low_errors = 0
    for start, end in runs(time, low & flag_high):
        first = int(np.searchsorted(time, start))
        rose_there = first > 0 and low[first - 1] and not flag_high[first - 1]
        if rose_there or end - start > LOW_ALLOW:
            low_errors += 1

    # Flag high while the comparator reports a low supply
    follow_errors = sum(1 for start, end in runs(time, valid & flag_high & ~cmp_high)
                        if end - start > ASSERT_ALLOW)

    # Flag still low t_ready plus the allowance after the comparator rose
    deadline = t_ready_settled + RELEASE_ALLOW
    for t_rise, _ in waves.cross(time, cmp_out, 0.5 * vdd, start=t_valid, rising=True):
        t_check = t_rise + deadline
        if t_check > time[-1]:
            continue
        window = (time >= t_rise) & (time <= t_check)
        if np.all(cmp_high[window]) and np.all(valid[window]):
            if not waves.high_at(time, reset_n, vdd, t_check):
                follow_errors += 1
    return t_ready, t_ready_settled, low_errors, follow_errors


def measure_waves(time, vdd, reset_n, cmp_out, trials, rising=True):
    """Figures of a run. With rising False the deck ran only the falling search (rising=0), and
    the figures of the rising trip are left out; a run that holds rising trials all the same, or
    a full run without them, is refused."""
    kinds = {trial[0] for trial in trials}
    if rising != ("rise" in kinds):
        raise waves.WaveformError("the run holds rising trials" if not rising
                                  else "no rise trials")
    _, t_settle, t_release = power_up(time, vdd, reset_n)
    release_v = waves.at(time, vdd, t_release)

    # Static trips from the searches, the falling one on the flag and the rising one on the
    # comparator, because the flag releases t_ready later by design
    fall_v, fall_flipped, fall_held = static_trip(time, vdd, reset_n, trials, "fall")
    t_ready, t_ready_settled, low_errors, follow_errors = flag_errors(time, vdd, reset_n, cmp_out, fall_v)
    figures = [("release_v", release_v), ("release_ms", (t_release - t_settle) * 1e3)]
    if rising:
        rise_v, rise_flipped, rise_held = static_trip(time, vdd, cmp_out, trials, "rise")
        figures += [("startup_margin_mv", (release_v - rise_v) * 1e3)]
    figures += [("fall_v", fall_v)]
    if rising:
        figures += [("rise_v", rise_v), ("hyst_mv", (rise_v - fall_v) * 1e3)]
    figures += [("fall_bracket_mv", (fall_held - fall_flipped) * 1e3)]
    if rising:
        figures += [("rise_bracket_mv", (rise_flipped - rise_held) * 1e3)]
    return figures + [
        ("t_ready_us", t_ready * 1e6),
        ("t_ready_settled_us", t_ready_settled * 1e6),
        ("low_errors", low_errors),
        ("follow_errors", follow_errors),
        ("errors", low_errors + follow_errors),
    ]


def measure(path, rising=True):
    data = waves.read(path, ["vdd", "reset_n", "cmp_out"] + well.COLUMNS)
    trials = read_trials(os.path.join(os.path.dirname(path), "trials.txt"))
    return measure_waves(data["time"], data["vdd"], data["reset_n"], data["cmp_out"], trials,
                         rising) + well.from_data(data)


if __name__ == "__main__":
    waves.main(measure, "ramp.txt")
