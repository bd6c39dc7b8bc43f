import os
import subprocess
import sys

import numpy as np
import pytest

from dipvane import waves
from tests import detector

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(module, path):
    return subprocess.run([sys.executable, "-m", module, path], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("module, case, message", [
    ("dipvane.ramp", "absent.txt", "missing"),
    ("dipvane.ramp", "empty.txt", "empty"),
    ("dipvane.ramp", "well_header_only.txt", "fewer than two"),
    ("dipvane.ramp", "well_truncated.txt", "expected 8"),
    ("dipvane.ramp", "well_garbled.txt", "not a number"),
    ("dipvane.ramp", "no_cmp_out.txt", "no column 'cmp_out'"),
    ("dipvane.ramp", "truncated.txt", "no column 'nwell_cmp'"),
    ("dipvane.slowup", "well_garbled.txt", "not a number"),
    ("dipvane.slowup", "garbled.txt", "no column 'nwell_cmp'"),
    ("dipvane.fastedge", "absent.txt", "missing"),
    ("dipvane.fastedge", "garbled.txt", "not a number"),
    ("dipvane.fastedge", "truncated.txt", "expected 4"),
    ("dipvane.fastedge", "header_only.txt", "fewer than two"),
])
def test_bad_waveform_fails(module, case, message):
    result = run(module, os.path.join(CASES, case))
    assert result.returncode != 0
    assert message in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("module", ["dipvane.step", "dipvane.dip", "dipvane.sag", "dipvane.testread",
                                    "dipvane.fallrate", "dipvane.slowup", "dipvane.bounce",
                                    "dipvane.testtap", "dipvane.selftest", "dipvane.fastedge"])
def test_every_bench_fails_on_an_empty_file(module):
    result = run(module, os.path.join(CASES, "empty.txt"))
    assert result.returncode != 0
    assert "empty" in result.stderr


def test_garbled_sag_file_fails():
    result = run("dipvane.sag", os.path.join(CASES, "garbled.txt"))
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "=" not in result.stdout


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "dipvane.ramp"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def ramp_run(folder, with_trials=True):
    time, vdd, cmp_out, reset_n, trials = detector.search()
    # well held at the supply, pair with 0.2 V across it
    detector.write(folder / "ramp.txt", {"time": time, "vdd": vdd, "reset_n": reset_n,
                                         "cmp_out": cmp_out, "nwell_cmp": vdd,
                                         "tail": np.full_like(vdd, 0.6),
                                         "outp": np.full_like(vdd, 0.4),
                                         "outn": np.full_like(vdd, 0.3)})
    if with_trials:
        detector.write_trials(folder / "trials.txt", trials)
    return subprocess.run([sys.executable, "-m", "dipvane.ramp"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_good_file_prints_figures(tmp_path):
    result = ramp_run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["fall_v"]) == pytest.approx(1.50, abs=3e-4)
    assert float(lines["hyst_mv"]) == pytest.approx(40, abs=0.5)
    assert float(lines["errors"]) == 0


def test_ramp_without_its_trials_fails(tmp_path):
    result = ramp_run(tmp_path, with_trials=False)
    assert result.returncode != 0
    assert "trial list is missing" in result.stderr
    assert "=" not in result.stdout


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("time vdd reset_n cmp_out\n0 0 0 0\n2e-6 0 0 0\n1e-6 0 0 0\n")
    result = run("dipvane.ramp", str(path))
    assert result.returncode != 0
    assert "backwards" in result.stderr


def test_printed_figure_read_and_refused():
    log = "noise\nr_normal = 0.0804\nr_test = nan!\n"
    assert waves.printed(log, "r_normal") == 0.0804
    with pytest.raises(waves.WaveformError, match="not a number"):
        waves.printed(log, "r_test")
    with pytest.raises(waves.WaveformError, match="no 'vref ='"):
        waves.printed(log, "vref")
