# ----------------------------------------------------------------------------
# test_mode.py  known answers of the false-mode escape
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from helpers import figures, run_module, write_table

FLO = 9e8
PERIOD = 1 / FLO
STEP = 5e-12
SUPPLY = 1.62


def divider(path, escape, stop_after=None, glitch_at=None, periods=24):
    """A divider record: false mode (i = ib high, q = qb low) until ESCAPE periods, then
    I and Q in quadrature; I stops toggling after STOP_AFTER periods if given."""
    time = np.arange(0, periods * PERIOD, STEP)
    phase = (time / PERIOD) % 1
    i = np.where(phase < 0.5, SUPPLY, 0.0)
    q = np.where((phase + 0.25) % 1 < 0.5, SUPPLY, 0.0)
    ib, qb = SUPPLY - i, SUPPLY - q
    false = time < escape * PERIOD
    i, ib = np.where(false, SUPPLY, i), np.where(false, SUPPLY, ib)
    q, qb = np.where(false, 0.0, q), np.where(false, 0.0, qb)
    if stop_after is not None:
        stuck = time > stop_after * PERIOD
        i, ib = np.where(stuck, SUPPLY, i), np.where(stuck, 0.0, ib)
    if glitch_at is not None:
        short = np.abs(time - glitch_at * PERIOD) < PERIOD / 20
        ib = np.where(short, i, ib)
    write_table(path, ("time", "supply", "ipos", "ineg", "qpos", "qneg"),
                [time, np.full_like(time, SUPPLY), i, ib, q, qb])


def escape(tmp_path, *arguments):
    result = run_module("measure.mode", "--dir", str(tmp_path), *arguments)
    return result.returncode, figures(result.stdout) if result.returncode == 0 else {}, result.stderr


@pytest.mark.parametrize("periods", [0.3, 3, 7.25, 12])
def test_escape_in_lo_periods(tmp_path, periods):
    divider(tmp_path / "start.txt", periods)
    code, found, error = escape(tmp_path)
    assert code == 0, error
    assert found["escape_periods"] == pytest.approx(periods, abs=0.6)


def test_record_not_starting_in_the_forced_mode_is_refused(tmp_path):
    divider(tmp_path / "start.txt", 0)
    code, found, error = escape(tmp_path)
    assert code != 0 and not found and "forced false mode" in error


@pytest.mark.parametrize("factor", [2, 0.5])
def test_wrong_lo_frequency_is_refused(tmp_path, factor):
    divider(tmp_path / "start.txt", 6)
    code, found, error = escape(tmp_path, "--flo", str(factor * FLO))
    assert code != 0 and not found and "once a LO period" in error


def test_short_overlap_at_an_edge_is_no_false_mode(tmp_path):
    divider(tmp_path / "start.txt", 2, glitch_at=15.3)
    code, found, _ = escape(tmp_path)
    assert code == 0 and found["escape_periods"] == pytest.approx(2, abs=0.6)


@pytest.mark.parametrize("case", ["never escapes", "stops dividing", "too short",
                                  "missing column", "garbled", "missing file"])
def test_refused_records(tmp_path, case):
    path = tmp_path / "start.txt"
    if case == "never escapes":
        divider(path, 30)
    elif case == "stops dividing":
        divider(path, 2, stop_after=10)
    elif case == "too short":
        divider(path, 0, periods=3)
    elif case == "missing column":
        divider(path, 2)
        path.write_text(path.read_text().replace(" qneg ", " qnex ", 1))
    elif case == "garbled":
        divider(path, 2)
        lines = path.read_text().splitlines()
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    code, found, error = escape(tmp_path)
    assert code != 0 and not found and error
