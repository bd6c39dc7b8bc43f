"""Flag edges of the fastedge bench, fast falls that stay above the falling-trip window."""

from dipvane import ramp, waves

# A fall is the supply leaving its top through this level
FALL_LEVEL = 1.8

FALLS = 2


def measure_waves(time, vdd, reset_n):
    _, _, t_release = ramp.power_up(time, vdd, reset_n)

    falls = [t for t, _ in waves.cross(time, vdd, FALL_LEVEL, rising=False)]
    if len(falls) != FALLS:
        raise waves.WaveformError(f"expected {FALLS} supply falls, found {len(falls)}")
    if t_release >= falls[0]:
        raise waves.WaveformError("reset_n is not released before the first fall")

    edges = [t for t, _ in waves.cross(time, reset_n, 0.5 * vdd, start=t_release) if t > t_release]
    return [("edges", len(edges))]


def measure(path):
    data = waves.read(path, ["vdd", "reset_n"])
    return measure_waves(data["time"], data["vdd"], data["reset_n"])


if __name__ == "__main__":
    waves.main(measure, "fastedge.txt")
