import os

import numpy as np
import pytest

from dipvane import trim, waves
from tests import detector

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def linear(untrimmed, step=7.5e-3):
    """Falling trip at each offset code, from the trip at code 0 and a constant step."""
    return lambda offset: untrimmed + (offset - 16) * step


def judge(columns, lines):
    trials, final = trim.read_tester("\n".join(lines))
    return trim.judge_search(columns["time"], columns["vdd"], columns["reset_n"],
                             columns["trim_load"], [columns[name] for name in trim.PINS],
                             [columns[name] for name in trim.LATCH], trials, final)


def write_run(folder, columns, lines):
    detector.write(os.path.join(folder, "trim.txt"), columns)
    with open(os.path.join(folder, "search.log"), "w") as handle:
        handle.write("Circuit: trim search\n" + "\n".join(lines) + "\nNo. of Data Rows : 5701\n")


# known answers

@pytest.mark.parametrize("untrimmed, code", [(1.5045, -1), (1.4650, 5), (1.5500, -7), (1.5020, 0)])
def test_search_finds_the_code_nearest_the_target(untrimmed, code):
    columns, lines = detector.trim_search(linear(untrimmed))
    chosen, hold, t_done = judge(columns, lines)
    assert chosen - trim.OFFSET == code
    # 1.3 ms less the 6.4 time constants that a 296 mV step takes to come within 0.5 mV
    assert hold == pytest.approx(1.3e-3 - 30e-6 * np.log(0.29625 / 0.5e-3), abs=4e-6)


def test_trimmed_trip_lies_within_half_a_step_of_the_target():
    for untrimmed in np.arange(1.40, 1.62, 0.0031):
        columns, lines = detector.trim_search(linear(untrimmed))
        chosen, _, _ = judge(columns, lines)
        assert abs(linear(untrimmed)(chosen) - trim.TARGET) <= 0.5 * trim.STEP + 1e-9


def test_double_step_halves_the_code():
    columns, lines = detector.trim_search(linear(1.4650, step=15e-3))
    assert judge(columns, lines)[0] - trim.OFFSET == 2


def test_test_time_follows_the_readings():
    # one asserting trial waits 1.6 ms, four kept ones 0.25 ms
    columns, lines = detector.trim_search(linear(1.5045))
    assert judge(columns, lines)[2] == pytest.approx(2.1e-3 + 5 * 1.33e-3 + 1.6e-3 + 4 * 0.25e-3
                                                     + 50e-6, abs=1e-9)


def test_slow_comparator_still_reads_the_settled_level():
    # a regeneration charge of 5e-7 V s flips 2 mV past the trip within 0.25 ms
    columns, lines = detector.trim_search(linear(1.4650), charge=5e-7)
    assert judge(columns, lines)[0] - trim.OFFSET == 5


@pytest.mark.parametrize("short", [0, 4])
def test_shortest_settled_hold_in_either_trial(short):
    holds = [1.3e-3] * 5
    holds[short] = 1.25e-3
    columns, lines = detector.trim_search(linear(1.5045), holds=holds)
    assert judge(columns, lines)[1] == pytest.approx(1.25e-3 - 30e-6 * np.log(0.29625 / 0.5e-3),
                                                     abs=4e-6)


def test_measure_search_reads_its_folder(tmp_path):
    columns, lines = detector.trim_search(linear(1.4650))
    write_run(tmp_path, columns, lines)
    chosen, _, _, trials = trim.measure_search(str(tmp_path))
    assert chosen == 21
    assert [offset for offset, _, _ in trials] == [16, 24, 20, 22, 21]
    assert [flag for _, _, flag in trials] == [1, 0, 1, 0, 1]


# refused searches

def test_reading_taken_too_early_fails():
    holds = [1.3e-3] * 5
    holds[2] = 1.15e-3
    columns, lines = detector.trim_search(linear(1.5045), holds=holds)
    with pytest.raises(waves.WaveformError, match="trial 3 .* too early"):
        judge(columns, lines)


@pytest.mark.parametrize("level", [1.49625, 1.5100])
def test_level_off_the_read_level_fails(level):
    columns, lines = detector.trim_search(linear(1.5045), level=level)
    with pytest.raises(waves.WaveformError, match="not settled"):
        judge(columns, lines)


def test_tester_that_keeps_a_bit_on_a_low_flag_fails():
    columns, lines = detector.trim_search(linear(1.5045), keep_low=True)
    with pytest.raises(waves.WaveformError, match="earlier readings ask for"):
        judge(columns, lines)


def test_trial_before_the_release_fails():
    columns, lines = detector.trim_search(linear(1.5045), recover=0.3e-3, t_ready=450e-6)
    with pytest.raises(waves.WaveformError, match="trial 2 .* flag asserted"):
        judge(columns, lines)


