"""Behavioural waveforms of a detector with known trips and delays, for the measurement tests."""

import numpy as np

STEP = 1e-6


def supply(points, step=STEP):
    """Piecewise-linear supply from (time, volts) corners."""
    times, volts = zip(*points)
    time = np.arange(0.0, times[-1] + step / 2, step)
    return time, np.interp(time, times, volts)


def comparator(vdd, fall=1.50, rise=1.54, floor=0.0):
    """cmp_out of a hysteretic comparator; below floor it loses headroom and reads high."""
    high = False
    out = np.zeros_like(vdd)
    for index, level in enumerate(vdd):
        if high and level < fall:
            high = False
        elif not high and level > rise:
            high = True
        out[index] = vdd[index] if (high or 0.6 < level < floor) else 0.0
    return out


def driver(time, vdd, cmp_out, t_ready=400e-6, t_assert=2e-6):
    """reset_n that falls t_assert after cmp_out and rises t_ready after it."""
    reset_n = np.zeros_like(vdd)
    high_since = None
    low_since = None
    flag = False
    for index, t in enumerate(time):
        cmp_high = cmp_out[index] > 0.5 * vdd[index]
        if cmp_high:
            low_since = None
            high_since = t if high_since is None else high_since
            if not flag and t - high_since >= t_ready:
                flag = True
        else:
            high_since = None
            low_since = t if low_since is None else low_since
            if flag and t - low_since >= t_assert:
                flag = False
        reset_n[index] = vdd[index] if flag else 0.0
    return reset_n


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


class Detector:
    """Comparator with a regeneration charge (V s at vdd) and a flag driver, stepped in time."""

    def __init__(self, fall=1.50, rise=1.54, charge=0.0, t_ready=400e-6, t_assert=2e-6, floor=0.0,
                 t_ready_later=None):
        self.fall, self.rise, self.charge_needed = fall, rise, charge
        self.t_ready, self.t_assert, self.floor = t_ready, t_assert, floor
        self.t_ready_later = t_ready if t_ready_later is None else t_ready_later
        self.high = False
        self.flag = False
        self.charge = 0.0
        self.high_for = 0.0
        self.low_for = 0.0

    def step(self, level, dt):
        past = self.fall - level if self.high else level - self.rise
        self.charge = self.charge + past * dt if past > 0 else 0.0
        if past > 0 and self.charge >= self.charge_needed:
            self.high = not self.high
            self.charge = 0.0
        reads_high = self.high or 0.6 < level < self.floor
        self.high_for = self.high_for + dt if reads_high else 0.0
        self.low_for = 0.0 if reads_high else self.low_for + dt
        if not self.flag and self.high_for >= self.t_ready:
            self.flag = True
            self.t_ready = self.t_ready_later
        elif self.flag and self.low_for >= self.t_assert:
            self.flag = False
        return (level if reads_high else 0.0), (level if self.flag else 0.0)


def filtered(state, step, tau):
    """Supply at state["t"]: a 100 us power-up to 1.8 V, then a first-order approach to
    state["target"] from state["level"], as the decks' level filters give."""
    if state["t"] <= 100e-6:
        return 1.8 * state["t"] / 100e-6
    return state["level"] + (state["target"] - state["level"]) * (1 - np.exp(-step / tau))


