import math
import os

import numpy as np
import pytest

from dipvane import model, waves
from tests import detector

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# reference

def bias_waves(vref_low=0.1229, line=1.2e-3, v_bias=1.0):
    time, vdd = detector.supply([(0, 0), (2e-3, 1.8), (2.6e-3, 1.8), (2.61e-3, 1.5), (3.2e-3, 1.5)])
    settled = vref_low + line * (vdd - 1.5)
    vref = np.where(vdd > v_bias, settled, settled * np.clip(vdd - v_bias + 0.2, 0, 1) * 0.5)
    return time, vdd, vref


def test_reference_reads_level_line_and_start():
    result = model.reference(*bias_waves(), 2.6e-3, 3.2e-3)
    assert result["VREF"] == pytest.approx(0.1229, abs=1e-5)
    assert result["VREF_LINE"] == pytest.approx(1.2e-3, rel=0.02)
    assert result["V_BIAS"] == pytest.approx(1.0, abs=0.01)


def test_reference_negative_line():
    result = model.reference(*bias_waves(line=-2e-3), 2.6e-3, 3.2e-3)
    assert result["VREF_LINE"] == pytest.approx(-2e-3, rel=0.02)


def test_reference_out_of_range_fails():
    time, vdd, vref = bias_waves()
    with pytest.raises(model.ModelError, match="out of range"):
        model.reference(time, vdd, vref * 10, 2.6e-3, 3.2e-3)


def test_reference_that_never_settles_fails():
    time, vdd, vref = bias_waves()
    with pytest.raises(model.ModelError):
        model.reference(time, vdd, np.zeros_like(vref), 2.6e-3, 3.2e-3)


# comparator switching points

