# ----------------------------------------------------------------------------
# test_s11.py  known reflections at the port
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from helpers import edit_line, figures, run_module, write_table
from measure import s11

STEP = 0.1e-9
SPAN = 1.3e-6


def port(path, load, flo, names=("time", "vport", "iport")):
    """A 50 ohm source into LOAD at flo + 3 MHz, a short at the image flo - 3 MHz, and
    LO leakage at flo and 3 flo."""
    time = np.arange(0, SPAN + STEP / 2, STEP)
    wanted = 2 * math.pi * (flo + 3e6) * time
    image = 2 * math.pi * (flo - 3e6) * time
    source = 0.02
    voltage = source * load / (load + 50)
    current = source / (load + 50)
    leakage = 0.01 * np.cos(2 * math.pi * flo * time) + 0.004 * np.sin(6 * math.pi * flo * time)
    vport = np.real(voltage * np.exp(1j * wanted)) + 0.55 + leakage
    iport = np.real(current * np.exp(1j * wanted)) + np.real(source / 50 * np.exp(1j * image))
    write_table(path, names, [time, vport, iport])


def measure(capsys, *arguments):
    code = s11.main(list(arguments))
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


@pytest.mark.parametrize("method", [[], ["--method", "fit", "--window", "0.35e-6"]],
                         ids=["dft", "fit"])
@pytest.mark.parametrize("load, expected", [(100, 20 * math.log10(1 / 3)),
                                            (25, 20 * math.log10(1 / 3)),
                                            (50 + 50j, 20 * math.log10(50 / abs(100 + 50j))),
                                            (50 - 50j, 20 * math.log10(50 / abs(100 - 50j))),
                                            (10, 20 * math.log10(40 / 60))])
def test_known_loads(tmp_path, capsys, load, expected, method):
    port(tmp_path / "s11.txt", load, 9e8)
    code, found, _ = measure(capsys, "--dir", str(tmp_path), "--flo", "9e8", *method)
    assert code == 0
    assert found["s11_db"] == pytest.approx(expected, abs=0.01)


def test_lo_from_the_environment(tmp_path, capsys, monkeypatch):
    port(tmp_path / "s11.txt", 100, 4e8)
    monkeypatch.setenv("SIGNOFF_FLO", "400meg")
    code, found, _ = measure(capsys, "--dir", str(tmp_path))
    assert code == 0
    assert found["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)


def test_other_port_impedance(tmp_path, capsys):
    port(tmp_path / "s11.txt", 100, 9e8)
    code, found, _ = measure(capsys, "--dir", str(tmp_path), "--flo", "9e8", "--z0", "75")
    assert code == 0
    assert found["s11_db"] == pytest.approx(20 * math.log10(25 / 175), abs=0.01)


def test_runs_as_a_module(tmp_path):
    port(tmp_path / "s11.txt", 100, 9e8)
    result = run_module("measure.s11", environment={"SIGNOFF_DIR": str(tmp_path),
                                                     "SIGNOFF_FLO": "9e8"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["s11_db"] == pytest.approx(-9.542, abs=0.01)


def test_no_lo_frequency_fails(tmp_path, capsys, monkeypatch):
    port(tmp_path / "s11.txt", 100, 9e8)
    monkeypatch.delenv("SIGNOFF_FLO", raising=False)
    code, found, error = measure(capsys, "--dir", str(tmp_path))
    assert code != 0 and not found and "SIGNOFF_FLO" in error


@pytest.mark.parametrize("kind", ["missing file", "missing column", "garbled number",
                                  "non-uniform step"])
def test_bad_input_fails(tmp_path, capsys, kind):
    path = tmp_path / "s11.txt"
    if kind == "missing column":
        port(path, 100, 9e8, names=("time", "vport", "i(vsense)"))
    elif kind != "missing file":
        port(path, 100, 9e8)
    if kind == "garbled number":
        edit_line(path, 2000, lambda line: line.replace(".", ",", 1))
    elif kind == "non-uniform step":
        edit_line(path, 3000, lambda line: " 7.49800000e-07" + line[15:])
    code, found, error = measure(capsys, "--dir", str(tmp_path), "--flo", "9e8")
    assert code != 0 and not found and error
