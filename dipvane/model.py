"""Model bench: block runs for the model's parameters, the model's static trips and its step
response, and the transistor detector's static falling trip from the ramp deck, at code 0 and at
one trimmed code.

Runs as a sign-off command bench. The block decks in benches/model/ and the ramp deck are
rewritten to include the run's header and cell netlist, so the drawn cells are simulated from
their extracted layouts, and the upper levels of ip/ are inlined without their leaf includes.
"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from dipvane import ramp, step, waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCK_DECKS = os.path.join(ROOT, "benches", "model")
IP = os.path.join(ROOT, "ip")
TOP = "dipvane.spice"

# Walk rates of the comparator deck (V/s at the sensed rail)
SLOW_RATE = 30.0
FAST_RATE = 300.0

# Bias start: the supply at which vref first comes within this share of its settled value
BIAS_SHARE = 0.95

# Settling windows before the reference readings, s
READ_WINDOW = 50e-6

# The model's static trips: walks at STATIC_RATE (V/s) through STATIC_WINDOW either side of the
# supply where its static switching points lie, which puts its regeneration lag under 1 mV
STATIC_RATE = 0.3
STATIC_WINDOW = 15e-3
WALK_RATE = 0.3e3

# Trimmed code of the second agreement check, which sets bits 4, 2 and 0
TRIM_CODE = -11
CODE_BITS = 5


class ModelError(Exception):
    pass


# Measurements


def reference(time, vdd, vref, t_high, t_low):
    """Reference at two settled supplies, its line slope, and the bias start on the ramp."""
    def settled(t_end):
        window = (time > t_end - READ_WINDOW) & (time <= t_end)
        if not np.any(window):
            raise ModelError(f"no samples before {t_end:g} s")
        return float(np.mean(vdd[window])), float(np.mean(vref[window]))

    v_high, vref_high = settled(t_high)
    v_low, vref_low = settled(t_low)
    if not 0.05 < vref_high < 0.5 or not 0.05 < vref_low < 0.5:
        raise ModelError(f"reference out of range: {vref_high:g} V and {vref_low:g} V")
    if abs(v_high - v_low) < 0.1:
        raise ModelError("the two reference readings are at the same supply")
    line = (vref_high - vref_low) / (v_high - v_low)

    edges = waves.cross(time, vref, BIAS_SHARE * vref_high, rising=True)
    if not edges:
        raise ModelError("vref never reaches its settled value")
    v_bias = waves.at(time, vdd, edges[0][0])
    return {"VREF": vref_low, "VREF_LINE": line, "V_LINE": v_low, "V_BIAS": v_bias}


def switching_points(time, vdd, vtap, vref, cmp_out, t_start):
    """Input switching points (vtap - vref) of the last two falls and rises after t_start.

    Returns ((fall_slow, fall_fast), (rise_slow, rise_fast)) in volts, in the order that the
    comparator deck walks: slow fall, slow rise, fast fall, fast rise.
    """
    edges = waves.cross(time, cmp_out, 0.5 * vdd, start=t_start)
    if len(edges) != 4 or [direction for _, direction in edges] != [-1, 1, -1, 1]:
        raise ModelError(f"expected fall, rise, fall, rise after {t_start:g} s, "
                         f"got {[direction for _, direction in edges]}")
    points = [waves.at(time, vtap, when) - waves.at(time, vref, when) for when, _ in edges]
    return (points[0], points[2]), (points[1], points[3])


def regeneration(point_slow, point_fast, rate_slow, rate_fast, direction):
    """Static switching point and regeneration charge from the points at two input rates.

    The comparator flips once the overdrive past its static point, integrated over time,
    reaches Q. On a ramp of rate s that takes an overdrive of sqrt(2 Q s), so a point read at
    rate s lies sqrt(2 Q s) past the static one in the walk's direction (-1 falling, +1 rising).
    Two rates give both.
    """
    if rate_fast <= rate_slow or rate_slow <= 0:
        raise ModelError("the fast rate must be above the slow one")
    lag = direction * (point_fast - point_slow) / (math.sqrt(rate_fast) - math.sqrt(rate_slow))
    if lag < 0:
        raise ModelError(f"the faster walk switches earlier ({point_slow:g} V slow, {point_fast:g} V fast)")
    static = point_slow - direction * lag * math.sqrt(rate_slow)
    return static, lag * lag / 2.0


def divider(log):
    """Tap ratios at code 0 and the trim weights, from the divider deck's output.

    The trim segments sit in series above both taps, so a code bit changes the string and
    leaves the bottom leg, and the inverse of each tap ratio moves by a fixed amount per bit.
    TRIM_WEIGHTk is that amount for the normal tap, read with bit k set alone.
    """
    ratios = {"R_NORMAL": waves.printed(log, "r_normal"), "R_TEST": waves.printed(log, "r_test")}
    for bit in range(CODE_BITS):
        ratios[f"bit{bit}"] = waves.printed(log, f"r_bit{bit}")
    for name, value in ratios.items():
        if not 0.01 < value < 0.5:
            raise ModelError(f"{name} = {value:g} is not a divider ratio")
    params = {"R_NORMAL": ratios["R_NORMAL"], "R_TEST": ratios["R_TEST"]}
    for bit in range(CODE_BITS):
        params[f"TRIM_WEIGHT{bit}"] = 1.0 / ratios[f"bit{bit}"] - 1.0 / ratios["R_NORMAL"]
    return params


def code_bits(code):
    """Bits 0 to 4 of a two's complement trim code."""
    if code != int(code) or not -16 <= code <= 15:
        raise ModelError(f"{code} is not a 5-bit two's complement code")
    return [(int(code) >> bit) & 1 for bit in range(CODE_BITS)]