def comparator_waves(points):
    """A walk of vtap - vref through fall, rise, fall, rise with cmp_out flipping at the given
    input points."""
    time = np.arange(0, 4e-3, 1e-7)
    vdd = np.full_like(time, 1.5)
    vref = np.full_like(time, 0.12)
    phase = (time // 1e-3).astype(int)
    share = (time % 1e-3) / 1e-3
    offset = np.where(phase % 2 == 0, 5e-3 - 10e-3 * share, -5e-3 + 10e-3 * share)
    cmp_out = np.zeros_like(time)
    high = True
    for index, (ph, value) in enumerate(zip(phase, offset)):
        point = points[ph]
        if high and ph % 2 == 0 and value < point:
            high = False
        elif not high and ph % 2 == 1 and value > point:
            high = True
        cmp_out[index] = 1.5 if high else 0.0
    return time, vdd, vref + offset, vref, cmp_out


def test_switching_points_in_walk_order():
    falls, rises = model.switching_points(*comparator_waves([-1.7e-3, 1.6e-3, -2.6e-3, 3.0e-3]), 0.0)
    assert falls == pytest.approx((-1.7e-3, -2.6e-3), abs=2e-6)
    assert rises == pytest.approx((1.6e-3, 3.0e-3), abs=2e-6)


def test_switching_points_missing_edge_fails():
    time, vdd, vtap, vref, cmp_out = comparator_waves([-1.7e-3, 1.6e-3, -2.6e-3, 3.0e-3])
    cmp_out = np.where(time > 2.5e-3, 0.0, cmp_out)
    with pytest.raises(model.ModelError, match="expected"):
        model.switching_points(time, vdd, vtap, vref, cmp_out, 0.0)


# regeneration

@pytest.mark.parametrize("direction, static", [(-1, -1.3e-3), (1, 1.1e-3)])
def test_regeneration_recovers_static_point_and_charge(direction, static):
    charge = 4e-8
    rates = (2.4, 24.0)
    points = [static + direction * math.sqrt(2 * charge * rate) for rate in rates]
    found_static, found_charge = model.regeneration(*points, *rates, direction)
    assert found_static == pytest.approx(static, abs=1e-9)
    assert found_charge == pytest.approx(charge, rel=1e-6)


def test_regeneration_against_the_walk_fails():
    # a fall whose fast point lies above its slow one
    with pytest.raises(model.ModelError, match="earlier"):
        model.regeneration(-1.7e-3, -1.2e-3, 2.4, 24.0, -1)


def test_regeneration_rates_in_wrong_order_fail():
    with pytest.raises(model.ModelError):
        model.regeneration(-1.7e-3, -2.6e-3, 24.0, 2.4, -1)


# timer

STEPS = {"cmp_rise_high": 0.3e-3, "cmp_fall": 1.2e-3, "cmp_rise_low": 1.4e-3,
         "mem_step": 2.501e-3, "mem_window": 0.3e-3, "fast_fall": 3.8e-3,
         "supply_high": 1.8, "supply_low": 1.55, "mem_from": 1.8, "mem_to": 1.6}


def timer_waves(t_high=480e-6, t_low=420e-6, t_driver=1e-6, tau=5e-3, v_clear=1.05):
    time, vdd = detector.supply([(0, 0), (100e-6, 1.8), (1.3e-3, 1.8), (1.31e-3, 1.55),
                                 (2.2e-3, 1.55), (2.21e-3, 1.8), (2.5e-3, 1.8), (2.501e-3, 1.6),
                                 (3.0e-3, 1.6), (3.01e-3, 1.8), (3.8e-3, 1.8), (3.81e-3, 0.6),
                                 (3.9e-3, 0.6)], step=1e-7)
    cmp_high = ((time > 0.3e-3) & (time < 1.2e-3)) | (time > 1.4e-3)
    flag = ((time > 0.3e-3 + t_high) & (time < 1.2e-3 + t_driver)) | (time > 1.4e-3 + t_low)
    flag &= ~((time > 3.8e-3) & (vdd < v_clear))
    after = time >= 2.5e-3
    vmem = np.where(after, 1.6 + 0.2 * np.exp(-(time - 2.5e-3) / tau), vdd)
    return time, vdd, np.where(cmp_high, vdd, 0.0), np.where(flag, vdd, 0.0), vmem


def test_timer_reads_ready_delay_memory_and_clear():
    result = model.timer(*timer_waves(), STEPS)
    assert result["T_READY_HIGH"] == pytest.approx(480e-6, abs=1e-6)
    assert result["T_READY_LOW"] == pytest.approx(420e-6, abs=1e-6)
    assert result["T_DRIVER"] == pytest.approx(1e-6, abs=0.2e-6)
    # the initial slope over 0.3 ms of an exponential reads a little long
    assert result["TAU_MEM"] == pytest.approx(5e-3, rel=0.05)
    assert result["V_DROP"] == pytest.approx(1.8 - 1.05, abs=0.01)


def test_timer_flag_that_never_releases_fails():
    time, vdd, cmp_out, reset_n, vmem = timer_waves()
    with pytest.raises(model.ModelError, match="never releases"):
        model.timer(time, vdd, cmp_out, np.zeros_like(reset_n), vmem, STEPS)


def test_timer_memory_that_does_not_relax_fails():
    time, vdd, cmp_out, reset_n, _ = timer_waves()
    with pytest.raises(model.ModelError, match="relax"):
        model.timer(time, vdd, cmp_out, reset_n, np.full_like(vdd, 1.7), STEPS)


# divider and trim weights

# A string of 24.85 Mohm at code 0 over a bottom leg of 2 Mohm, 0.5 % of the string a step
STRING = 24.85e6
BOTTOM = 2.0e6
UNIT = 0.005 * STRING
BIT_CODES = (1, 2, 4, 8, -16)


def divider_log(units=None, test_share=0.62):
    """Deck output for a divider whose bit k adds units[k] steps to the string."""
    units = units or BIT_CODES
    lines = [f"r_normal = {BOTTOM / STRING:.9g}", f"r_test = {test_share * BOTTOM / STRING:.9g}"]
    lines += [f"r_bit{bit} = {BOTTOM / (STRING + UNIT * steps):.9g}" for bit, steps in enumerate(units)]
    return "\n".join(lines) + "\n"


def test_divider_weights_are_the_segments_over_the_bottom_leg():
    params = model.divider(divider_log())
    assert params["R_NORMAL"] == pytest.approx(BOTTOM / STRING, rel=1e-8)
    assert params["R_TEST"] == pytest.approx(0.62 * BOTTOM / STRING, rel=1e-8)
    for bit, steps in enumerate(BIT_CODES):
        assert params[f"TRIM_WEIGHT{bit}"] == pytest.approx(UNIT * steps / BOTTOM, rel=1e-6)


@pytest.mark.parametrize("code", list(range(-16, 16)))
def test_code_ratio_known_answer_at_every_code(code):
    params = model.divider(divider_log())
    assert model.code_ratio(params, code) == pytest.approx(BOTTOM / (STRING + UNIT * code), rel=1e-7)


def test_code_ratio_of_a_doubled_step():
    params = model.divider(divider_log(units=[2 * steps for steps in BIT_CODES]))
    assert model.code_ratio(params, -11) == pytest.approx(BOTTOM / (STRING - 22 * UNIT), rel=1e-7)
    # one step of the doubled string is 1 % of the tap ratio
    assert model.code_ratio(params, 0) / model.code_ratio(params, 1) == pytest.approx(1.01, abs=1e-6)


def test_code_ratio_follows_swapped_bits():
    # bits 2 and 3 with each other's segment, as with their switch gates swapped
    params = model.divider(divider_log(units=(1, 2, 8, 4, -16)))
    assert model.code_ratio(params, 4) == pytest.approx(BOTTOM / (STRING + 8 * UNIT), rel=1e-7)
    assert model.code_ratio(params, 8) == pytest.approx(BOTTOM / (STRING + 4 * UNIT), rel=1e-7)
    assert model.code_ratio(params, 12) == pytest.approx(BOTTOM / (STRING + 12 * UNIT), rel=1e-7)


@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0, 0]), (11, [1, 1, 0, 1, 0]),
                                        (-11, [1, 0, 1, 0, 1]), (-16, [0, 0, 0, 0, 1]),
                                        (15, [1, 1, 1, 1, 0]), (-1, [1, 1, 1, 1, 1])])