def search(step=2e-6, tau=30e-6, hold_fall=1e-3, hold_rise=1.5e-3, halvings=10, rising=True,
           mismatch=False, **detector):
    """The ramp deck's searches run on a Detector: power-up, a settled search for the falling
    trip on the flag, rests at 1.2 and 1.1 V, a search for the rising trip on the comparator,
    then 2.5 ms at 1.8 V and 0.5 ms at 1.95 V. Returns time, vdd, cmp_out, reset_n and the trials.

    rising=False stops after the falling search, and mismatch=True drops to 1.30 V in place of
    the rests and leaves out the end, as the deck does for a mismatch sample."""
    part = Detector(**detector)
    rows = []
    state = {"t": 0.0, "level": 0.0, "target": 1.8}

    def advance(duration, until=None):
        end = state["t"] + duration
        while state["t"] < end - step / 2:
            state["t"] += step
            state["level"] = filtered(state, step, tau)
            cmp_out, reset_n = part.step(state["level"], step)
            rows.append((state["t"], state["level"], cmp_out, reset_n))
            if until is not None and until(cmp_out, reset_n):
                break

    def move(target, duration, until=None):
        state["target"] = target
        advance(duration, until)

    trials = []

    def run_search(kind, low, high, hold, flipped, rearm_level, armed):
        for _ in range(halvings):
            target = 0.5 * (low + high)
            start = state["t"]
            move(target, hold, flipped)
            trials.append((kind, start, state["t"], target))
            if flipped(*rows[-1][2:]):
                if kind == "fall":
                    low = target
                else:
                    high = target
                move(rearm_level, 3e-3, armed)
                advance(50e-6)
            elif kind == "fall":
                high = target
            else:
                low = target

    advance(2.6e-3)
    run_search("fall", 1.30, 1.70, hold_fall, lambda cmp, flag: flag < 0.4, 1.8,
               lambda cmp, flag: flag > 1.35)
    if rising:
        if mismatch:
            move(1.30, 3e-3, lambda cmp, flag: cmp < 0.4)
            advance(50e-6)
        else:
            move(1.2, 1.7e-3)
            move(1.1, 1.7e-3)
        run_search("rise", 1.34, 1.74, hold_rise, lambda cmp, flag: cmp > 1.0, 1.30,
                   lambda cmp, flag: cmp < 0.4)
        if not mismatch:
            move(1.8, 2.5e-3)
            move(1.95, 0.5e-3)

    time, vdd, cmp_out, reset_n = (np.array(column) for column in zip(*rows))
    return time, vdd, cmp_out, reset_n, trials


def write_trials(path, trials):
    """trials.txt as the ramp deck writes it with ngspice's print."""
    with open(path, "w") as handle:
        handle.write("trials\n")
        for kind, start, end, target in trials:
            handle.write(f"trial {kind}\nt_start = {start:.10e}\nt_end = {end:.10e}\n"
                         f"target = {target:.10e}\n")


def trim_hold(code=15, step=2e-6, tau=30e-6, halvings=7, hold_fall=0.4e-3, latch_on_flag=False,
              code_after_cycle=0, **detector):
    """The trimhold deck's sequence on a Detector whose trips rise by 0.5 % a code step, with a
    trim latch that starts at 0 and that a power loss after the load sets to code_after_cycle.
    With latch_on_flag the latch acts as a register held at 0 while the flag is low. Returns the
    columns, the trials and the phases."""
    part = Detector(**detector)
    fall, rise = part.fall, part.rise
    power = [(0.0, 0.0), (100e-6, 1.8)]
    state = {"t": 0.0, "offset": 0.0, "target": 0.0, "latch": 0, "t_load": None}
    rows = []
    trials = []

    def advance(duration, until=None):
        end = state["t"] + duration
        while state["t"] < end - step / 2:
            t = state["t"] = state["t"] + step
            state["offset"] += (state["target"] - state["offset"]) * (1 - np.exp(-step / tau))
            times, volts = zip(*power)
            level = float(np.interp(t, times, volts)) + state["offset"]
            t_load = state["t_load"]
            if t_load is not None and t_load <= t < t_load + 20e-6:
                state["latch"] = code
            if level < 0.6 and t_load is not None:
                state["latch"] = code_after_cycle
            if latch_on_flag and not part.flag:
                state["latch"] = 0
            part.fall = fall * (1 + 0.005 * state["latch"])
            part.rise = rise * (1 + 0.005 * state["latch"])
            cmp_out, reset_n = part.step(level, step)
            rows.append((t, level, reset_n, cmp_out, state["latch"]))
            if until is not None and until(cmp_out, reset_n):
                break

    def move(level, duration, until=None):
        state["target"] = level - 1.8
        advance(duration, until)

    def released(cmp_out, reset_n):
        return reset_n > 1.35

    def asserted(cmp_out, reset_n):
        return reset_n < 0.4

    def search():
        low, high = 1.40, 1.64
        for _ in range(halvings):
            target = 0.5 * (low + high)
            start = state["t"]
            move(target, hold_fall, asserted)
            trials.append(("fall", start, state["t"], target))
            if rows[-1][2] < 0.4:
                low = target
                move(1.8, 3e-3, released)
                advance(50e-6)
            else:
                high = target
        return 0.5 * (low + high)

    advance(2.5e-3, released)
    advance(50e-6)
    trip = search()
    rest = trip + 0.07
    move(trip - 0.06, 1e-3, asserted)
    advance(20e-6)

    phases = {"code": code, "sag": 1.49, "deep": 1.1, "trip": trip, "rest": rest}
    phases["t_rest"] = state["t"]
    state["t_load"] = phases["t_load"] = state["t"] + 200e-6
    move(rest, 4e-3)
    phases["t_back"] = state["t"]
    move(1.8, 3e-3, released)
    advance(100e-6)

    phases["t_sag"] = state["t"]
    move(1.49, 20e-3)
    phases["t_return"] = state["t"]
    move(1.8, 3e-3, released)
    advance(100e-6)

    t = phases["t_deep"] = state["t"]
    power[2:] = [(t, 1.8), (t + 10e-6, 1.1), (t + 2.01e-3, 1.1), (t + 2.02e-3, 1.8)]
    advance(2.02e-3)
    advance(3e-3, released)
    advance(100e-6)

    t = phases["t_cycle"] = state["t"]
    power[2:] = [(t, 1.8), (t + 10e-6, 0.0), (t + 60e-6, 0.0), (t + 160e-6, 1.8)]
    advance(160e-6)
    advance(3e-3, released)
    advance(50e-6)
    search()

    time, vdd, reset_n, cmp_out, latch = (np.array(column) for column in zip(*rows))
    columns = {"time": time, "vdd": vdd, "reset_n": reset_n, "cmp_out": cmp_out}
    offset = np.where(latch < 0, latch + 32, latch).astype(int)
    for bit in range(5):
        high = (offset >> bit) & 1 == 1
        columns[f"code{bit}"] = np.where(high, vdd, 0.0)
        columns[f"code{bit}_b"] = np.where(high, 0.0, vdd)
    return columns, trials, phases


