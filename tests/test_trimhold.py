import functools
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from dipvane import trimhold, waves
from tests import detector

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@functools.lru_cache(maxsize=None)
def run(**kwargs):
    return detector.trim_hold(**kwargs)


def copied(**kwargs):
    columns, trials, phases = run(**kwargs)
    return {name: values.copy() for name, values in columns.items()}, list(trials), dict(phases)


def figures(columns, trials, phases):
    return dict(trimhold.measure_waves(columns, trials, phases))


# a latch that holds

@pytest.mark.parametrize("fall, rise", [(1.50, 1.54), (1.44, 1.475), (1.56, 1.59)])
def test_good_latch(fall, rise):
    result = figures(*copied(fall=fall, rise=rise))
    assert result["fall_v"] == pytest.approx(fall, abs=1.9e-3)
    assert result["fall_after_v"] == result["fall_v"]
    assert result["fall_bracket_mv"] == pytest.approx(240 / 2 ** 7)
    assert result["rest_v"] == pytest.approx(result["fall_v"] + 0.07)
    assert result["sag_v"] == pytest.approx(1.49, abs=1e-4)
    assert (result["code_held"], result["code_deep"], result["code_cleared"]) == (15, 15, 0)
    assert result["sag_asserts"] == 1
    assert result["errors"] == 0


def test_negative_code_reads_back():
    # code -1 lowers every trip by 0.5 %, which still leaves the rest above the trip
    result = figures(*copied(code=-1))
    assert result["code_held"] == -1
    assert result["rest_releases"] == 1
    assert result["code_mismatches"] == 0


# the faults that the bench is there to catch

def test_register_cleared_by_the_flag():
    # A part like the ss_cold sample with an untrimmed trip of 1.438 V: the load is lost while
    # the flag is low, so the flag releases at the rest and never asserts in the sag to 1.49 V.
    result = figures(*copied(fall=1.44, rise=1.475, latch_on_flag=True))
    assert result["rest_releases"] == 1
    assert result["sag_asserts"] == 0
    assert result["sag_errors"] == 1
    assert result["code_mismatches"] == 1
    assert result["code_held"] == 0
    assert result["errors"] == 2 + 1


@pytest.mark.parametrize("after, shift_mv", [(5, 37.5), (-3, -22.5)])
def test_code_left_over_from_a_power_cycle(after, shift_mv):
    result = figures(*copied(code_after_cycle=after))
    assert result["code_cleared"] == after
    assert result["code_mismatches"] == 1
    assert result["trip_mismatch"] == 1
    assert result["trip_shift_mv"] == pytest.approx(shift_mv, abs=2)


@pytest.mark.parametrize("brackets, mismatch", [(1.0, 0), (1.5, 1), (-1.5, 1)])
def test_trip_shift_against_the_bracket(brackets, mismatch):
    # the supply and the trial levels of the second search moved by a share of the bracket
    columns, trials, phases = copied()
    shift = brackets * 0.24 / 2 ** 7
    after = columns["time"] > phases["t_cycle"]
    columns["vdd"] = np.where(after, columns["vdd"] + shift, columns["vdd"])
    moved = [(kind, start, end, target + (shift if start > phases["t_cycle"] else 0.0))
             for kind, start, end, target in trials]
    result = figures(columns, moved, phases)
    assert result["trip_shift_mv"] == pytest.approx(shift * 1e3)
    assert result["trip_mismatch"] == mismatch


def test_flag_cycling_in_the_sag():
    columns, trials, phases = copied()
    time, vdd = columns["time"], columns["vdd"]
    middle = 0.5 * (phases["t_sag"] + phases["t_return"])
    pulse = (time > middle) & (time < middle + 400e-6)
    columns["reset_n"] = np.where(pulse, vdd, columns["reset_n"])
    result = figures(columns, trials, phases)
    assert (result["sag_asserts"], result["sag_releases"]) == (2, 1)
    assert result["sag_errors"] == 2


def test_flag_stuck_low_after_the_sag():
    columns, trials, phases = copied()
    time = columns["time"]
    stuck = (time > phases["t_return"]) & (time < phases["t_deep"] + 10e-6)
    columns["reset_n"] = np.where(stuck, 0.0, columns["reset_n"])
    assert figures(columns, trials, phases)["sag_errors"] == 1


