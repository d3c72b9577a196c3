# ----------------------------------------------------------------------------
# test_noise.py  known noise figures from output densities
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from helpers import edit_line, figures, run_module, write_table
from measure import noise

SOURCE_DENSITY = 2.0e-9


def densities(path, frequency, figure_db, names=("frequency", "onoise_spectrum", "onoise_rsrc")):
    """Densities whose noise figure is FIGURE_DB at 3 MHz and 10 dB elsewhere."""
    source = np.full(len(frequency), SOURCE_DENSITY)
    figure = np.where(np.isclose(frequency, 3e6, rtol=2e-3), figure_db, 10.0)
    total = source * 10 ** (figure / 20)
    write_table(path, names, [frequency, total, source])


def measure(capsys, *arguments):
    code = noise.main(list(arguments))
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


GRID = np.arange(1, 11) * 1e6


@pytest.mark.parametrize("figure_db", [1.3, 3.01, 7.0])
def test_known_noise_figure(tmp_path, capsys, figure_db):
    densities(tmp_path / "noise.txt", GRID, figure_db)
    code, found, _ = measure(capsys, "--dir", str(tmp_path))
    assert code == 0
    assert found["nf_db"] == pytest.approx(figure_db, abs=1e-4)


def test_row_near_the_frequency(tmp_path, capsys):
    densities(tmp_path / "noise.txt", np.array([1e6, 2.5e6, 3.002e6, 4e6]), 4.0)
    code, found, _ = measure(capsys, "--dir", str(tmp_path))
    assert code == 0
    assert found["nf_db"] == pytest.approx(4.0, abs=1e-4)


def test_runs_as_a_module(tmp_path):
    densities(tmp_path / "noise.txt", GRID, 2.0)
    result = run_module("measure.noise", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["nf_db"] == pytest.approx(2.0, abs=1e-4)


def test_no_row_at_the_frequency_fails(tmp_path, capsys):
    densities(tmp_path / "noise.txt", np.array([1e6, 2e6, 3.01e6, 4e6]), 4.0)
    code, found, error = measure(capsys, "--dir", str(tmp_path))
    assert code != 0 and not found and "0.1%" in error


def test_swapped_columns_fail(tmp_path, capsys):
    densities(tmp_path / "noise.txt", GRID, 3.0,
              names=("frequency", "onoise_rsrc", "onoise_spectrum"))
    code, found, error = measure(capsys, "--dir", str(tmp_path))
    assert code != 0 and not found and error


@pytest.mark.parametrize("kind", ["missing file", "missing column", "garbled number", "nan",
                                  "frequency order", "one row"])
def test_bad_input_fails(tmp_path, capsys, kind):
    path = tmp_path / "noise.txt"
    if kind == "missing column":
        densities(path, GRID, 3.0, names=("frequency", "onoise_spectrum", "onoise_r1"))
    elif kind == "one row":
        densities(path, GRID[2:3], 3.0)
    elif kind != "missing file":
        densities(path, GRID, 3.0)
    if kind == "garbled number":
        edit_line(path, 4, lambda line: line.replace("e-09", "e-0g"))
    elif kind == "nan":
        edit_line(path, 4, lambda line: line.replace("e-09", "e-09 nan", 1)[:-16])
    elif kind == "frequency order":
        edit_line(path, 3, lambda line: " 5.00000000e+06" + line[15:])
    code, found, error = measure(capsys, "--dir", str(tmp_path))
    assert code != 0 and not found and error


# ---- share of the network's poly resistors ----------------------------------------------

def with_resistors(path, parts):
    """Densities at 3 MHz whose resistors named onoise_r.xbb.xnet.* give PARTS of the
    output noise power; each also carries a _thermal component that must not count."""
    total = np.full(len(GRID), 4.0e-9)
    names = ["frequency", "frequency", "onoise_spectrum", "onoise_rsrc"]
    columns = [GRID, GRID, total, total / 2]
    for index, part in enumerate(parts):
        density = total * np.sqrt(part)
        names += [f"onoise_r.xbb.xnet.x{index}.rbody", f"onoise_r.xbb.xnet.x{index}.rbody_thermal"]
        columns += [density, density]
    names.append("onoise_r.xbb.xamp.xrs1.rbody")
    columns.append(total * 0.5)
    write_table(path, names, columns)


@pytest.mark.parametrize("parts", [[0.02, 0.05], [0.05, 0.02], [0.1]])
def test_resistor_share_sums_device_totals(tmp_path, capsys, parts):
    with_resistors(tmp_path / "noise.txt", parts)
    code, found, _ = measure(capsys, "--dir", str(tmp_path), "--resistors", "r.xbb.xnet.")
    assert code == 0
    assert found["resistor_share"] == pytest.approx(sum(parts), rel=1e-6)
    assert found["nf_db"] == pytest.approx(20 * math.log10(2), abs=1e-4)


@pytest.mark.parametrize("parts, message", [([0.001, 0.002], "no poly noise"),
                                            ([], "no noise contribution")])
def test_silent_or_missing_resistors_fail(tmp_path, capsys, parts, message):
    with_resistors(tmp_path / "noise.txt", parts)
    code, found, error = measure(capsys, "--dir", str(tmp_path), "--resistors", "r.xbb.xnet.")
    assert code != 0 and message in error
