"""Flag assertion time of the step bench."""

import numpy as np

from dipvane import waves

# The fall is timed from where the supply leaves its settled level
FALL_START_DROP = 5e-3


def fall_start(time, vdd, reset_n):
    """Time at which the supply leaves its settled top, with the flag released there."""
    top = waves.cross(time, vdd, vdd.max() - FALL_START_DROP, rising=False)
    if not top:
        raise waves.WaveformError("the supply never falls")
    t_start = top[-1][0]
    if not waves.high_at(time, reset_n, vdd, t_start):
        raise waves.WaveformError("reset_n is not released before the fall")
    return t_start


def assertion(time, vdd, reset_n, t_start):
    edges = waves.cross(time, reset_n, 0.5 * vdd, start=t_start, rising=False)
    if not edges:
        raise waves.WaveformError("reset_n never asserts after the fall")
    return edges[0][0]


def reference_figures(time, vdd, vref, nwell_cmp, t_start):
    """How far vref leaves its settled value at the bottom from the start of the fall, and
    where the input well sits against the supply before and after the fall. The well has not
    moved yet where the fall is timed from, so it is held against the settled top."""
    after = time >= t_start
    vref_end = vref[-1]
    return [
        ("vref_dev_mv", np.abs(vref[after] - vref_end).max() * 1e3),
        ("well_low_mv", (vdd.max() - waves.at(time, nwell_cmp, t_start)) * 1e3),
        ("well_high_mv", (nwell_cmp[after] - vdd[after]).max() * 1e3),
    ]


def assertion_figures(time, vdd, reset_n, t_start):
    return [("assert_us", (assertion(time, vdd, reset_n, t_start) - t_start) * 1e6)]


def measure_waves(time, vdd, reset_n):
    return assertion_figures(time, vdd, reset_n, fall_start(time, vdd, reset_n))


def measure_all(time, vdd, reset_n, vref, nwell_cmp):
    t_start = fall_start(time, vdd, reset_n)
    return assertion_figures(time, vdd, reset_n, t_start) + \
        reference_figures(time, vdd, vref, nwell_cmp, t_start)


def measure(path):
    data = waves.read(path, ["vdd", "reset_n", "vref", "nwell_cmp"])
    return measure_all(data["time"], data["vdd"], data["reset_n"], data["vref"], data["nwell_cmp"])


if __name__ == "__main__":
    waves.main(measure, "step.txt")
