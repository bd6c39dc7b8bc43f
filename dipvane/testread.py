"""Test-pin reading error and flag glitches of the testread bench."""

from dipvane import waves

READ_DELAY = 500e-6


def measure_waves(time, vdd, test_en, vref, atest, reset_n):
    entries = waves.cross(time, test_en, 0.5 * vdd, rising=True)
    if not entries:
        raise waves.WaveformError("test_en never rises")
    t_entry = entries[0][0]
    t_read = t_entry + READ_DELAY
    if t_read > time[-1]:
        raise waves.WaveformError("the run ends before the reading time")
    if not waves.high_at(time, reset_n, vdd, t_entry):
        raise waves.WaveformError("reset_n is not released before test entry")

    error = waves.at(time, atest, t_read) - waves.at(time, vref, t_read)
    glitches = len(waves.cross(time, reset_n, 0.5 * vdd, start=t_entry))
    return [
        ("error_mv", abs(error) * 1e3),
        ("signed_error_mv", error * 1e3),
        ("glitches", glitches),
    ]


def measure(path):
    data = waves.read(path, ["vdd", "test_en", "vref", "atest", "reset_n"])
    return measure_waves(data["time"], data["vdd"], data["test_en"], data["vref"],
                         data["atest"], data["reset_n"])


if __name__ == "__main__":
    waves.main(measure, "testread.txt")
