# ----------------------------------------------------------------------------
# test_settle.py  known start-up times of synthetic records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from helpers import edit_line, figures, run_module, write_table
from measure import settle

STEP = 0.5e-9
SPAN = 2.5e-6
FLO = 1e8
SUPPLY = 1.8
NAMES = ("time", "vdd", "lo0", "lo1", "lo2", "lo3", "outip", "outin", "outqp", "outqn")


def record(path, clock_on=0.2e-6, tau_i=200e-9, tau_q=150e-9, pause=None, stop=None,
           dead=None, common_start=0.1e-6, names=NAMES, ripple=0.0, late_step=None):
    """Supply ramp to 1.8 V in 100 ns, LO phases from CLOCK_ON, output CMs decaying."""
    time = np.arange(0, SPAN + STEP / 2, STEP)
    supply = SUPPLY * np.clip(time / 100e-9, 0, 1)
    columns = [time, supply]
    for k in range(4):
        # a 25% pulse per period, phase k a quarter period after phase k-1
        position = np.mod((time - clock_on) * FLO - k / 4 + 1e-9, 1.0)
        high = (time >= clock_on) & (position < 0.25)
        if pause is not None and k == 2:
            high &= ~((time >= pause[0]) & (time < pause[1]))
        if stop is not None:
            high &= time < stop
        if dead == k:
            high[:] = False
        columns.append(np.where(high, supply, 0.0))
    for tau in (tau_i, tau_q):
        common = 0.55 + 0.2 * np.exp(-np.clip(time - common_start, 0, None) / tau)
        common += ripple * np.sin(2 * math.pi * 20e6 * time)
        if late_step is not None:
            common += np.where(time < late_step, 0.1, 0.0)
        difference = 0.05 * np.sin(2 * math.pi * 3e6 * time)
        columns += [common + difference, common - difference]
    write_table(path, names, columns)


def measure(capsys, *arguments):
    code = settle.main(list(arguments) + ["--flo", str(FLO)])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


START = 90e-9


@pytest.mark.parametrize("tau_i, tau_q", [(200e-9, 150e-9), (150e-9, 200e-9)],
                         ids=["i-later", "q-later"])
def test_common_mode_sets_the_time(tmp_path, capsys, tau_i, tau_q):
    record(tmp_path / "startup.txt", tau_i=tau_i, tau_q=tau_q)
    code, found, _ = measure(capsys, "--dir", str(tmp_path))
    expected = 0.1e-6 + 200e-9 * math.log(10) - START
    assert code == 0
    assert found["settle_us"] == pytest.approx(expected * 1e6, abs=2e-3)


def test_late_clock_sets_the_time(tmp_path, capsys):
    record(tmp_path / "startup.txt", clock_on=0.8e-6)
    code, found, _ = measure(capsys, "--dir", str(tmp_path))
    # lo3 is the last phase to fall for the first time, one period after the clock starts
    assert code == 0
    assert found["settle_us"] == pytest.approx((0.8e-6 + 1 / FLO - START) * 1e6, abs=2e-3)


def test_pause_in_one_phase_counts(tmp_path, capsys):
    record(tmp_path / "startup.txt", pause=(1.2e-6, 1.3e-6))
    code, found, _ = measure(capsys, "--dir", str(tmp_path))
    # lo2 rises again half a period after 1.3 us
    assert code == 0
    assert found["settle_us"] == pytest.approx((1.3e-6 + 0.5 / FLO - START) * 1e6, abs=2e-3)


def test_restart_time_and_name(tmp_path, capsys):
    record(tmp_path / "restart.txt", clock_on=1.0e-6, tau_i=100e-9, tau_q=50e-9,
           common_start=1.0e-6)
    code, found, _ = measure(capsys, "--dir", str(tmp_path), "--file", "restart.txt",
                             "--start-time", "1e-6", "--name", "restart_us")
    assert code == 0
    assert list(found) == ["restart_us"]
    assert found["restart_us"] == pytest.approx(100e-9 * math.log(10) * 1e6, abs=2e-3)


def test_runs_as_a_module(tmp_path):
    record(tmp_path / "startup.txt")
    result = run_module("measure.settle", "--flo", str(FLO),
                        environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == pytest.approx(0.47052, abs=2e-3)


# ---- no settling ------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["clock stops", "dead phase", "ringing output",
                                  "settles in final window"])
def test_unsettled_record_fails(tmp_path, capsys, case):
    options = {"clock stops": {"stop": 2.0e-6}, "dead phase": {"dead": 3},
               "ringing output": {"ripple": 0.05},
               "settles in final window": {"late_step": 2.41e-6}}[case]
    record(tmp_path / "startup.txt", **options)
    code, found, error = measure(capsys, "--dir", str(tmp_path))
    assert code != 0 and not found and error


# ---- refused inputs ------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["missing file", "missing column", "garbled number",
                                  "time order", "nan"])
def test_bad_input_fails(tmp_path, capsys, kind):
    path = tmp_path / "startup.txt"
    if kind == "missing column":
        record(path, names=NAMES[:5] + ("lo3x",) + NAMES[6:])
    elif kind != "missing file":
        record(path)
    if kind == "garbled number":
        edit_line(path, 1000, lambda line: line.replace("e", "ee", 1))
    elif kind == "time order":
        edit_line(path, 1000, lambda line: " 1.00000000e-07" + line[15:])
    elif kind == "nan":
        edit_line(path, 1000, lambda line: line[:-16] + " NaN")
    code, found, error = measure(capsys, "--dir", str(tmp_path))
    assert code != 0 and not found and error
