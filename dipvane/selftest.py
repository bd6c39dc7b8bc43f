"""Self-test run of the sequencer on the detector, read from the pins."""

from dipvane import waves


def measure_waves(time, vdd, reset_n, trip_test, test_done, test_pass):
    """pass is 1 for a run that ends with done and pass high after a real trip and release.

    The request must follow the power-up release, the flag must fall while trip_test is high
    and rise only after trip_test falls, and done must come after that release. Times are in
    us: request_us and done_us from the start of the run, assert_us from the request, and
    release_us from the fall of trip_test.
    """
    half = 0.5 * vdd
    flag_edges = waves.cross(time, reset_n, half)
    requests = waves.cross(time, trip_test, half, rising=True)
    drops = waves.cross(time, trip_test, half, rising=False)
    figures = []
    good = True

    # request after the power-up release
    powerups = [t for t, direction in flag_edges if direction > 0]
    if len(requests) != 1 or not powerups or requests[0][0] < powerups[0]:
        good = False
    t_request = requests[0][0] if requests else None
    if t_request is not None:
        figures.append(("request_us", t_request * 1e6))

    # flag falls while the request is high
    t_drop = None
    if t_request is not None:
        later = [t for t, _ in drops if t > t_request]
        t_drop = later[0] if later else None
        falls = [t for t, direction in flag_edges if direction < 0 and t > t_request]
        if t_drop is None or not falls or falls[0] > t_drop:
            good = False
        else:
            figures.append(("assert_us", (falls[0] - t_request) * 1e6))
            if any(direction > 0 and falls[0] < t < t_drop for t, direction in flag_edges):
                good = False

    # release after the request drops, then done
    t_release = None
    if t_drop is not None:
        rises = [t for t, direction in flag_edges if direction > 0 and t > t_drop]
        if rises:
            t_release = rises[0]
            figures.append(("release_us", (t_release - t_drop) * 1e6))
        else:
            good = False
    dones = waves.cross(time, test_done, half, rising=True)
    if dones:
        figures.append(("done_us", dones[-1][0] * 1e6))
    if t_release is None or not dones or dones[-1][0] < t_release:
        good = False

    if not (test_done[-1] > half[-1] and test_pass[-1] > half[-1]):
        good = False
    return [("pass", 1 if good else 0)] + figures


def measure(path):
    names = ["vdd", "reset_n", "trip_test", "test_done", "test_pass"]
    data = waves.read(path, names)
    return measure_waves(data["time"], *(data[name] for name in names))


if __name__ == "__main__":
    waves.main(measure, "selftest.txt")
