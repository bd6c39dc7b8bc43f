import numpy as np
import pytest

from dipvane import ramp, waves
from tests import detector


def figures(**kwargs):
    time, vdd, cmp_out, reset_n, trials = detector.search(**kwargs)
    return dict(ramp.measure_waves(time, vdd, reset_n, cmp_out, trials))


# static trips

@pytest.mark.parametrize("fall, rise", [(1.46, 1.49), (1.55, 1.60)])
def test_known_static_trips(fall, rise):
    result = figures(fall=fall, rise=rise)
    assert result["fall_v"] == pytest.approx(fall, abs=0.3e-3)
    assert result["rise_v"] == pytest.approx(rise, abs=0.3e-3)
    assert result["hyst_mv"] == pytest.approx((rise - fall) * 1e3, abs=0.5)
    assert result["fall_bracket_mv"] == pytest.approx(400 / 2 ** 10)
    assert result["errors"] == 0


def test_falling_search_alone():
    time, vdd, cmp_out, reset_n, trials = detector.search(fall=1.47, rise=1.51, rising=False)
    result = dict(ramp.measure_waves(time, vdd, reset_n, cmp_out, trials, rising=False))
    assert result["fall_v"] == pytest.approx(1.47, abs=0.3e-3)
    assert "rise_v" not in result and "hyst_mv" not in result
    assert result["errors"] == 0


def test_mismatch_sample_without_rests_reads_the_same_trips():
    result = figures(fall=1.47, rise=1.51, mismatch=True)
    assert result["fall_v"] == pytest.approx(1.47, abs=0.3e-3)
    assert result["rise_v"] == pytest.approx(1.51, abs=0.3e-3)
    assert result["errors"] == 0


def test_search_of_the_wrong_kind_fails():
    time, vdd, cmp_out, reset_n, trials = detector.search(rising=False)
    with pytest.raises(waves.WaveformError, match="no rise trials"):
        ramp.measure_waves(time, vdd, reset_n, cmp_out, trials)
    time, vdd, cmp_out, reset_n, trials = detector.search()
    with pytest.raises(waves.WaveformError, match="holds rising trials"):
        ramp.measure_waves(time, vdd, reset_n, cmp_out, trials, rising=False)


def test_regeneration_charge_moves_the_trips_by_less_than_a_millivolt():
    # 5e-7 V s at vdd is about what the comparator needs, and trips 5.5 mV late at 30 V/s
    result = figures(charge=5e-7)
    assert result["fall_v"] == pytest.approx(1.50, abs=1e-3)
    assert result["rise_v"] == pytest.approx(1.54, abs=1e-3)
    assert result["hyst_mv"] == pytest.approx(40, abs=1.5)


def test_release_delayed_400us_reads_rise_at_comparator():
    result = figures(t_ready=400e-6)
    assert result["rise_v"] == pytest.approx(1.54, abs=0.3e-3)
    assert result["follow_errors"] == 0


# start-up and flag checks

def test_start_up():
    # cmp_out rises at 1.54 V, 85.6 us into the 100 us ramp, and the flag 400 us later
    result = figures()
    assert result["release_v"] == pytest.approx(1.8, abs=1e-3)
    assert result["release_ms"] == pytest.approx(0.3856, abs=0.004)
    assert result["startup_margin_mv"] == pytest.approx(260, abs=1)
    assert result["t_ready_us"] == pytest.approx(400, abs=3)


def test_short_t_ready_moves_no_trip():
    result = figures(t_ready=200e-6)
    assert result["release_ms"] == pytest.approx(0.1856, abs=0.004)
    assert result["hyst_mv"] == pytest.approx(40, abs=0.5)


def test_comparator_without_headroom_releases_on_the_low_hold():
    # cmp_out reads high below 1.15 V, so the flag releases during the 1.1 V rest
    time, vdd, cmp_out, reset_n, trials = detector.search(floor=1.15)
    assert ramp.flag_errors(time, vdd, reset_n, cmp_out, 1.50)[2:] == (1, 0)
    # and the rising search then starts with the comparator high, which the bench refuses
    with pytest.raises(waves.WaveformError, match="does not start low"):
        ramp.measure_waves(time, vdd, reset_n, cmp_out, trials)


@pytest.mark.parametrize("width, errors", [(50e-6, 0), (150e-6, 1)])
def test_flag_may_trail_the_supply_only_for_the_regeneration_time(width, errors):
    # the flag stays high for `width` after the supply passes 20 mV below the trip on a rest
    time, vdd, cmp_out, reset_n, trials = detector.search()
    t_rest = trials[9][2] + 60e-6
    t_trip = time[np.argmax((time > t_rest) & (vdd < 1.50))]
    t_pass = time[np.argmax((time > t_rest) & (vdd < 1.48))]
    reset_n = np.where((time >= t_trip) & (time < t_pass + width), vdd, reset_n)
    assert ramp.flag_errors(time, vdd, reset_n, cmp_out, 1.50)[2] == errors


def test_flag_that_rises_below_the_trip_counts_at_once():
    time, vdd, cmp_out, reset_n, _ = detector.search()
    t_rest = time[np.argmax((time > 12e-3) & (vdd < 1.101))]
    glitch = (time >= t_rest) & (time < t_rest + 4e-6)
    assert ramp.flag_errors(time, vdd, np.where(glitch, vdd, reset_n), cmp_out, 1.50)[2] == 1


def test_flag_stuck_high_after_comparator_falls():
    # on the way down to the 1.2 V rest
    time, vdd, cmp_out, reset_n, trials = detector.search()
    t_rest = trials[9][2] + 60e-6
    t_fall = time[np.argmax((time > t_rest) & (cmp_out < 0.5 * vdd))]
    stuck = (time >= t_fall) & (time < t_fall + 30e-6)
    assert ramp.flag_errors(time, vdd, np.where(stuck, vdd, reset_n), cmp_out, 1.50)[3] == 1


