"""Flag edges and reset lengths of the bounce bench, battery insertion with bouncing contacts."""

from dipvane import waves

# A return is the supply climbing back through RETURNED after a drop below LOST
RETURNED = 1.79
LOST = 1.0

# Judged supply range, and the highest falling trip that the specification allows
SUPPLY_MIN = 1.1
FALL_MAX = 1.60

# A return that holds this long must end in a release
HELD = 2e-3


def returns(time, vdd):
    """Times at which the supply reaches RETURNED, at insertion and after each drop."""
    starts = [0.0] + [t for t, _ in waves.cross(time, vdd, LOST, rising=False)]
    found = []
    for start in starts:
        back = waves.cross(time, vdd, RETURNED, start=start, rising=True)
        if back and back[0][0] not in found:
            found.append(back[0][0])
    return found


def measure_waves(time, vdd, reset_n):
    releases = [t for t, _ in waves.cross(time, reset_n, 0.5 * vdd, rising=True)
                if waves.at(time, vdd, t) >= SUPPLY_MIN]
    drops = [t for t, _ in waves.cross(time, vdd, LOST, rising=False)]

    resets = []
    for t_return in returns(time, vdd):
        t_drop = min([t for t in drops if t > t_return], default=time[-1])
        inside = [t for t in releases if t_return <= t < t_drop]
        if inside:
            resets.append(inside[0] - t_return)
        elif t_drop - t_return >= HELD:
            raise waves.WaveformError(
                f"reset_n never releases after the return at {t_return * 1e3:.3f} ms")
    if not resets:
        raise waves.WaveformError("reset_n never releases")

    low_edges = len([t for t in releases if waves.at(time, vdd, t) < FALL_MAX])
    return [
        ("low_edges", low_edges),
        ("min_reset_us", min(resets) * 1e6),
        ("max_reset_us", max(resets) * 1e6),
        ("releases", len(resets)),
    ]


def measure(path):
    data = waves.read(path, ["vdd", "reset_n"])
    return measure_waves(data["time"], data["vdd"], data["reset_n"])


if __name__ == "__main__":
    waves.main(measure, "bounce.txt")
