import os
import subprocess
import sys

import numpy as np

from dipvane import selftest
from tests import detector

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def pins(time, vdd, highs):
    return np.where(highs, vdd, 0.0)


def run_waves(assert_delay=5e-6, t_done=1.2e-3, request_at=600e-6):
    """Power-up release at 500 us, request, trip, release 400 us after the request drops."""
    time, vdd = detector.supply([(0, 0), (100e-6, 1.8), (2.2e-3, 1.8)], step=0.5e-6)
    t_fall = request_at + assert_delay
    t_drop = t_fall + 3e-6
    t_release = t_drop + 400e-6
    flag = (time > 500e-6) & ~((time > t_fall) & (time < t_release))
    request = (time > request_at) & (time < t_drop)
    done = time > t_done
    return time, vdd, pins(time, vdd, flag), pins(time, vdd, request), pins(time, vdd, done), \
        pins(time, vdd, done)


def test_good_run_passes():
    result = dict(selftest.measure_waves(*run_waves()))
    assert result["pass"] == 1
    assert abs(result["request_us"] - 600) < 1
    assert abs(result["assert_us"] - 5) < 1
    assert abs(result["release_us"] - 400) < 1
    assert abs(result["done_us"] - 1200) < 1


def test_flag_that_never_asserts_fails():
    time, vdd, _, trip_test, test_done, test_pass = run_waves()
    reset_n = pins(time, vdd, time > 500e-6)
    result = dict(selftest.measure_waves(time, vdd, reset_n, trip_test, test_done, test_pass))
    assert result["pass"] == 0
    assert "assert_us" not in result


def test_done_that_never_rises_fails():
    time, vdd, reset_n, trip_test, _, test_pass = run_waves()
    result = dict(selftest.measure_waves(time, vdd, reset_n, trip_test, np.zeros_like(vdd),
                                         test_pass))
    assert result["pass"] == 0


def test_done_without_pass_fails():
    time, vdd, reset_n, trip_test, test_done, _ = run_waves()
    result = dict(selftest.measure_waves(time, vdd, reset_n, trip_test, test_done,
                                         np.zeros_like(vdd)))
    assert result["pass"] == 0


def test_request_inside_the_power_up_reset_fails():
    # the power-up low taken for the trip, as with a dead test tap
    time, vdd, _, _, test_done, test_pass = run_waves()
    reset_n = pins(time, vdd, time > 500e-6)
    trip_test = pins(time, vdd, (time > 200e-6) & (time < 203e-6))
    result = dict(selftest.measure_waves(time, vdd, reset_n, trip_test, test_done, test_pass))
    assert result["pass"] == 0


def test_release_while_the_request_is_high_fails():
    time, vdd, reset_n, trip_test, test_done, test_pass = run_waves(assert_delay=5e-6)
    # flag back up for 1 us before the request drops at 608 us
    reset_n = np.where((time > 606.2e-6) & (time < 607.2e-6), vdd, reset_n)
    result = dict(selftest.measure_waves(time, vdd, reset_n, trip_test, test_done, test_pass))
    assert result["pass"] == 0


def test_flag_high_only_during_the_request_fails():
    # the flag's edges swapped against the request
    time, vdd, _, trip_test, test_done, test_pass = run_waves()
    reset_n = np.where(trip_test > 0, vdd, 0.0)
    result = dict(selftest.measure_waves(time, vdd, reset_n, trip_test, test_done, test_pass))
    assert result["pass"] == 0


def test_done_before_the_release_fails():
    result = dict(selftest.measure_waves(*run_waves(t_done=700e-6)))
    assert result["pass"] == 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "selftest.txt"
    path.write_text("time vdd reset_n trip_test test_done test_pass\n"
                    "0 0 0 0 0 0\n1e-6 0.1 0 x0 0 0\n2e-6 0.2 0 0 0 0\n")
    result = subprocess.run([sys.executable, "-m", "dipvane.selftest", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "=" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dipvane.selftest",
                             str(tmp_path / "selftest.txt")], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_good_file_prints_pass(tmp_path):
    names = ["vdd", "reset_n", "trip_test", "test_done", "test_pass"]
    time, *columns = run_waves()
    detector.write(tmp_path / "selftest.txt", {"time": time, **dict(zip(names, columns))})
    result = subprocess.run([sys.executable, "-m", "dipvane.selftest"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["pass"] == "1"
