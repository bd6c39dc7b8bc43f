"""Trim bench: the production tester's search for the trim code at 27 C, then the chosen code's
static falling trip at the corner's own temperature, on the ramp deck's falling search alone.

Runs as a sign-off command bench. The search deck and the ramp deck include the run's header and
cell netlist, so both draw the same mismatch sample, and the search's copy of the header is set
to 27 C.
"""

import os
import re
import shutil
import sys

import numpy as np

from dipvane import model, ramp, waves

TESTER = os.path.join(model.ROOT, "build", "cosim", "trim_tester.vvp")
TESTER_ARGUMENT = "$ROOT/build/cosim/trim_tester.vvp"

# Target of the trim and its nominal step (0.5 % of the trip)
TARGET = 1.50
STEP = 7.5e-3
READ_LEVEL = TARGET + STEP / 2
SEARCH_TEMP = 27.0

# Five bits on the offset code, code + 16, whose trip rises from 0 to 31
BITS = 5
OFFSET = 16

# A level counts as settled within SETTLE_TOLERANCE of the read level, and it must have been
# settled for SETTLED_HOLD when the tester reads the flag
SETTLE_TOLERANCE = 0.5e-3
SETTLED_HOLD = 1e-3

# The tester loads each code at the nominal supply
NOMINAL = 1.79

# A kept bit says that its code trips below the read level. A 1 ms hold leaves the comparator up
# to about 0.5 mV short of its static trip, so a verified trip above the read level by more than
# that and the ramp search's bracket contradicts the reading.
READ_LAG = 0.5e-3

# The verification's falling search: a trimmed trip outside this range fails the search, as it
# would fail the trimmed window
VERIFY_RANGE = (1.45, 1.55)
VERIFY_HALVINGS = 8

TRIAL_LINE = re.compile(r"trim_tester trial (\S+) offset (\S+) read_us (\S+) flag (\S+)")
FINAL_LINE = re.compile(r"trim_tester final offset (\S+) done_us (\S+)")
NO_RELEASE_LINE = re.compile(r"trim_tester no release by (\S+) us")

PINS = ["pin4", "pin3", "pin2", "pin1", "pin0"]
LATCH = ["latch4", "latch3", "latch2", "latch1", "latch0"]
COLUMNS = ["vdd", "reset_n", "trim_load"] + PINS + LATCH


# Tester's own record


def whole(text, what):
    if not re.fullmatch(r"\d+", text):
        raise waves.WaveformError(f"{what} '{text}' is not a whole number")
    return int(text)


def seconds(text, what):
    try:
        return float(text) * 1e-6
    except ValueError:
        raise waves.WaveformError(f"{what} '{text}' is not a number") from None


def read_tester(log):
    """Trials [(offset, t_read, flag)] and the final (offset, t_done) that the tester printed."""
    trials, finals = [], []
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("trim_tester"):
            continue
        trial = TRIAL_LINE.fullmatch(line)
        final = FINAL_LINE.fullmatch(line)
        if NO_RELEASE_LINE.fullmatch(line):
            raise waves.WaveformError(f"the flag did not release within the tester's wait "
                                      f"(after trial {len(trials)})")
        if trial:
            number = whole(trial[1], "trial number")
            if number != len(trials) + 1:
                raise waves.WaveformError(f"tester trial {number} follows trial {len(trials)}")
            if trial[4] not in ("0", "1"):
                raise waves.WaveformError(f"tester trial {number} read the flag as '{trial[4]}'")
            trials.append((whole(trial[2], "offset"), seconds(trial[3], "read time"), int(trial[4])))
        elif final:
            finals.append((whole(final[1], "final offset"), seconds(final[2], "end time")))
        else:
            raise waves.WaveformError(f"tester line not understood: '{line}'")
    if len(trials) != BITS:
        raise waves.WaveformError(f"the search is incomplete: the tester made {len(trials)} of "
                                  f"{BITS} trials")
    if len(finals) != 1:
        raise waves.WaveformError(f"the tester printed {len(finals)} final codes")
    return trials, finals[0]


def search_offsets(flags):
    """Offsets that a successive-approximation search tries on these readings, and its result.
    A high flag keeps the trial's bit."""
    offset = 0
    tried = []
    for bit, flag in zip(range(BITS - 1, -1, -1), flags):
        trial = offset | (1 << bit)
        tried.append(trial)
        if flag:
            offset = trial
    return tried, offset


# Waveforms


