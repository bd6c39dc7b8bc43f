"""Reset length after each partial brown-out of the sag bench."""

from dipvane import dip, waves

# Sag bottoms in the bench's order
LEVELS = (0.5, 0.6, 0.7, 0.8, 0.9)
LEVEL_TOLERANCE = 0.02


def name(level):
    return f"low_{level:.1f}".replace(".", "v") + "_us"


def measure_waves(time, vdd, reset_n):
    back = dip.returns(time, vdd)
    if len(back) != len(LEVELS):
        raise waves.WaveformError(f"expected {len(LEVELS)} supply returns, found {len(back)}")
    dip.released_before_first_drop(time, vdd, reset_n)

    drops = [t for t, _ in waves.cross(time, vdd, dip.RETURNED, rising=False)]
    figures = []
    lows = []
    for index, (level, t_return) in enumerate(zip(LEVELS, back)):
        t_drop = max(t for t in drops if t < t_return)
        window = (time >= t_drop) & (time <= t_return)
        bottom = float(vdd[window].min())
        if abs(bottom - level) > LEVEL_TOLERANCE:
            raise waves.WaveformError(
                f"sag {index + 1} reaches {bottom:.3f} V, expected {level:.1f} V")

        # A release counts only before the supply leaves 1.8 V again
        low = dip.low_time(time, vdd, reset_n, t_return)
        t_next = min([t for t in drops if t > t_return], default=time[-1])
        if t_return + low > t_next:
            raise waves.WaveformError(
                f"reset_n never releases after the return at {t_return * 1e3:.3f} ms")
        lows.append(low)
        figures.append((name(level), low * 1e6))

    return figures + [
        ("low_us", min(lows) * 1e6),
        ("release_us", max(lows) * 1e6),
    ]


def measure(path):
    data = waves.read(path, ["vdd", "reset_n"])
    return measure_waves(data["time"], data["vdd"], data["reset_n"])


if __name__ == "__main__":
    waves.main(measure, "sag.txt")
