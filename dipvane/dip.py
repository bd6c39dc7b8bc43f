"""Reset length after a fast supply dip and after a power cycle."""

from dipvane import waves

# A return is the supply climbing back through this level after a dip below LOST
RETURNED = 1.79
LOST = 1.0


def returns(time, vdd):
    """Times at which the supply climbs back through RETURNED after each drop below LOST."""
    found = []
    for t_drop, _ in waves.cross(time, vdd, LOST, rising=False):
        back = waves.cross(time, vdd, RETURNED, start=t_drop, rising=True)
        if back and back[0][0] not in found:
            found.append(back[0][0])
    return found


def low_time(time, vdd, reset_n, t_return):
    """Time that reset_n stays low after t_return. A flag that never rises is an error."""
    if waves.high_at(time, reset_n, vdd, t_return):
        return 0.0
    edges = waves.cross(time, reset_n, 0.5 * vdd, start=t_return, rising=True)
    if not edges:
        raise waves.WaveformError(f"reset_n never releases after the return at {t_return * 1e3:.3f} ms")
    return edges[0][0] - t_return


def released_before_first_drop(time, vdd, reset_n):
    """A flag that is still low when the supply first leaves its settled level is an error."""
    first_drop = waves.cross(time, vdd, RETURNED, rising=False)[0][0]
    if not waves.high_at(time, reset_n, vdd, first_drop):
        raise waves.WaveformError("reset_n is not released before the supply first drops")


def measure_waves(time, vdd, reset_n):
    back = returns(time, vdd)
    if len(back) != 2:
        raise waves.WaveformError(f"expected two supply returns, found {len(back)}")
    released_before_first_drop(time, vdd, reset_n)

    dip_low, cycle_low = (low_time(time, vdd, reset_n, t) for t in back)
    return [
        ("dip_low_us", dip_low * 1e6),
        ("cycle_low_us", cycle_low * 1e6),
        ("low_us", min(dip_low, cycle_low) * 1e6),
        ("release_us", max(dip_low, cycle_low) * 1e6),
    ]


def measure(path):
    data = waves.read(path, ["vdd", "reset_n"])
    return measure_waves(data["time"], data["vdd"], data["reset_n"])


if __name__ == "__main__":
    waves.main(measure, "dip.txt")
