"""Falling trip of the fallrate bench, read on reset_n during a linear supply fall."""

from dipvane import step, waves


def measure_waves(time, vdd, reset_n):
    t_start = step.fall_start(time, vdd, reset_n)
    t_assert = step.assertion(time, vdd, reset_n, t_start)
    return [
        ("fall_v", waves.at(time, vdd, t_assert)),
        ("assert_us", (t_assert - t_start) * 1e6),
    ]


def measure(path):
    data = waves.read(path, ["vdd", "reset_n"])
    return measure_waves(data["time"], data["vdd"], data["reset_n"])


if __name__ == "__main__":
    waves.main(measure, "fallrate.txt")