def code_ratio(params, code):
    """Normal tap ratio at a trim code, from its ratio at code 0 and the weights of its set bits."""
    inverse = 1.0 / params["R_NORMAL"]
    for bit, value in enumerate(code_bits(code)):
        if value:
            inverse += params[f"TRIM_WEIGHT{bit}"]
    if inverse <= 1.0:
        raise ModelError(f"the weights give no tap ratio at code {code}")
    return 1.0 / inverse


def timer(time, vdd, cmp_out, reset_n, vmem, steps):
    """Reset driver figures from the timer deck.

    steps holds the deck's event times: cmp_rise_high, cmp_fall, cmp_rise_low, mem_step,
    mem_window, fast_fall, with the supply levels supply_high, supply_low, mem_from, mem_to.
    """
    def release_after(t_from):
        edges = waves.cross(time, reset_n, 0.5 * vdd, start=t_from, rising=True)
        if not edges:
            raise ModelError(f"reset_n never releases after {t_from:g} s")
        return edges[0][0] - t_from

    def fall_after(t_from):
        edges = waves.cross(time, reset_n, 0.5 * vdd, start=t_from, rising=False)
        if not edges:
            raise ModelError(f"reset_n never falls after {t_from:g} s")
        return edges[0][0]

    t_ready_high = release_after(steps["cmp_rise_high"])
    t_driver = fall_after(steps["cmp_fall"]) - steps["cmp_fall"]
    t_ready_low = release_after(steps["cmp_rise_low"])

    # vmem's initial slope after the supply step, against the size of the step
    t0 = steps["mem_step"]
    t1 = t0 + steps["mem_window"]
    slope = (waves.at(time, vmem, t0) - waves.at(time, vmem, t1)) / (t1 - t0)
    if slope <= 0:
        raise ModelError("vmem does not relax after the supply step")
    tau_mem = (steps["mem_from"] - steps["mem_to"]) / slope

    # clear on the fast fall, as a drop below the settled supply
    t_clear = fall_after(steps["fast_fall"])
    v_drop = steps["supply_high"] - waves.at(time, vdd, t_clear)
    return {
        "T_READY_HIGH": t_ready_high,
        "T_READY_LOW": t_ready_low,
        "V_READY_HIGH": steps["supply_high"],
        "V_READY_LOW": steps["supply_low"],
        "T_DRIVER": t_driver,
        "TAU_MEM": tau_mem,
        "V_DROP": v_drop,
    }


# The model's static trips


def static_points(params, code=0):
    """Supplies at which the model's static falling and rising switching points lie."""
    ratio = code_ratio(params, code)

    def supply(offset):
        # ratio v = VREF + VREF_LINE (v - V_LINE) + offset
        return ((params["VREF"] - params["VREF_LINE"] * params["V_LINE"] + offset)
                / (ratio - params["VREF_LINE"]))
    return supply(params["V_FALL_IN"]), supply(params["V_RISE_IN"])


