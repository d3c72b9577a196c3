# ----------------------------------------------------------------------------
# test_loop.py  known phase margins of synthetic loop gains
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from helpers import edit_line, figures, run_module, write_table
from measure import loop

FREQUENCY = np.logspace(2, 10, 401)


def write_loop(path, loop_gain, frequency=FREQUENCY):
    write_table(path, ("frequency", "t", "t"), [frequency, loop_gain.real, loop_gain.imag])


def two_pole(gain, first, second, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(gain, first, second):
    """Crossover from (1 + u/p1^2)(1 + u/p2^2) = A0^2 with u = fc^2, then the margin."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def shaped(levels, phases, frequency=FREQUENCY):
    """T from log10|T| and phase (degrees) given at decade points, linear in log f."""
    decades = np.log10(frequency)
    points = np.arange(2, 11)
    magnitude = 10 ** np.interp(decades, points, levels)
    return magnitude * np.exp(1j * np.radians(np.interp(decades, points, phases)))


def measure(capsys, *arguments):
    code = loop.main(list(arguments))
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


# ---- known margins -------------------------------------------------------------------

def test_two_pole_loops(tmp_path, capsys):
    write_loop(tmp_path / "loop.txt", two_pole(100, 1e5, 2e7))
    write_loop(tmp_path / "cm_loop.txt", two_pole(1000, 1e4, 1e6))
    code, found, _ = measure(capsys, "--dir", str(tmp_path))
    assert code == 0
    assert found["pm_deg"] == pytest.approx(two_pole_margin(100, 1e5, 2e7), abs=0.1)
    assert found["cm_pm_deg"] == pytest.approx(two_pole_margin(1000, 1e4, 1e6), abs=0.1)
    assert 60 < found["pm_deg"] < 70 and 15 < found["cm_pm_deg"] < 25


def test_margin_past_minus_180_is_negative(tmp_path, capsys):
    frequency = FREQUENCY
    write_loop(tmp_path / "loop.txt", 20 / (1 + 1j * frequency / 1e6) ** 3)
    write_loop(tmp_path / "cm_loop.txt", two_pole(100, 1e5, 2e7))
    code, found, _ = measure(capsys, "--dir", str(tmp_path))
    crossover = math.sqrt(20 ** (2 / 3) - 1)
    assert code == 0
    assert found["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossover)), abs=0.2)
    assert found["pm_deg"] < -20


# three crossings (down near 1e4, up near 1e6, down near 1e8); phase is flat around each
LEVELS = [2, 1, -0.5, -0.5, 0.5, 0.5, -0.5, -1, -2]


@pytest.mark.parametrize("first, middle, last, worst", [(-160, -100, -130, 20),
                                                         (-130, -100, -160, 20),
                                                         (-120, -150, -130, 30)],
                         ids=["worst-first", "worst-last", "worst-middle"])
def test_worst_of_several_crossings(tmp_path, capsys, first, middle, last, worst):
    phases = [0, first, first, middle, middle, last, last, last, last]
    write_loop(tmp_path / "loop.txt", shaped(LEVELS, phases))
    write_loop(tmp_path / "cm_loop.txt", two_pole(100, 1e5, 2e7))
    code, found, _ = measure(capsys, "--dir", str(tmp_path))
    assert code == 0
    assert found["pm_deg"] == pytest.approx(worst, abs=1e-3)


def test_runs_as_a_module(tmp_path):
    write_loop(tmp_path / "loop.txt", two_pole(100, 1e5, 2e7))
    write_loop(tmp_path / "cm_loop.txt", two_pole(1000, 1e4, 1e6))
    result = run_module("measure.loop", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"pm_deg", "cm_pm_deg"}


# ---- loops with no margin ---------------------------------------------------------------

def test_positive_feedback_at_low_frequency_fails(tmp_path, capsys):
    write_loop(tmp_path / "loop.txt", -two_pole(100, 1e5, 2e7))
    write_loop(tmp_path / "cm_loop.txt", two_pole(100, 1e5, 2e7))
    code, found, error = measure(capsys, "--dir", str(tmp_path))
    assert code != 0 and "pm_deg" not in found and "not positive" in error


def test_loop_above_unity_to_the_end_fails(tmp_path, capsys):
    write_loop(tmp_path / "loop.txt", two_pole(100, 1e5, 2e7))
    write_loop(tmp_path / "cm_loop.txt", 1e9 * np.ones(len(FREQUENCY), dtype=complex))
    code, found, error = measure(capsys, "--dir", str(tmp_path))
    assert code != 0 and "cm_pm_deg" not in found and "never crosses" in error


def test_loop_below_unity_throughout_has_no_crossover(tmp_path, capsys):
    # |T| = 0.5 with a phase that passes -180: no gain crossover, margin unbounded
    below = shaped([np.log10(0.5)] * 9, [0, 0, 0, -30, -120, -200, -250, -270, -270])
    write_loop(tmp_path / "loop.txt", two_pole(100, 1e5, 2e7))
    write_loop(tmp_path / "cm_loop.txt", below)
    code, found, error = measure(capsys, "--dir", str(tmp_path))
    assert code == 0 and found["cm_pm_deg"] == 180 and "no gain crossover" in error
    assert found["pm_deg"] == pytest.approx(two_pole_margin(100, 1e5, 2e7), abs=0.1)


# ---- refused inputs --------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["missing file", "real column", "garbled number",
                                  "frequency order"])
def test_bad_input_fails(tmp_path, capsys, kind):
    write_loop(tmp_path / "loop.txt", two_pole(100, 1e5, 2e7))
    path = tmp_path / "cm_loop.txt"
    if kind == "real column":
        write_table(path, ("frequency", "t"), [FREQUENCY, two_pole(100, 1e5, 2e7).real])
    elif kind != "missing file":
        write_loop(path, two_pole(100, 1e5, 2e7))
    if kind == "garbled number":
        edit_line(path, 10, lambda line: line.replace("e", "E+", 1))
    elif kind == "frequency order":
        edit_line(path, 10, lambda line: " 1.00000000e+02" + line[15:])
    code, found, error = measure(capsys, "--dir", str(tmp_path))
    assert code != 0 and "cm_pm_deg" not in found and error
