"""Start-up checks of the slowup bench, a power-up from 0 to 1.8 V in 10 ms."""

from dipvane import ramp, waves, well

# Lowest rising trip that the specification allows: the 1.40 V floor of the falling trip plus
# the 20 mV floor of the hysteresis. A comparator that last rose below it had not started.
RISE_FLOOR = 1.42


def measure_waves(time, vdd, reset_n, cmp_out):
    t_valid, t_settle, t_release = ramp.power_up(time, vdd, reset_n)
    release_v = waves.at(time, vdd, t_release)

    rises = [t for t, _ in waves.cross(time, cmp_out, 0.5 * vdd, rising=True) if t <= t_release]
    if not rises:
        raise waves.WaveformError("cmp_out never rises before the release")
    rise_v = waves.at(time, vdd, rises[-1])

    # Flag high from 1.1 V up to the rising trip
    valid = vdd >= ramp.SUPPLY_MIN
    flag_high = waves.logic(reset_n, vdd)
    low_errors = len(ramp.runs(time, valid & flag_high & (vdd < max(rise_v, RISE_FLOOR))))

    # Comparator good only below the trip window
    early_errors = int(rise_v < RISE_FLOOR)

    # Comparator reporting a good supply from 1.1 V up to its final rise, a sign that the bias
    # and the reference had not reached their operating point
    cmp_high = waves.logic(cmp_out, vdd)
    cmp_errors = len(ramp.runs(time, valid & cmp_high & (time < rises[-1])))

    # Flag lost again after the release
    drops = waves.cross(time, reset_n, 0.5 * vdd, start=t_release, rising=False)
    drop_errors = len([t for t, _ in drops if t > t_release])

    return [
        ("release_v", release_v),
        ("release_ms", (t_release - t_settle) * 1e3),
        ("rise_v", rise_v),
        ("startup_margin_mv", (release_v - rise_v) * 1e3),
        ("low_errors", low_errors),
        ("early_errors", early_errors),
        ("drop_errors", drop_errors),
        ("errors", low_errors + early_errors + drop_errors),
        ("cmp_errors", cmp_errors),
    ]


def measure(path):
    data = waves.read(path, ["vdd", "reset_n", "cmp_out"] + well.COLUMNS)
    return measure_waves(data["time"], data["vdd"], data["reset_n"], data["cmp_out"]) + \
        well.from_data(data)


if __name__ == "__main__":
    waves.main(measure, "slowup.txt")