def offset_at(time, vdd, bits, when):
    """Offset code that the two's complement bits (most significant first) hold at a time."""
    value = 0
    for signal in bits:
        value = 2 * value + int(waves.high_at(time, signal, vdd, when))
    return value ^ OFFSET


def loads(time, vdd, trim_load, pins):
    """(start, end, offset) of each trim_load pulse, with the offset on the pins as it ends."""
    rises = [t for t, _ in waves.cross(time, trim_load, 0.5 * vdd, rising=True)]
    falls = [t for t, _ in waves.cross(time, trim_load, 0.5 * vdd, rising=False)]
    if len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise waves.WaveformError("trim_load pulses do not pair up")
    return [(rise, fall, offset_at(time, vdd, pins, fall - 0.1e-6)) for rise, fall in zip(rises, falls)]


def settled_since(time, vdd, t_read):
    """Start of the last stretch before t_read in which the supply stays settled at the read
    level, or None where it is not settled at t_read."""
    if abs(waves.at(time, vdd, t_read) - READ_LEVEL) > SETTLE_TOLERANCE:
        return None
    before = time <= t_read
    outside = np.nonzero(np.abs(vdd[before] - READ_LEVEL) > SETTLE_TOLERANCE)[0]
    return time[outside[-1] + 1] if outside.size else time[0]


def judge_search(time, vdd, reset_n, trim_load, pins, latch, trials, final):
    """Offset code that the search chose, with the shortest settled hold before a reading.

    Every trial must load the offset that the earlier readings ask for at the nominal supply with
    the flag released, read the flag after the level has settled for SETTLED_HOLD, and print what
    the waveform shows. The final load must give the readings' result.
    """
    tried, chosen = search_offsets([flag for _, _, flag in trials])
    pulses = loads(time, vdd, trim_load, pins)
    if len(pulses) != BITS + 1:
        raise waves.WaveformError(f"{len(pulses)} trim_load pulses, expected {BITS + 1}")

    holds = []
    t_last = 0.0
    for number, ((offset, t_read, flag), expected, (t_rise, t_fall, loaded)) in enumerate(
            zip(trials, tried, pulses), start=1):
        where = f"trial {number} (read at {t_read * 1e3:.3f} ms)"
        if offset != expected:
            raise waves.WaveformError(f"{where} tried offset {offset}, where the earlier readings "
                                      f"ask for {expected}")
        if loaded != offset:
            raise waves.WaveformError(f"{where} loaded offset {loaded} on the pins, not {offset}")
        if not t_last < t_rise < t_fall < t_read:
            raise waves.WaveformError(f"{where} does not load its code between readings")
        if waves.at(time, vdd, t_rise) < NOMINAL:
            raise waves.WaveformError(f"{where} loads its code below the nominal supply")
        if not waves.high_at(time, reset_n, vdd, t_rise):
            raise waves.WaveformError(f"{where} starts with the flag asserted")
        held = offset_at(time, vdd, latch, t_read)
        if held != offset:
            raise waves.WaveformError(f"{where}: the latch holds offset {held}, not {offset}")
        t_settled = settled_since(time, vdd, t_read)
        if t_settled is None:
            raise waves.WaveformError(f"{where}: the supply reads {waves.at(time, vdd, t_read):.5f} V, "
                                      f"not settled at {READ_LEVEL:.5f} V")
        if t_read - t_settled < SETTLED_HOLD:
            raise waves.WaveformError(f"{where} is taken {(t_read - t_settled) * 1e3:.3f} ms after "
                                      f"the level settled, too early")
        seen = int(waves.high_at(time, reset_n, vdd, t_read))
        if seen != flag:
            raise waves.WaveformError(f"{where}: the tester read {flag}, the flag shows {seen}")
        holds.append(t_read - t_settled)
        t_last = t_read

    offset, t_done = final
    t_rise, t_fall, loaded = pulses[-1]
    if offset != chosen or loaded != chosen:
        raise waves.WaveformError(f"the final code loads offset {loaded} and prints {offset}, "
                                  f"where the readings give {chosen}")
    if not t_last < t_rise < t_fall < t_done <= time[-1]:
        raise waves.WaveformError("the final code is not loaded after the last reading")
    held = offset_at(time, vdd, latch, time[-1])
    if held != chosen:
        raise waves.WaveformError(f"the latch ends at offset {held}, not {chosen}")
    return chosen, min(holds), t_done


