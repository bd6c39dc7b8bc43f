"""Trips, start-up and flag errors of the ramp bench."""

import numpy as np

from dipvane import waves

# Judged supply range and settled level of the bench
SUPPLY_MIN = 1.1
SETTLED = 1.79

# The flag follows a falling comparator within the driver's gate delay
ASSERT_ALLOW = 10e-6

# A release may trail the comparator by the run's own power-up t_ready plus this
RELEASE_ALLOW = 50e-6

# The walk is judged below the falling trip less this, so the edge sample itself is no error
TRIP_GUARD = 1e-3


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
    """Time and supply of the flag's first assertion after its power-up release."""
    _, _, t_release = power_up(time, vdd, reset_n)
    edges = waves.cross(time, reset_n, 0.5 * vdd, start=t_release, rising=False)
    edges = [edge for edge in edges if edge[0] > t_release]
    if not edges:
        raise waves.WaveformError("reset_n never asserts after its first release")
    return edges[0][0], waves.at(time, vdd, edges[0][0])


def measure_waves(time, vdd, reset_n, cmp_out):
    flag_high = waves.logic(reset_n, vdd)
    cmp_high = waves.logic(cmp_out, vdd)
    valid = vdd >= SUPPLY_MIN
    t_valid, t_settle, t_release = power_up(time, vdd, reset_n)
    release_v = waves.at(time, vdd, t_release)

    # Falling trip on the walk down
    t_fall, fall_v = falling_trip(time, vdd, reset_n)

    # Rising trip at the comparator, after the bottom of the walk
    after = time >= t_fall
    t_bottom = time[after][np.argmin(vdd[after])]
    edges = waves.cross(time, cmp_out, 0.5 * vdd, start=t_bottom, rising=True)
    if not edges:
        raise waves.WaveformError("cmp_out never rises after the bottom of the walk")
    rise_v = waves.at(time, vdd, edges[0][0])

    # Power-up t_ready, from the comparator's last rise before the release
    before = [edge[0] for edge in waves.cross(time, cmp_out, 0.5 * vdd, rising=True)
              if edge[0] <= t_release]
    t_cmp = max(before) if before else t_valid
    t_ready = max(t_release - max(t_cmp, t_valid), 0.0)

    # Flag high below the falling trip
    low_errors = len(runs(time, valid & flag_high & (vdd < fall_v - TRIP_GUARD)))

    # Flag high while the comparator reports a low supply
    follow_errors = sum(1 for start, end in runs(time, valid & flag_high & ~cmp_high)
                        if end - start > ASSERT_ALLOW)

    # Flag still low t_ready plus the allowance after the comparator rose
    deadline = t_ready + RELEASE_ALLOW
    for t_rise, _ in waves.cross(time, cmp_out, 0.5 * vdd, start=t_valid, rising=True):
        t_check = t_rise + deadline
        if t_check > time[-1]:
            continue
        window = (time >= t_rise) & (time <= t_check)
        if np.all(cmp_high[window]) and np.all(valid[window]):
            if not waves.at(time, reset_n, t_check) > 0.5 * waves.at(time, vdd, t_check):
                follow_errors += 1

    return [
        ("release_v", release_v),
        ("release_ms", (t_release - t_settle) * 1e3),
        ("startup_margin_mv", (release_v - rise_v) * 1e3),
        ("fall_v", fall_v),
        ("rise_v", rise_v),
        ("hyst_mv", (rise_v - fall_v) * 1e3),
        ("t_ready_us", t_ready * 1e6),
        ("low_errors", low_errors),
        ("follow_errors", follow_errors),
        ("errors", low_errors + follow_errors),
    ]


def measure(path):
    data = waves.read(path, ["vdd", "reset_n", "cmp_out"])
    return measure_waves(data["time"], data["vdd"], data["reset_n"], data["cmp_out"])


if __name__ == "__main__":
    waves.main(measure, "ramp.txt")