def static_profile(fall, rise):
    """Power-up, slow walks through the windows about fall and rise, rests at 1.2 and 1.1 V
    between them, and a release at 1.8 V. Returns the breakpoints and the two windows."""
    points = [(0.0, 0.0), (100e-6, 1.8), (2.6e-3, 1.8)]

    def walk(level, rate):
        t, v = points[-1]
        points.append((t + abs(level - v) / rate, level))

    def hold(duration):
        t, v = points[-1]
        points.append((t + duration, v))

    fall_window = (fall - STATIC_WINDOW, fall + STATIC_WINDOW)
    rise_window = (rise - STATIC_WINDOW, rise + STATIC_WINDOW)
    walk(fall_window[1], WALK_RATE)
    walk(fall_window[0], STATIC_RATE)
    walk(1.2, WALK_RATE)
    hold(1.7e-3)
    walk(1.1, WALK_RATE)
    hold(1.7e-3)
    walk(rise_window[0], WALK_RATE)
    walk(rise_window[1], STATIC_RATE)
    walk(1.8, WALK_RATE)
    hold(2.5e-3)
    return points, fall_window, rise_window


def static_figures(time, vdd, reset_n, cmp_out, fall_window, rise_window):
    """Static trips and flag errors of the model on its static profile."""
    t_fall, fall_v = ramp.falling_trip(time, vdd, reset_n)
    after = time >= t_fall
    t_bottom = time[after][np.argmin(vdd[after])]
    rise_v = ramp.rising_trip(time, vdd, cmp_out, t_bottom)
    for name, value, (low, high) in (("falling", fall_v, fall_window), ("rising", rise_v, rise_window)):
        if not low <= value <= high:
            raise ModelError(f"the model's {name} trip {value:.4f} V lies outside its slow walk "
                             f"from {low:.4f} to {high:.4f} V")
    _, _, low_errors, follow_errors = ramp.flag_errors(time, vdd, reset_n, cmp_out, fall_v)
    return {"fall_v": fall_v, "rise_v": rise_v, "hyst_mv": (rise_v - fall_v) * 1e3,
            "errors": low_errors + follow_errors}


def run_static(folder, params, every=400, tick=250e-9, code=0, name="static"):
    """The model on its static profile at a trim code, with the parameters already written to
    folder."""
    profile, fall_window, rise_window = static_profile(*static_points(params, code))
    data = run_model(folder, profile, name, every=every, tick=tick, code=code)
    return static_figures(data["time"], data["vdd"], data["reset_n"], data["cmp_out"],
                          fall_window, rise_window)


# Decks


def spice_value(text):
    """A SPICE number with its scale suffix, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*",
                         text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: '{text}'")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def evaluate(expression, params):
    """Value of a deck expression (a number, a parameter, or arithmetic in braces)."""
    text = expression.strip().strip("{}")

    def number(match):
        return repr(spice_value(match.group(0)))

    text = re.sub(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:meg|[fpnumkgtFPNUMKGT])?(?![\w.])",
                  number, text)
    if not re.fullmatch(r"[\w\s.+\-*/()]*", text):
        raise ModelError(f"cannot evaluate '{expression}'")
    try:
        return float(eval(text, {"__builtins__": {}}, dict(params)))
    except Exception as error:
        raise ModelError(f"cannot evaluate '{expression}': {error}") from None


def joined_lines(text):
    """Deck lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def supply_profile(deck_text, vdd):
    """Breakpoints (time, volts) of the deck's vsupply pwl, with its .param values."""
    params = {"vdd": vdd}
    breakpoints = None
    for line in joined_lines(deck_text):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                params[name] = evaluate(value, params)
        elif line.lower().startswith("vsupply"):
            match = re.search(r"pwl\s*\((.*)\)", line, re.IGNORECASE)
            if not match:
                raise ModelError("vsupply is not a pwl source")
            fields = re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(1))
            values = [evaluate(field, params) for field in fields]
            if len(values) % 2 or len(values) < 4:
                raise ModelError("vsupply pwl has an odd number of values")
            breakpoints = list(zip(values[0::2], values[1::2]))
    if breakpoints is None:
        raise ModelError("no vsupply in the deck")
    times = [t for t, _ in breakpoints]
    if any(b < a for a, b in zip(times, times[1:])):
        raise ModelError("vsupply pwl times run backwards")
    return breakpoints, params


def upper_levels(leaves, name=TOP, seen=None):
    """Subcircuit text of ip/NAME and the files it includes, leaving out leaf cells and files
    already in seen."""
    seen = set() if seen is None else seen
    if name in seen:
        return ""
    seen.add(name)
    path = os.path.join(IP, name)
    with open(path) as handle:
        text = handle.read()
    defined = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if defined and all(cell in leaves for cell in defined):
        return ""
    parts = []
    body = []
    for line in text.splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            parts.append(upper_levels(leaves, match.group(1), seen))
        else:
            body.append(line)
    parts.append("\n".join(body))
    return "\n".join(part for part in parts if part)