def test_printed_reading_against_the_flag_fails():
    columns, lines = detector.trim_search(linear(1.5045))
    t_read = trim.read_tester("\n".join(lines))[0][1][1]
    near = np.abs(columns["time"] - t_read) < 5e-6
    columns["reset_n"] = np.where(near, 0.0, columns["reset_n"])
    with pytest.raises(waves.WaveformError, match="trial 2 .* tester read 1, the flag shows 0"):
        judge(columns, lines)


def test_pins_in_reverse_order_fail():
    columns, lines = detector.trim_search(linear(1.5045))
    for first, last in (("pin4", "pin0"), ("pin3", "pin1")):
        columns[first], columns[last] = columns[last], columns[first]
    with pytest.raises(waves.WaveformError, match="trial 2 .* loaded offset"):
        judge(columns, lines)


def test_latch_that_does_not_load_fails():
    columns, lines = detector.trim_search(linear(1.5045))
    for name in trim.LATCH:
        columns[name] = np.zeros_like(columns[name])
    with pytest.raises(waves.WaveformError, match="latch holds offset 16"):
        judge(columns, lines)


def test_final_code_other_than_the_readings_fails():
    columns, lines = detector.trim_search(linear(1.5045))
    lines[-1] = lines[-1].replace("offset 15", "offset 16")
    with pytest.raises(waves.WaveformError, match="readings give 15"):
        judge(columns, lines)


def test_incomplete_search_fails():
    columns, lines = detector.trim_search(linear(1.5045))
    with pytest.raises(waves.WaveformError, match="incomplete"):
        judge(columns, lines[:3] + lines[-1:])
    with pytest.raises(waves.WaveformError, match="0 final codes"):
        judge(columns, lines[:-1])


def test_missing_load_pulse_fails():
    columns, lines = detector.trim_search(linear(1.5045))
    late = columns["time"] > 11.3e-3
    columns["trim_load"] = np.where(late, 0.0, columns["trim_load"])
    with pytest.raises(waves.WaveformError, match="5 trim_load pulses, expected 6"):
        judge(columns, lines)


@pytest.mark.parametrize("case, message", [
    ("trim_tester_garbled.log", "not a number"),
    ("trim_tester_unknown_flag.log", "read the flag as 'x'"),
    ("trim_tester_out_of_order.log", "trial 3 follows trial 1"),
    ("trim_tester_bad_line.log", "not understood"),
    ("trim_tester_no_release.log", "did not release within the tester's wait"),
])
def test_garbled_tester_lines_fail(case, message):
    with open(os.path.join(CASES, case)) as handle:
        text = handle.read()
    with pytest.raises(waves.WaveformError, match=message):
        trim.read_tester(text)


def test_missing_files_fail(tmp_path):
    columns, lines = detector.trim_search(linear(1.5045))
    with pytest.raises(waves.WaveformError, match="waveform file is missing"):
        trim.measure_search(str(tmp_path))
    write_run(tmp_path, columns, lines)
    os.remove(tmp_path / "search.log")
    with pytest.raises(waves.WaveformError, match="search log is missing"):
        trim.measure_search(str(tmp_path))


def test_waveform_without_the_latch_fails(tmp_path):
    columns, lines = detector.trim_search(linear(1.5045))
    del columns["latch0"]
    write_run(tmp_path, columns, lines)
    with pytest.raises(waves.WaveformError, match="no column 'latch0'"):
        trim.measure_search(str(tmp_path))


# readings against the verified trip

KEPT = [(16, 0, 0), (8, 0, 1), (12, 0, 1), (14, 0, 1), (15, 0, 1)]


@pytest.mark.parametrize("fall_v, margin", [(1.4967, 7.05e-3), (1.50375, 0.0), (1.5045, -0.75e-3)])
def test_verified_trip_within_the_bracket_and_lag_agrees(fall_v, margin):
    assert trim.check_readings(KEPT, 15, fall_v, 0.39e-3) == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("fall_v", [1.5050, 1.5200])
def test_verified_trip_above_a_kept_reading_fails(fall_v):
    with pytest.raises(waves.WaveformError, match="kept offset 15"):
        trim.check_readings(KEPT, 15, fall_v, 0.39e-3)


def test_no_kept_reading_leaves_nothing_to_check():
    dropped = [(16, 0, 0), (8, 0, 0), (4, 0, 0), (2, 0, 0), (1, 0, 0)]
    assert trim.check_readings(dropped, 0, 1.52, 0.39e-3) is None


# search header

@pytest.mark.parametrize("temp", ["0.0", "70"])
def test_search_header_runs_at_27_c(tmp_path, temp):
    header = tmp_path / "corner.spice"
    header.write_text(f".option seed=3\n.temp {temp}\n.param vdd=1.8\n")
    path = trim.at_temperature(str(header), 27.0, str(tmp_path))
    assert open(path).read() == ".option seed=3\n.temp 27\n.param vdd=1.8\n"


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".option seed=3\n.param vdd=1.8\n")
    with pytest.raises(Exception, match="0 .temp lines"):
        trim.at_temperature(str(header), 27.0, str(tmp_path))
