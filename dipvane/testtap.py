"""Flag response to trip_test at the top of the supply range."""

from dipvane import waves

ASSERT_LIMIT = 50e-6
RELEASE_LIMIT = 1.5e-3 + 50e-6


def measure_waves(time, vdd, trip_test, reset_n):
    raises = waves.cross(time, trip_test, 0.5 * vdd, rising=True)
    lowers = waves.cross(time, trip_test, 0.5 * vdd, rising=False)
    if len(raises) != 1 or len(lowers) != 1 or lowers[0][0] < raises[0][0]:
        raise waves.WaveformError("expected trip_test to rise once and then fall once")
    t_on, t_off = raises[0][0], lowers[0][0]
    if not waves.high_at(time, reset_n, vdd, t_on):
        raise waves.WaveformError("reset_n is not released before trip_test rises")
    if t_off + RELEASE_LIMIT > time[-1]:
        raise waves.WaveformError("the run ends before the release deadline")

    errors = 0
    edges = waves.cross(time, reset_n, 0.5 * vdd, start=t_on)

    # One assertion, soon after trip_test rises, held until it falls
    falls = [t for t, direction in edges if direction < 0]
    if not falls or falls[0] - t_on > ASSERT_LIMIT:
        errors += 1
    rises = [t for t, direction in edges if direction > 0]
    if any(t < t_off for t in rises):
        errors += 1

    # One release after trip_test falls, within t_ready and its allowance
    after = [t for t in rises if t >= t_off]
    if not after or after[0] - t_off > RELEASE_LIMIT:
        errors += 1
    if len(edges) > 2:
        errors += 1
    figures = [("errors", errors)]
    if falls:
        figures.append(("assert_us", (falls[0] - t_on) * 1e6))
    return figures


def measure(path):
    data = waves.read(path, ["vdd", "trip_test", "reset_n"])
    return measure_waves(data["time"], data["vdd"], data["trip_test"], data["reset_n"])


if __name__ == "__main__":
    waves.main(measure, "testtap.txt")
