# ----------------------------------------------------------------------------
# test_noise_known_answer.py  noise network against the folding formula
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "noise_known_answer.sp"
PARAMS = re.compile(r"(?m)^\.param rs=\S+ rsw=\S+ rwpri=\S+ rwsec=\S+ cport=\S+$")
GAMMA = 2 / math.pi ** 2
KSHUNT = 4 * GAMMA / (1 - 4 * GAMMA)


def simulate(folder, rs, rsw, rwpri, rwsec, cport):
    """Run the deck with these values; return ngspice's printed figures."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    text = DECK.read_text()
    assert PARAMS.search(text), f"{DECK}: the .param line the test edits is gone"
    line = f".param rs={rs} rsw={rsw} rwpri={rwpri} rwsec={rwsec} cport={cport}"
    (folder / "deck.sp").write_text(PARAMS.sub(line, text))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)$", done.stdout))
    assert {"closure", "nf_db"} <= figures.keys(), done.stdout
    return {name: float(value) for name, value in figures.items()}


def expected_db(rs, rsw, rwpri, rwsec, cport):
    """Folding floor of the time-invariant network, Rsh from eq. 16 of the paper in the deck."""
    winding = rwpri + rwsec / 2
    if cport > 0:
        rshunt = KSHUNT * rsw * (1 + 1 / (4 * rsw * cport * 2 * math.pi * 900e6 + rsw / (rs + winding)))
    else:
        rshunt = KSHUNT * (rs + winding + rsw)
    factor = 1 + (winding + rsw) / rs + (rs + winding + rsw) ** 2 / (rshunt * rs)
    return 10 * math.log10(factor)


def measured_db(folder):
    done = subprocess.run([sys.executable, "-m", "measure.noise", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    match = re.search(r"(?m)^nf_db = (\S+)$", done.stdout)
    assert match, done.stdout
    return float(match[1])


def test_folding_formula(tmp_path):
    # no windings, no port capacitance: F = 1 + Rsw/Rs + (Rs + Rsw)/(4.3 Rs)
    figures = simulate(tmp_path, 50, 5, 0, 0, 0)
    formula = 10 * math.log10(1 + 5 / 50 + 55 / (4.3 * 50))
    assert formula == pytest.approx(1.32, abs=0.01)
    assert figures["nf_db"] == pytest.approx(formula, abs=0.1)
    assert measured_db(tmp_path) == pytest.approx(formula, abs=0.1)


@pytest.mark.parametrize("rs, rsw, rwpri, rwsec, cport", [
    (50, 5, 0.5, 1, 0.6e-12),
    (25, 10, 0.5, 1, 0.6e-12),
    (100, 11, 0.5, 1, 0),
])
def test_bench_network(tmp_path, rs, rsw, rwpri, rwsec, cport):
    figures = simulate(tmp_path, rs, rsw, rwpri, rwsec, cport)
    expected = expected_db(rs, rsw, rwpri, rwsec, cport)
    assert figures["nf_db"] == pytest.approx(expected, abs=0.02)
    assert measured_db(tmp_path) == pytest.approx(expected, abs=0.02)


def test_contributions_are_densities(tmp_path):
    # the squared per-device outputs add up to the squared total, so both are V/sqrt(Hz)
    figures = simulate(tmp_path, 50, 5, 0.5, 1, 0.6e-12)
    assert figures["closure"] == pytest.approx(1, rel=1e-3)


def test_formula_catches_a_wrong_shunt(tmp_path):
    # half the harmonic shunt must move the figure by far more than the tolerance
    right = expected_db(50, 5, 0, 0, 0)
    wrong = 10 * math.log10(1 + 5 / 50 + 55 / (4.3 * 50 / 2))
    assert abs(wrong - right) > 0.5
    assert simulate(tmp_path, 50, 5, 0, 0, 0)["nf_db"] != pytest.approx(wrong, abs=0.1)
