import os
import subprocess
import sys

import pytest

from dipvane import trimsweep, waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# A string of 24.85 Mohm at code 0 with a 2 Mohm bottom leg, 0.5 % of the string a step
STRING = 24.85e6
BOTTOM = 2.0e6
UNIT = 0.005 * STRING


def divider(units=None):
    """{code: tap ratio} for a string whose code c adds units[c] steps to code 0's string."""
    units = units or {code: code for code in trimsweep.CODES}
    return {code: BOTTOM / (STRING + UNIT * units[code]) for code in trimsweep.CODES}


def figures(ratios):
    return dict(trimsweep.measure_ratios(ratios))


def test_ideal_steps():
    result = figures(divider())
    assert result["step_min"] == pytest.approx(1.0, abs=1e-9)
    assert result["step_max"] == pytest.approx(1.0, abs=1e-9)
    assert result["inversions"] == 0
    assert result["span_down_mv"] == pytest.approx(120.0, abs=1e-6)
    assert result["span_up_mv"] == pytest.approx(112.5, abs=1e-6)
    assert result["ratio_code0"] == pytest.approx(BOTTOM / STRING)


def test_double_unit_reads_two_steps():
    result = figures(divider({code: 2 * code for code in trimsweep.CODES}))
    assert result["step_min"] == pytest.approx(2.0, abs=1e-9)
    assert result["span_up_mv"] == pytest.approx(225.0, abs=1e-6)


def test_inverted_code_order_is_all_inversions():
    result = figures(divider({code: -code for code in trimsweep.CODES}))
    assert result["inversions"] == 31
    assert result["step_max"] == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(-3, 7), (7, -3)])
def test_unequal_steps_in_both_orders(first, second):
    # one step of 1.4 and one of 0.6, with the larger one first and then second
    units = {code: float(code) for code in trimsweep.CODES}
    for code in trimsweep.CODES:
        if code > first:
            units[code] += 0.4
        if code > second:
            units[code] -= 0.4
    result = figures(divider(units))
    assert result["step_max"] == pytest.approx(1.4, abs=5e-3)
    assert result["step_min"] == pytest.approx(0.6, abs=5e-3)
    assert result["inversions"] == 0


def test_swapped_bits_show_inversions():
    # bits 2 and 3 exchange their weights, as with two switch gates swapped
    def weight(code):
        offset = code + 16
        low = (offset & 3) + 8 * ((offset >> 2) & 1) + 4 * ((offset >> 3) & 1)
        return low + 16 * (offset >> 4) - 16
    result = figures(divider({code: weight(code) for code in trimsweep.CODES}))
    assert result["inversions"] == 2
    assert result["step_min"] == pytest.approx(-7.0, rel=0.05)


def write(path, ratios):
    lines = ["codes"]
    for code in trimsweep.CODES:
        lines += [f"code = {code:.9e}", f"ratio = {ratios[code]:.10e}"]
    path.write_text("\n".join(lines) + "\n")


def test_reads_the_deck_format(tmp_path):
    path = tmp_path / "codes.txt"
    write(path, divider())
    assert dict(trimsweep.measure(str(path)))["step_min"] == pytest.approx(1.0, abs=1e-6)


def test_repeated_code_fails(tmp_path):
    path = tmp_path / "codes.txt"
    write(path, divider())
    path.write_text(path.read_text().replace("code = -1.500000000e+01", "code = -1.600000000e+01"))
    with pytest.raises(waves.WaveformError, match="not a new whole code"):
        trimsweep.measure(str(path))


@pytest.mark.parametrize("case, message", [
    ("absent.txt", "missing"),
    ("empty.txt", "no 'codes' header"),
    ("codes_garbled.txt", "not a number"),
    ("codes_short.txt", "are not -16 to 15"),
])
def test_bad_code_list_fails(case, message):
    result = subprocess.run([sys.executable, "-m", "dipvane.trimsweep", os.path.join(CASES, case)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert "=" not in result.stdout
