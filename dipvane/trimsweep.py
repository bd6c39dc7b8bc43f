"""Trip steps of the trim code, from the tap ratios that the trimsweep bench reads at each code."""

from dipvane import waves

CODES = list(range(-16, 16))

# Nominal step: 0.5 % of the trip, 7.5 mV at 1.50 V
NOMINAL_TRIP = 1.50
NOMINAL_STEP = 7.5e-3


def read_codes(path):
    """{code: tap ratio} from the deck's codes.txt.

    The deck writes a 'codes' line, then for each code the lines 'code = ...' and 'ratio = ...'
    (ngspice's print).
    """
    body = waves.list_lines(path, "codes", "code list")
    if len(body) % 2:
        raise waves.WaveformError(f"{path}: {len(body)} lines do not make whole codes")
    ratios = {}
    for first in range(0, len(body), 2):
        values = waves.printed_values(path, body, first, ("code", "ratio"))
        code, ratio = values
        if code != round(code) or round(code) in ratios:
            raise waves.WaveformError(f"{path}: code {code:g} is not a new whole code")
        if not 0.01 < ratio < 0.5:
            raise waves.WaveformError(f"{path}: ratio {ratio:g} at code {code:g} is not a tap ratio")
        ratios[round(code)] = ratio
    if sorted(ratios) != CODES:
        raise waves.WaveformError(f"{path}: codes {sorted(ratios)} are not -16 to 15")
    return ratios


def trips(ratios):
    """Falling trip at each code, scaled so that code 0 trips at NOMINAL_TRIP. The comparator
    trips where vtap meets its threshold, so the trip goes as the inverse of the tap ratio."""
    return {code: NOMINAL_TRIP * ratios[0] / ratios[code] for code in CODES}


def measure_ratios(ratios):
    trip = trips(ratios)
    steps = [(trip[code + 1] - trip[code]) / NOMINAL_STEP for code in CODES[:-1]]
    return [
        ("step_min", min(steps)),
        ("step_max", max(steps)),
        ("inversions", sum(1 for step in steps if step <= 0)),
        ("span_down_mv", (trip[0] - trip[CODES[0]]) * 1e3),
        ("span_up_mv", (trip[CODES[-1]] - trip[0]) * 1e3),
        ("ratio_code0", ratios[0]),
    ]


def measure(path):
    return measure_ratios(read_codes(path))


if __name__ == "__main__":
    waves.main(measure, "codes.txt")