def test_flag_high_when_the_rest_starts():
    columns, trials, phases = copied()
    time, vdd = columns["time"], columns["vdd"]
    high = (time > phases["t_rest"] - 50e-6) & (time < phases["t_rest"] + 100e-6)
    columns["reset_n"] = np.where(high, vdd, columns["reset_n"])
    assert figures(columns, trials, phases)["rest_releases"] == 1


def test_bit_lost_in_the_deep_sag():
    columns, trials, phases = copied()
    time = columns["time"]
    lost = time > phases["t_deep"] + 1e-3
    columns["code0"] = np.where(lost, 0.0, columns["code0"])
    columns["code0_b"] = np.where(lost, columns["vdd"], columns["code0_b"])
    result = figures(columns, trials, phases)
    # held from the load to the cycle, so one window; the cleared code is 0 in bit 0 anyway
    assert result["code_deep"] == 14
    assert result["code_held"] == 15
    assert result["code_mismatches"] == 1


def test_bit_and_complement_that_agree_read_no_code():
    columns, trials, phases = copied()
    time = columns["time"]
    both = (time > phases["t_sag"]) & (time < phases["t_sag"] + 100e-6)
    columns["code2_b"] = np.where(both, columns["code2"], columns["code2_b"])
    result = figures(columns, trials, phases)
    assert result["code_mismatches"] == 1
    assert result["code_held"] == 15


def test_codes_in_both_signs():
    vdd = np.full(4, 1.8)
    offsets = [15, 16, 31, 0]
    bits = [np.array([1.8 * ((offset >> bit) & 1) for offset in offsets]) for bit in range(4, -1, -1)]
    complements = [1.8 - bit for bit in bits]
    assert list(trimhold.codes(vdd, bits, complements)) == [15, -16, -1, 0]


# runs that test nothing, and bad inputs

def test_rest_below_the_rising_trip_fails():
    # 80 mV of hysteresis puts the rising trip above the rest at trip + 70 mV
    with pytest.raises(waves.WaveformError, match="not above the rising trip"):
        figures(*copied(fall=1.50, rise=1.58))


def test_sag_that_does_not_reach_its_level_fails():
    columns, trials, phases = copied()
    phases["sag"] = 1.48
    with pytest.raises(waves.WaveformError, match="the sag ends at 1.4900 V"):
        figures(columns, trials, phases)


def test_power_cycle_that_stays_up_fails():
    columns, trials, phases = copied()
    time = columns["time"]
    cycle = (time > phases["t_cycle"]) & (time < phases["t_cycle"] + 200e-6)
    columns["vdd"] = np.where(cycle, np.maximum(columns["vdd"], 0.5), columns["vdd"])
    with pytest.raises(waves.WaveformError, match="does not reach"):
        figures(columns, trials, phases)


def test_rest_from_another_trip_fails():
    columns, trials, phases = copied()
    phases["trip"] += 0.01
    with pytest.raises(waves.WaveformError, match="rested from a trip"):
        figures(columns, trials, phases)


def write_run(folder, **kwargs):
    columns, trials, phases = run(**kwargs)
    names = ["time", *trimhold.COLUMNS]
    detector.write(folder / "trimhold.txt", {name: columns[name] for name in names})
    detector.write_trials(folder / "trials.txt", trials)
    detector.write_phases(folder / "phases.txt", phases)


def post(folder):
    return subprocess.run([sys.executable, "-m", "dipvane.trimhold"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_good_run_prints_figures(tmp_path):
    write_run(tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["code_held"]) == 15
    assert float(lines["errors"]) == 0


@pytest.mark.parametrize("case, message", [
    (None, "phase list is missing"),
    ("empty.txt", "no 'phases' header"),
    ("phases_garbled.txt", "not a number"),
    ("phases_short.txt", "expected 12"),
    ("phases_unordered.txt", "not in time order"),
])
def test_bad_phase_list_fails(tmp_path, case, message):
    write_run(tmp_path)
    os.remove(tmp_path / "phases.txt")
    if case:
        shutil.copy(os.path.join(CASES, case), tmp_path / "phases.txt")
    result = post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "=" not in result.stdout


def test_run_without_its_trials_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "trials.txt")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "trial list is missing" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("absent.txt", "missing"),
    ("empty.txt", "empty"),
    ("no_cmp_out.txt", "no column 'cmp_out'"),
    ("truncated.txt", "no column 'code4'"),
])
def test_bad_waveform_fails(case, message):
    result = subprocess.run([sys.executable, "-m", "dipvane.trimhold", os.path.join(CASES, case)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert "=" not in result.stdout