def measure_search(folder):
    """Figures of the search from the deck's trim.txt and the tester's lines in search.log."""
    data = waves.read(os.path.join(folder, "trim.txt"), COLUMNS)
    log_path = os.path.join(folder, "search.log")
    if not os.path.exists(log_path):
        raise waves.WaveformError(f"{log_path}: search log is missing")
    with open(log_path) as handle:
        trials, final = read_tester(handle.read())
    chosen, hold, t_done = judge_search(data["time"], data["vdd"], data["reset_n"], data["trim_load"],
                                        [data[name] for name in PINS],
                                        [data[name] for name in LATCH], trials, final)
    return chosen, hold, t_done, trials


def check_readings(trials, chosen, fall_v, bracket):
    """Margin below the read level of the verified trip, where a reading kept the chosen code.

    Both runs must be at the same temperature. A kept reading on the chosen code that the verified
    trip exceeds by more than the bracket and READ_LAG contradicts it. Returns None where no
    reading kept the chosen code (offset 0).
    """
    kept = [offset for offset, _, flag in trials if flag and offset == chosen]
    if not kept:
        return None
    margin = READ_LEVEL - fall_v
    if margin < -(bracket + READ_LAG):
        raise waves.WaveformError(f"the tester kept offset {chosen} at {READ_LEVEL:.5f} V, but its "
                                  f"static trip is {fall_v:.5f} V")
    return margin


# The bench


def at_temperature(header, temp, folder):
    """A copy of the header in folder with its .temp line set to temp."""
    with open(header) as handle:
        text = handle.read()
    text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    if count != 1:
        raise model.ModelError(f"{header} has {count} .temp lines, expected 1")
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def search(header, netlist, folder):
    """The tester's search at SEARCH_TEMP, in its own folder."""
    os.makedirs(folder, exist_ok=True)
    if not os.path.exists(TESTER):
        raise model.ModelError(f"{TESTER} is missing (make cosim)")
    link = os.path.join(folder, "tester.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(TESTER, link)

    # ngspice lowers the case of a path in sim_args, so the deck names a link in its own folder
    text = model.deck_text("benches", "trim.sp")
    if TESTER_ARGUMENT not in text:
        raise model.ModelError(f"the trim deck does not name {TESTER_ARGUMENT}")
    text = text.replace(TESTER_ARGUMENT, "./tester.vvp")
    deck = model.with_cells(text, at_temperature(header, SEARCH_TEMP, folder), netlist,
                            {"read_level": READ_LEVEL})
    model.run_ngspice(deck, folder, "search")
    return measure_search(folder)


def verify(header, netlist, folder, code):
    """The ramp deck's static falling trip at the code, at the header's temperature, searched
    over VERIFY_RANGE: eight halvings of 100 mV leave the ramp bench's 0.39 mV bracket."""
    low, high = VERIFY_RANGE
    deck = model.with_cells(model.deck_text("benches", "ramp.sp"), header, netlist,
                            {"code": code, "rising": 0, "fall_lo": low, "fall_hi": high,
                             "halvings": VERIFY_HALVINGS})
    model.run_ngspice(deck, folder, "ramp")
    return dict(ramp.measure(os.path.join(folder, "ramp.txt"), rising=False))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or not header or not netlist or not temp:
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set",
              file=sys.stderr)
        return 1
    for tool in ("ngspice", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH", file=sys.stderr)
            return 1

    try:
        chosen, hold, t_done, trials = search(header, netlist, os.path.join(folder, "search"))
        code = chosen - OFFSET
        trimmed = verify(header, netlist, os.path.join(folder, "verify"), code)
        margin = None
        if abs(float(temp) - SEARCH_TEMP) < 0.01:
            margin = check_readings(trials, chosen, trimmed["fall_v"],
                                    trimmed["fall_bracket_mv"] * 1e-3)
    except (model.ModelError, waves.WaveformError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    for number, (offset, _, flag) in enumerate(trials, start=1):
        print(f"trial{number}_code = {offset - OFFSET}")
        print(f"trial{number}_flag = {flag}")
    print(f"settled_ms = {hold * 1e3:.6g}")
    print(f"test_ms = {t_done * 1e3:.6g}")
    for name in ("fall_v", "fall_bracket_mv", "t_ready_settled_us", "low_errors", "follow_errors",
                 "errors"):
        print(f"{name} = {trimmed[name]:.6g}")
    print(f"err_mv = {(trimmed['fall_v'] - TARGET) * 1e3:.6g}")
    if margin is not None:
        print(f"read_margin_mv = {margin * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
