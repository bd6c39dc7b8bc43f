"""ACM figures of the reference pair from the acm deck: specific currents, inversion levels,
alpha and k.

The specific current is read where a diode-connected device's gm/ID has fallen to 2/3 of its
weak-inversion plateau. In the ACM model gm/ID = 2/(n phi_t (1 + sqrt(1 + i_f))), which is 2/3
of 1/(n phi_t) at i_f = 3, so I_S is a third of the current there. The pair's equations are
(12) and (13) of "A 2-Transistor Sub-1V Low Power Temperature Compensated CMOS Voltage
Reference: Design and Application", section III.

It runs after the acm deck in the deck's run folder, where the simulator's output is run.log, so
that the figures are on the sign-off's models and simulator settings.
"""

import math
import os

import numpy as np

from dipvane import waves

# The plateau is sought above this gate voltage, where the drain no longer limits a diode
PLATEAU_FROM = 0.1


def specific_current(vgs, current):
    """I_S of a diode-connected device from its current against gate voltage."""
    if np.any(np.diff(vgs) <= 0):
        raise waves.WaveformError("the sweep's gate voltage does not rise")
    keep = (vgs >= PLATEAU_FROM) & (current > 0)
    if np.count_nonzero(keep) < 10:
        raise waves.WaveformError("too few points above the plateau's start")
    v, log_i = vgs[keep], np.log(current[keep])
    gm_over_id = np.gradient(log_i, v)
    peak = int(np.argmax(gm_over_id))
    below = np.nonzero(gm_over_id[peak:] <= 2.0 / 3.0 * gm_over_id[peak])[0]
    if below.size == 0:
        raise waves.WaveformError("gm/ID never falls to 2/3 of its plateau")
    index = peak + int(below[0])
    share = ((2.0 / 3.0 * gm_over_id[peak] - gm_over_id[index - 1])
             / (gm_over_id[index] - gm_over_id[index - 1]))
    log_at = log_i[index - 1] + share * (log_i[index] - log_i[index - 1])
    return math.exp(log_at) / 3.0


def k_factor(i_f1, alpha):
    """Equation (12)."""
    root1, root2 = math.sqrt(i_f1 + 1.0), math.sqrt(alpha * i_f1 + 1.0)
    return root1 - root2 + math.log((root1 - 1.0) / (root2 - 1.0))


def figures(vgs, id2, id1, i2, i1, leg):
    is2, is1 = specific_current(vgs, id2), specific_current(vgs, id1)
    i_f2, i_f1 = i2 / is2, i1 / is1
    alpha = i_f2 / i_f1
    return [
        ("is2_na", is2 * 1e9),
        ("is1_na", is1 * 1e9),
        ("i2_na", i2 * 1e9),
        ("i1_na", i1 * 1e9),
        ("n", i2 / (i1 - i2)),
        ("leg_na", leg * 1e9),
        ("i_f2", i_f2),
        ("i_f1", i_f1),
        ("alpha", alpha),
        ("k", k_factor(i_f1, alpha)),
    ]


def measure(path):
    """Figures from the deck's sweep file and the simulator's run.log beside it."""
    log_path = os.path.join(os.path.dirname(path), "run.log")
    if not os.path.exists(log_path):
        raise waves.WaveformError(f"{log_path} is missing")
    with open(log_path) as handle:
        log = handle.read()
    data = waves.read(path, ["vgs", "id2", "id1"])
    return [("vref_mv", waves.printed(log, "vref") * 1e3)] + figures(
        data["vgs"], data["id2"], data["id1"], waves.printed(log, "i2"), waves.printed(log, "i1"),
        waves.printed(log, "leg"))


if __name__ == "__main__":
    waves.main(measure, "acm.txt")