def project_includes(deck_text):
    """The deck with each '.include $ROOT/...' line replaced by that file's text, as signoff
    inlines it in a deck bench."""
    def text(match):
        path = os.path.join(ROOT, match.group(1))
        if not os.path.exists(path):
            raise ModelError(f"the deck includes {path}, which is missing")
        with open(path) as handle:
            return handle.read().rstrip("\n")
    return re.sub(r"^\.include\s+\$ROOT/(\S+)\s*$", text, deck_text, flags=re.MULTILINE | re.IGNORECASE)


def with_cells(deck_text, header, netlist, params=None):
    """The deck with the run's header, netlist and upper levels in place of its .lib and .include
    lines, its project includes inlined, and new values for some of its .param names."""
    with open(netlist) as handle:
        leaves = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))
    lines = project_includes(deck_text).splitlines()
    out = [lines[0]]
    missing = dict(params or {})
    placed = False
    for line in lines[1:]:
        lowered = line.lower()
        if lowered.startswith(".param"):
            for name in list(missing):
                line, count = re.subn(rf"(?<![\w]){name}\s*=\s*(\{{[^}}]*\}}|\S+)",
                                      f"{name}={missing[name]!r}", line)
                if count:
                    del missing[name]
        if lowered.startswith(".lib") or lowered.startswith(".include"):
            if not placed:
                out += [f".include {header}", f".include {netlist}", upper_levels(leaves)]
                placed = True
            continue
        out.append(line)
    if not placed:
        raise ModelError("the deck has no .lib or .include line to replace")
    if missing:
        raise ModelError(f"the deck has no .param {', '.join(missing)}")
    return "\n".join(out) + "\n"