def test_code_bits_two_s_complement(code, bits):
    assert model.code_bits(code) == bits


@pytest.mark.parametrize("code", [16, -17, 2.5])
def test_code_outside_five_bits_fails(code):
    with pytest.raises(model.ModelError, match="two's complement"):
        model.code_bits(code)


def test_code_ratio_at_code_0_needs_no_weights():
    assert model.code_ratio({"R_NORMAL": 0.0803}, 0) == pytest.approx(0.0803)


def test_divider_reads_the_deck_output():
    with open(os.path.join(CASES, "divider.log")) as handle:
        params = model.divider(handle.read())
    assert params["R_NORMAL"] == pytest.approx(0.0802745)
    assert params["TRIM_WEIGHT4"] == pytest.approx(1 / 0.087248 - 1 / 0.0802745)
    assert params["TRIM_WEIGHT0"] == pytest.approx(1 / 0.0798772 - 1 / 0.0802745)
    # the weights read from the divider give the trip step of 0.5 %
    for bit, steps in enumerate(BIT_CODES):
        assert params[f"TRIM_WEIGHT{bit}"] * params["R_NORMAL"] / steps == pytest.approx(0.005, rel=0.01)


@pytest.mark.parametrize("case, error, message", [
    ("divider_short.log", waves.WaveformError, "no 'r_bit0 ='"),
    ("divider_garbled.log", waves.WaveformError, "not a number"),
    ("divider_false_op.log", model.ModelError, "not a divider ratio"),
])
def test_divider_bad_output_fails(case, error, message):
    with open(os.path.join(CASES, case)) as handle:
        text = handle.read()
    with pytest.raises(error, match=message):
        model.divider(text)


def test_divider_empty_output_fails():
    with pytest.raises(waves.WaveformError, match="no 'r_normal ='"):
        model.divider("")


# the model's static trips

PARAMS = {"VREF": 0.1223, "VREF_LINE": 1.2e-3, "V_LINE": 1.5, "R_NORMAL": 0.0804,
          "V_FALL_IN": -1.3e-3, "V_RISE_IN": 1.5e-3}


def test_static_points_solve_the_tap_against_the_reference():
    fall, rise = model.static_points(PARAMS)
    for supply, offset in ((fall, PARAMS["V_FALL_IN"]), (rise, PARAMS["V_RISE_IN"])):
        vref = PARAMS["VREF"] + PARAMS["VREF_LINE"] * (supply - PARAMS["V_LINE"])
        assert PARAMS["R_NORMAL"] * supply - vref == pytest.approx(offset, abs=1e-9)
    # 2.8 mV of input hysteresis over a ratio of 0.0792 net of the reference's line
    assert (rise - fall) * 1e3 == pytest.approx(2.8 / (0.0804 - 0.0012), rel=1e-6)


@pytest.mark.parametrize("code", [-11, 11])
def test_static_points_at_a_trimmed_code(code):
    params = dict(PARAMS, **model.divider(divider_log()))
    ratio = model.code_ratio(params, code)
    fall, rise = model.static_points(params, code)
    for supply, offset in ((fall, PARAMS["V_FALL_IN"]), (rise, PARAMS["V_RISE_IN"])):
        vref = PARAMS["VREF"] + PARAMS["VREF_LINE"] * (supply - PARAMS["V_LINE"])
        assert ratio * supply - vref == pytest.approx(offset, abs=1e-9)
    # each step moves the trip by about 0.5 %, so code 11 sits about 5.6 % above code 0
    untrimmed, _ = model.static_points(params)
    assert fall / untrimmed - 1 == pytest.approx(code * 0.0051, abs=0.002)


def static_waves(fall, rise, trip_fall=None, trip_rise=None):
    profile, fall_window, rise_window = model.static_profile(fall, rise)
    time, vdd = detector.supply(profile, step=20e-6)
    cmp_out = detector.comparator(vdd, fall=trip_fall or fall, rise=trip_rise or rise)
    reset_n = detector.driver(time, vdd, cmp_out)
    return time, vdd, reset_n, cmp_out, fall_window, rise_window