def write_phases(path, phases):
    """phases.txt as the trimhold deck writes it with ngspice's print."""
    with open(path, "w") as handle:
        handle.write("phases\n")
        for name, value in phases.items():
            handle.write(f"{name} = {value:.10e}\n")

def trim_search(trip, step=2e-6, tau=30e-6, level=1.50375, hysteresis=0.04, holds=None,
                back=250e-6, recover=1.6e-3, keep_low=False, **detector):
    """The trim deck's tester on a Detector whose falling trip at offset code u (code + 16) is
    trip(u). Returns the columns of trim.txt and the tester's lines as Icarus prints them.

    holds gives each trial's hold in place of 1.3 ms, and keep_low keeps a bit on a low flag.
    """
    holds = holds or [1.3e-3] * 5
    part = Detector(fall=trip(16), rise=trip(16) + hysteresis, **detector)
    names = ["time", "vdd", "reset_n", "trim_load", "pin4", "pin3", "pin2", "pin1", "pin0",
             "latch4", "latch3", "latch2", "latch1", "latch0"]
    rows = []
    state = {"t": 0.0, "level": 0.0, "target": 1.8, "load": 0, "pins": None, "latch": 16}
    lines = []

    def bits(offset):
        code = offset ^ 16
        return [(code >> bit) & 1 for bit in range(4, -1, -1)]

    def advance(duration):
        end = state["t"] + duration
        while state["t"] < end - step / 2:
            state["t"] += step
            state["level"] = filtered(state, step, tau)
            if state["load"]:
                state["latch"] = state["pins"]
                part.fall = trip(state["latch"])
                part.rise = part.fall + hysteresis
            _, reset_n = part.step(state["level"], step)
            pins = [1.8 * bit for bit in (bits(state["pins"]) if state["pins"] is not None else [0] * 5)]
            latch = [state["level"] * bit for bit in bits(state["latch"])]
            rows.append([state["t"], state["level"], reset_n, 1.8 * state["load"]] + pins + latch)

    def load(offset):
        state["pins"] = offset
        advance(10e-6)
        state["load"] = 1
        advance(10e-6)
        state["load"] = 0
        advance(10e-6)
        state["pins"] = None

    advance(2.1e-3)
    offset = 0
    for number, bit in enumerate(range(4, -1, -1), start=1):
        trial = offset | (1 << bit)
        load(trial)
        state["target"] = level
        advance(holds[number - 1])
        flag = int(rows[-1][2] > 0.5 * rows[-1][1])
        lines.append(f"trim_tester trial {number} offset {trial} read_us {state['t'] * 1e6:.3f} "
                     f"flag {flag}")
        state["target"] = 1.8
        if flag != keep_low:
            offset = trial
            advance(back)
        else:
            advance(recover)
    load(offset)
    advance(20e-6)
    lines.append(f"trim_tester final offset {offset} done_us {state['t'] * 1e6:.3f}")

    columns = dict(zip(names, (np.array(column) for column in zip(*rows))))
    return columns, lines