def run_ngspice(text, folder, name):
    """Run one deck in its own folder and return its output. A failed run raises."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise ModelError(f"ngspice failed on {name}.sp (see {name}.log)")
    return log


# The model in Icarus


def write_params(params, folder, corner):
    names = sorted(params)
    with open(os.path.join(folder, "params.svh"), "w") as handle:
        handle.write(f"// Generated by dipvane/model.py from the block runs at {corner}\n")
        handle.write(",\n".join(f".{name}({params[name]:.9g})" for name in names) + "\n")
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        handle.write(f"# model parameters from the block runs at {corner}\n")
        for name in names:
            handle.write(f"{name} {params[name]:.9g}\n")


def run_model(folder, profile, name, every=4, tick=250e-9, code=0):
    """Run the model testbench on a profile [(t, v)], with the trim code loaded at 200 us, and
    return its waveform. tick must equal the model's TICK in the folder's params.svh."""
    profile_path = os.path.join(folder, name + "_profile.txt")
    with open(profile_path, "w") as handle:
        for t, v in profile:
            handle.write(f"{t:.9e} {v:.6f}\n")
    binary = os.path.join(folder, "model_tb.vvp")
    if not os.path.exists(binary):
        subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary,
                        os.path.join(ROOT, "model", "dipvane_model.sv"),
                        os.path.join(ROOT, "tb", "model_tb.sv")], check=True)
    out = os.path.join(folder, name + "_model.txt")
    result = subprocess.run(["vvp", "-n", binary, f"+profile={profile_path}", f"+out={out}",
                             f"+every={every}", f"+tick={tick:g}", f"+code={code}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "model_tb: done" not in result.stdout:
        raise ModelError(f"model run {name} failed: {result.stdout[-300:]}{result.stderr[-300:]}")
    return waves.read(out, ["vdd", "reset_n", "cmp_out"])


# The bench


def deck_text(*parts):
    with open(os.path.join(ROOT, *parts)) as handle:
        return handle.read()


def block_params(header, netlist, folder, vdd):
    params = {}

    # reference and bias start
    run_ngspice(with_cells(deck_text("benches", "model", "bias.sp"), header, netlist), folder, "bias")
    data = waves.read(os.path.join(folder, "bias.txt"), ["vdd", "vref"])
    params.update(reference(data["time"], data["vdd"], data["vref"], 2.6e-3, 3.2e-3))

    # divider and trim weights
    log = run_ngspice(with_cells(deck_text("benches", "model", "divider.sp"), header, netlist),
                      folder, "divider")
    params.update(divider(log))

    # comparator at two walk rates, centred where vtap meets vref
    centre = params["VREF"] / params["R_NORMAL"]
    run_ngspice(with_cells(deck_text("benches", "model", "comparator.sp"), header, netlist,
                           {"vcentre": centre}), folder, "comparator")
    data = waves.read(os.path.join(folder, "comparator.txt"), ["vdd", "vtap", "vref", "cmp_out"])
    falls, rises = switching_points(data["time"], data["vdd"], data["vtap"], data["vref"],
                                    data["cmp_out"], 0.55e-3)
    rates = (SLOW_RATE * params["R_NORMAL"], FAST_RATE * params["R_NORMAL"])
    params["V_FALL_IN"], params["Q_FALL"] = regeneration(falls[0], falls[1], *rates, -1)
    params["V_RISE_IN"], params["Q_RISE"] = regeneration(rises[0], rises[1], *rates, 1)

    # reset driver
    run_ngspice(with_cells(deck_text("benches", "model", "timer.sp"), header, netlist), folder, "timer")
    data = waves.read(os.path.join(folder, "timer.txt"), ["vdd", "cmp_out", "reset_n", "vmem"])
    steps = {"cmp_rise_high": 0.3e-3, "cmp_fall": 1.2e-3, "cmp_rise_low": 1.4e-3,
             "mem_step": 2.501e-3, "mem_window": 0.3e-3, "fast_fall": 3.8e-3,
             "supply_high": 1.8, "supply_low": 1.55, "mem_from": 1.8, "mem_to": 1.6}
    params.update(timer(data["time"], data["vdd"], data["cmp_out"], data["reset_n"], data["vmem"], steps))
    return params


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    if not folder or not header or not netlist:
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH", file=sys.stderr)
            return 1
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    # --fit stops after the model's own figures, without the transistors' ramp runs
    fit_only = sys.argv[1:] == ["--fit"]
    if sys.argv[1:] not in ([], ["--fit"]):
        print("usage: python3 -m dipvane.model [--fit]", file=sys.stderr)
        return 1

    try:
        params = block_params(header, netlist, folder, vdd)
        write_params(params, folder, corner)

        # the model's static trips and its step response
        model_static = run_static(folder, params)
        step_profile, _ = supply_profile(deck_text("benches", "step.sp"), vdd)
        data = run_model(folder, step_profile, "step", every=1)
        model_step = dict(step.measure_waves(data["time"], data["vdd"], data["reset_n"]))
        if fit_only:
            for name in sorted(params):
                print(f"param_{name.lower()} = {params[name]:.6g}")
            for name in ("fall_v", "rise_v", "hyst_mv", "errors"):
                print(f"{name} = {model_static[name]:.6g}")
            print(f"assert_us = {model_step['assert_us']:.6g}")
            return 0

        # the transistors' static falling trip, from the ramp deck's falling search alone
        run_ngspice(with_cells(deck_text("benches", "ramp.sp"), header, netlist, {"rising": 0}),
                    folder, "ramp")
        fall_transistors = dict(ramp.measure(os.path.join(folder, "ramp.txt"), rising=False))["fall_v"]

        # both at the trimmed code, the deck in a folder of its own because it writes ramp.txt
        model_trim = run_static(folder, params, code=TRIM_CODE, name="static_trim")
        trim_folder = os.path.join(folder, "trim")
        run_ngspice(with_cells(deck_text("benches", "ramp.sp"), header, netlist,
                               {"code": TRIM_CODE, "rising": 0}), trim_folder, "ramp")
        fall_trim_transistors = dict(ramp.measure(os.path.join(trim_folder, "ramp.txt"),
                                                  rising=False))["fall_v"]
    except (ModelError, waves.WaveformError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in sorted(params):
        print(f"param_{name.lower()} = {params[name]:.6g}")
    print(f"fall_transistors_v = {fall_transistors:.6g}")
    print(f"fall_v = {model_static['fall_v']:.6g}")
    print(f"rise_v = {model_static['rise_v']:.6g}")
    print(f"hyst_mv = {model_static['hyst_mv']:.6g}")
    print(f"errors = {model_static['errors']:.6g}")
    print(f"assert_us = {model_step['assert_us']:.6g}")
    print(f"trip_err_mv = {abs(model_static['fall_v'] - fall_transistors) * 1e3:.6g}")
    print(f"fall_trim_transistors_v = {fall_trim_transistors:.6g}")
    print(f"fall_trim_v = {model_trim['fall_v']:.6g}")
    print(f"trim_err_mv = {abs(model_trim['fall_v'] - fall_trim_transistors) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
