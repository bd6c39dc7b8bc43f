"""Flag edges and reset lengths of the bounce bench, battery insertion with bouncing contacts."""

from dipvane import dip, ramp, waves

# Highest falling trip that the specification allows
FALL_MAX = 1.60

# A return that holds this long must end in a release
HELD = 2e-3


def measure_waves(time, vdd, reset_n):
    releases = [t for t, _ in waves.cross(time, reset_n, 0.5 * vdd, rising=True)
                if waves.at(time, vdd, t) >= ramp.SUPPLY_MIN]
    drops = [t for t, _ in waves.cross(time, vdd, dip.LOST, rising=False)]

    # Insertion, then every return after a drop
    insertion = waves.cross(time, vdd, dip.RETURNED, rising=True)[:1]
    resets = []
    for t_return in [t for t, _ in insertion] + dip.returns(time, vdd):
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