def test_late_release_counts():
    # 400 us at power-up and on the first re-arm, 600 us afterwards: later than 400 plus 50 us
    time, vdd, cmp_out, early, trials = detector.search(t_ready=400e-6)
    late = detector.driver(time, vdd, cmp_out, t_ready=600e-6)
    reset_n = np.where(time < 5e-3, early, late)
    t_ready, settled, low_errors, follow_errors = ramp.flag_errors(time, vdd, reset_n, cmp_out, 1.50)
    assert settled == pytest.approx(400e-6, abs=3e-6)
    assert follow_errors >= 1
    assert low_errors == 0


def test_releases_are_held_to_the_settled_t_ready():
    # a power-up t_ready 80 us short, as the start-up leg gives, and 480 us once settled
    result = figures(t_ready=400e-6, t_ready_later=480e-6)
    assert result["t_ready_us"] == pytest.approx(400, abs=3)
    assert result["t_ready_settled_us"] == pytest.approx(480, abs=3)
    assert result["follow_errors"] == 0


def test_release_below_rising_trip_gives_negative_margin():
    time, vdd, cmp_out, reset_n, trials = detector.search()
    early = (vdd >= 1.2) & (time < 100e-6)
    result = dict(ramp.measure_waves(time, vdd, np.where(early, vdd, reset_n), cmp_out, trials))
    assert result["release_v"] == pytest.approx(1.2, abs=0.02)
    assert result["startup_margin_mv"] == pytest.approx(-340, abs=20)
    assert result["low_errors"] >= 1


# trial reading

def test_trials_in_either_order_give_the_same_trip():
    time, vdd, cmp_out, reset_n, trials = detector.search(fall=1.48)
    forward = ramp.static_trip(time, vdd, reset_n, trials, "fall")
    backward = ramp.static_trip(time, vdd, reset_n, trials[::-1], "fall")
    assert forward == backward
    assert forward[1] < 1.48 < forward[2]


def test_rising_trials_bracket_from_below():
    time, vdd, cmp_out, reset_n, trials = detector.search(rise=1.57)
    value, flipped, held = ramp.static_trip(time, vdd, cmp_out, trials, "rise")
    assert held < 1.57 < flipped
    assert value == pytest.approx(1.57, abs=0.3e-3)


def test_trials_that_do_not_bracket_fail():
    time, vdd, cmp_out, reset_n, trials = detector.search()
    held_only = [trial for trial in trials if trial[0] == "rise" and trial[3] <= 1.54]
    with pytest.raises(waves.WaveformError, match="do not bracket"):
        ramp.static_trip(time, vdd, cmp_out, held_only, "rise")


def test_trials_that_disagree_fail():
    time, vdd, cmp_out, reset_n, trials = detector.search()
    # a held fall trial relabelled to lie below one that flipped
    kind, start, end, target = next(trial for trial in trials if trial[0] == "fall"
                                    and waves.at(time, reset_n, trial[2]) > 0.5)
    swapped = [trial for trial in trials if trial[1] != start] + [(kind, start, end, 1.31)]
    with pytest.raises(waves.WaveformError):
        ramp.static_trip(time, vdd, reset_n, swapped, "fall")


def test_trial_that_does_not_start_armed_fails():
    time, vdd, cmp_out, reset_n, trials = detector.search()
    with pytest.raises(waves.WaveformError, match="does not start"):
        ramp.static_trip(time, vdd, np.zeros_like(reset_n), trials, "fall")


def test_held_trial_that_never_settles_fails():
    time, vdd, cmp_out, reset_n, trials = detector.search()
    moved = [(kind, start, end, target + 2e-3) for kind, start, end, target in trials]
    with pytest.raises(waves.WaveformError, match="not at its"):
        ramp.static_trip(time, vdd, cmp_out, moved, "rise")


def test_trial_file_round_trip(tmp_path):
    trials = [("fall", 2.6e-3, 2.8171945286e-3, 1.5), ("rise", 15.4157e-3, 15.9072857e-3, 1.54)]
    detector.write_trials(tmp_path / "trials.txt", trials)
    read = ramp.read_trials(str(tmp_path / "trials.txt"))
    assert [trial[0] for trial in read] == ["fall", "rise"]
    assert [trial[2] for trial in read] == pytest.approx([2.8171945286e-3, 15.9072857e-3], abs=1e-15)
    assert [trial[3] for trial in read] == [1.5, 1.54]


@pytest.mark.parametrize("text, message", [
    ("", "no 'trials' header"),
    ("trials\ntrial fall\nt_start = 1e-3\nt_end = 2e-3\n", "whole trials"),
    ("trials\ntrial drop\nt_start = 1e-3\nt_end = 2e-3\ntarget = 1.5\n", "heading"),
    ("trials\ntrial fall\nt_start = 1e-3\nt_end = x\ntarget = 1.5\n", "not a number"),
    ("trials\ntrial fall\nt_start = 2e-3\nt_end = 1e-3\ntarget = 1.5\n", "ends before"),
    ("trials\ntrial fall\nt_end = 2e-3\nt_start = 1e-3\ntarget = 1.5\n", "expected 't_start"),
])
def test_garbled_trial_file_fails(tmp_path, text, message):
    path = tmp_path / "trials.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveformError, match=message):
        ramp.read_trials(str(path))


def test_missing_trial_file_fails(tmp_path):
    with pytest.raises(waves.WaveformError, match="missing"):
        ramp.read_trials(str(tmp_path / "trials.txt"))
