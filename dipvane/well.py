"""The comparator pair's n-well (nwell_cmp) against the supply, and the pair's headroom."""

import numpy as np

from dipvane import waves

# Columns that a bench writes for these figures
COLUMNS = ["nwell_cmp", "tail", "outp", "outn"]


def figures(time, vdd, reset_n, nwell_cmp, tail, outp, outn):
    """Well and pair figures over the time that the flag is released at an operating supply.

    well_low_mv is the most that the well sits below the supply, well_high_mv the most that it
    sits above it (after a fall), and pair_vsd_mv the smallest source-drain voltage of the pair's
    fuller side."""
    released = waves.logic(reset_n, vdd) & (vdd >= waves.SUPPLY_MIN)
    if not np.any(released):
        raise waves.WaveformError("the flag is never released, so the pair is never in use")
    below = (vdd - nwell_cmp)[released]
    vsd = (tail - np.maximum(outp, outn))[released]
    return [
        ("well_low_mv", below.max() * 1e3),
        ("well_high_mv", -below.min() * 1e3),
        ("pair_vsd_mv", vsd.min() * 1e3),
    ]


def from_data(data):
    return figures(data["time"], data["vdd"], data["reset_n"], *(data[name] for name in COLUMNS))