@pytest.mark.parametrize("fall, rise", [(1.46, 1.49), (1.55, 1.60)])
def test_static_figures_on_the_slow_walks(fall, rise):
    result = model.static_figures(*static_waves(fall, rise))
    assert result["fall_v"] == pytest.approx(fall, abs=0.1e-3)
    assert result["rise_v"] == pytest.approx(rise, abs=0.1e-3)
    assert result["hyst_mv"] == pytest.approx((rise - fall) * 1e3, abs=0.2)
    assert result["errors"] == 0


def test_static_profile_walks_slowly_through_both_windows():
    profile, fall_window, rise_window = model.static_profile(1.50, 1.54)
    assert fall_window == pytest.approx((1.485, 1.515))
    assert rise_window == pytest.approx((1.525, 1.555))
    slow = [value for (t0, v0), (t1, v1) in zip(profile, profile[1:])
            if 0 < abs(v1 - v0) / (t1 - t0) < 1.0 for value in (t1 - t0, v1 - v0)]
    assert slow == pytest.approx([0.1, -0.03, 0.1, 0.03])


def test_trip_outside_its_slow_window_fails():
    with pytest.raises(model.ModelError, match="outside its slow walk"):
        model.static_figures(*static_waves(1.50, 1.54, trip_fall=1.45))


# deck reading

DECK = """* title
.param fast=0.3e3 t_walk=2.6m
.param t_1={t_walk+(vdd-1.62)/fast}
vsupply supply 0 pwl(0 0 100u {vdd} {t_walk} {vdd}
+ {t_1} 1.62)
"""


def test_supply_profile_reads_params_and_continuations():
    points, params = model.supply_profile(DECK, 1.8)
    assert params["t_1"] == pytest.approx(2.6e-3 + 0.18 / 300)
    flat = [value for point in points for value in point]
    assert flat == pytest.approx([0, 0, 100e-6, 1.8, 2.6e-3, 1.8, params["t_1"], 1.62])


def test_supply_profile_odd_pwl_fails():
    with pytest.raises(model.ModelError, match="odd"):
        model.supply_profile(DECK.replace("+ {t_1} 1.62)", "+ {t_1})"), 1.8)


def test_supply_profile_unknown_name_fails():
    with pytest.raises(model.ModelError, match="cannot evaluate"):
        model.supply_profile(DECK.replace("t_walk+", "t_wlak+"), 1.8)


@pytest.mark.parametrize("text, value", [("1.7m", 1.7e-3), ("100u", 1e-4), ("0.3e3", 300.0),
                                         ("2meg", 2e6), ("10f", 1e-14)])
def test_spice_value(text, value):
    assert model.spice_value(text) == pytest.approx(value)


def test_spice_value_garbled_fails():
    with pytest.raises(model.ModelError):
        model.spice_value("1.7x3")


# deck rewriting

BLOCK = """* block deck
.lib /somewhere/sky130.lib.spice tt
.include ../../ip/divider.spice
.param vcentre=1.5 span=80m
.tran 1u 3m uic
.end
"""


def cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider vdd vss trip_test vtap\n.ends\n")
    return str(header), str(netlist)


def test_with_cells_sets_params(tmp_path):
    header, netlist = cells(tmp_path)
    text = model.with_cells(BLOCK, header, netlist, {"vcentre": 1.57})
    lines = text.splitlines()
    assert lines[0] == "* block deck"
    assert f".include {header}" in lines and f".include {netlist}" in lines
    assert not any(line.startswith(".lib") for line in lines)
    assert ".param vcentre=1.57 span=80m" in lines
    assert ".tran 1u 3m uic" in lines


def test_with_cells_unknown_param_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no .param"):
        model.with_cells(BLOCK, *cells(tmp_path), {"vcenter": 1.57})


def test_with_cells_without_includes_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no .lib or .include"):
        model.with_cells("* deck\n.end\n", *cells(tmp_path))


def test_with_cells_inlines_project_includes(tmp_path):
    # the trim code's .param comes from benches/trim_code.inc and still takes a new value
    deck = BLOCK.replace(".tran", ".include $ROOT/benches/trim_code.inc\n.tran")
    lines = model.with_cells(deck, *cells(tmp_path), {"code": -11}).splitlines()
    assert ".param code=-11" in lines
    assert any(line.startswith("vload load_drive 0 pwl") for line in lines)
    assert not any("$ROOT" in line for line in lines)


def test_with_cells_missing_project_include_fails(tmp_path):
    deck = BLOCK.replace(".tran", ".include $ROOT/benches/absent.inc\n.tran")
    with pytest.raises(model.ModelError, match="missing"):
        model.with_cells(deck, *cells(tmp_path))
