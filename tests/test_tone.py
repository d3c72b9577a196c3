# ----------------------------------------------------------------------------
# test_tone.py  known answers of the gain and blocker measurements
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from helpers import edit_line, figures, run_module, write_table
from measure import tone

FLO = 9e8
STEP = 0.25e-9
SPAN = 1.3e-6
SOURCE = 0.01


def receiver(path, gains, flo=FLO, phase_q=90.0, blocker=2 * SOURCE, source_scale=1.0,
             names=("time", "src", "outip", "outin", "outqp", "outqn"), swings=None):
    """Writes a receiver record: GAINS = (I3, Q3, I80, Q80) per volt of source tone.
    SWINGS = (rf, amplifier I, amplifier Q) adds the blocker's peak a side at the RF
    nodes (flo + 80 MHz) and at the amplifier outputs (80 MHz)."""
    time = np.arange(0, SPAN + STEP / 2, STEP)
    source = (SOURCE * np.cos(2 * math.pi * (flo + 3e6) * time)
              + blocker * np.cos(2 * math.pi * (flo + 80e6) * time))
    in_phase = (gains[0] * SOURCE * np.cos(2 * math.pi * 3e6 * time + 0.4)
                + gains[2] * blocker * np.cos(2 * math.pi * 80e6 * time))
    quadrature = (gains[1] * SOURCE * np.cos(2 * math.pi * 3e6 * time + 0.4
                                             + math.radians(phase_q))
                  + gains[3] * blocker * np.cos(2 * math.pi * 80e6 * time + 1.0))
    # LO feedthrough and an early transient that the window must leave out
    feedthrough = 0.05 * np.cos(2 * math.pi * flo * time)
    transient = np.where(time < 0.3e-6, 0.3, 0.0)
    columns = [time, source_scale * source]
    for signal in (in_phase, quadrature):
        columns += [0.55 + signal / 2 + feedthrough + transient,
                    0.55 - signal / 2 + feedthrough]
    if swings:
        rf = swings[0] * np.cos(2 * math.pi * (flo + 80e6) * time + 0.7)
        columns += [0.55 + rf + feedthrough, 0.55 - rf + feedthrough]
        for size in swings[1:]:
            side = size * np.cos(2 * math.pi * 80e6 * time - 0.2)
            columns += [0.6 + side + transient, 0.6 - side]
        names = names + ("rfp", "rfn", "ampip", "ampin", "ampqp", "ampqn")
    write_table(path, names, columns)


def measure(capsys, *arguments):
    code = tone.main(list(arguments))
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


# ---- single bin -------------------------------------------------------------------

def test_amplitude_of_a_known_cosine():
    time = 0.1e-6 + STEP * np.arange(4001)
    values = 0.3 * np.cos(2 * math.pi * 5e6 * time - 1.2) + 0.7
    found = tone.amplitude(time, values, 5e6, 1e-6)
    assert abs(found) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(found) == pytest.approx(-1.2, abs=1e-9)


# ---- least-squares fit ---------------------------------------------------------------

def test_fit_of_known_tones_in_a_short_window():
    time = 0.1e-6 + STEP * np.arange(4001)
    values = (0.3 * np.cos(2 * math.pi * 3e6 * time - 1.2)
              + 0.05 * np.sin(2 * math.pi * 80e6 * time) + 0.7)
    found = tone.fit(time, values, [3e6, 80e6], 0.35e-6)
    assert abs(found[3e6]) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(found[3e6]) == pytest.approx(-1.2, abs=1e-9)
    assert abs(found[80e6]) == pytest.approx(0.05, rel=1e-9)
    assert np.angle(found[80e6]) == pytest.approx(-math.pi / 2, abs=1e-9)


def test_fit_leaves_out_a_tone_it_is_not_given_only_approximately():
    time = STEP * np.arange(4001)
    values = np.cos(2 * math.pi * 3e6 * time) + 0.5 * np.cos(2 * math.pi * 160e6 * time)
    alone = tone.fit(time, values, [3e6], 0.35e-6)[3e6]
    both = tone.fit(time, values, [3e6, 160e6], 0.35e-6)[3e6]
    assert abs(both) == pytest.approx(1, rel=1e-9)
    assert abs(abs(alone) - 1) > 1e-6


def test_fit_residual_of_exact_tones_is_zero():
    time = 0.1e-6 + STEP * np.arange(4001)
    values = (0.3 * np.cos(2 * math.pi * 3e6 * time - 1.2)
              + 0.05 * np.sin(2 * math.pi * 80e6 * time) + 0.7)
    residual = {}
    tone.fit(time, values, [3e6, 80e6], 0.35e-6, residual=residual)
    assert residual["rms"] < 1e-12
    assert residual["slow"] < 1e-12


def test_fit_residual_holds_ripple_and_its_slow_part_does_not():
    time = STEP * np.arange(4001)
    values = np.cos(2 * math.pi * 3e6 * time) + 0.2 * np.cos(2 * math.pi * 500e6 * time)
    residual = {}
    found = tone.fit(time, values, [3e6], 0.35e-6, residual=residual)
    assert abs(found[3e6]) == pytest.approx(1, rel=1e-3)
    assert residual["rms"] == pytest.approx(0.2 / math.sqrt(2), rel=0.01)
    assert residual["slow"] < 0.01 * residual["rms"]


def test_fit_residual_slow_part_of_a_drift():
    # a zero-mean ramp across a window of 30 cycles: the tone takes about 1/(2 pi 30)
    # of it, the rest is the slow remainder, slope * window / sqrt(12)
    time = STEP * np.arange(4001)
    slope = 0.05 / 1e-6
    values = np.cos(2 * math.pi * 30e6 * time) + slope * (time - time[-1] / 2)
    residual = {}
    tone.fit(time, values, [30e6], 1e-6, residual=residual)
    assert residual["slow"] == pytest.approx(slope * 1e-6 / math.sqrt(12), rel=0.02)
    assert residual["rms"] == pytest.approx(residual["slow"], rel=1e-3)


@pytest.mark.parametrize("frequencies, window", [([3e6, 3.5e6], 0.35e-6),
                                                 ([1e6, 80e6], 0.35e-6),
                                                 ([3e6, 3e6], 1e-6),
                                                 ([3e6, 3e9], 0.35e-6)])
def test_fit_refuses_tones_the_window_cannot_separate(frequencies, window):
    time = STEP * np.arange(4001)
    with pytest.raises(tone.MeasureError):
        tone.fit(time, np.cos(2 * math.pi * 3e6 * time), frequencies, window)


# ---- gain ---------------------------------------------------------------------------

@pytest.mark.parametrize("method", [[], ["--method", "fit", "--window", "0.35e-6"]],
                         ids=["dft", "fit"])
@pytest.mark.parametrize("gains", [(5, 4, 0.1, 0.2), (4, 5, 0.2, 0.1)],
                         ids=["q-worse", "i-worse"])
def test_gain_rejection_and_gain_error(tmp_path, capsys, gains, method):
    receiver(tmp_path / "gain.txt", gains)
    code, found, _ = measure(capsys, "gain", "--dir", str(tmp_path), *method)
    assert code == 0
    assert found["gain_db"] == pytest.approx(20 * math.log10(2 * 4), abs=0.01)
    assert found["rej80_db"] == pytest.approx(20 * math.log10(4 / 0.2), abs=0.01)
    assert found["iq_gain_err_db"] == pytest.approx(20 * math.log10(5 / 4), abs=0.01)
    assert found["iq_phase_err_deg"] == pytest.approx(0, abs=0.01)
    assert found["gain_i_db"] == pytest.approx(20 * math.log10(2 * gains[0]), abs=0.01)
    assert found["gain_q_db"] == pytest.approx(20 * math.log10(2 * gains[1]), abs=0.01)


def test_gain_prints_the_fit_residual_only_for_the_fit(tmp_path, capsys):
    receiver(tmp_path / "gain.txt", (5, 4, 0.1, 0.2))
    code, found, _ = measure(capsys, "gain", "--dir", str(tmp_path),
                             "--method", "fit", "--window", "0.35e-6")
    assert code == 0
    # the LO feedthrough is common to both outputs, so only the record's rounding is left
    assert found["fit_resid_pct"] < 1e-3
    assert found["fit_slow_resid_pct"] < 1e-3
    code, found, _ = measure(capsys, "gain", "--dir", str(tmp_path))
    assert code == 0
    assert "fit_resid_pct" not in found


@pytest.mark.parametrize("method", [[], ["--method", "fit", "--window", "0.35e-6"]],
                         ids=["dft", "fit"])
@pytest.mark.parametrize("phase_q, error", [(93, 3), (87, 3), (90, 0), (-270, 0),
                                            (120, 30), (30, 60), (10, 80), (-90, 180),
                                            (270, 180), (-87, 177), (-150, 120)])
def test_phase_error(tmp_path, capsys, phase_q, error, method):
    receiver(tmp_path / "gain.txt", (5, 5, 0.1, 0.1), phase_q=phase_q)
    code, found, _ = measure(capsys, "gain", "--dir", str(tmp_path), *method)
    assert code == 0
    assert found["iq_phase_err_deg"] == pytest.approx(error, abs=0.01)


def test_quadrature_error_known_answers():
    assert tone.quadrature_error(1.0, 1j) == pytest.approx(0, abs=1e-9)
    assert tone.quadrature_error(1.0, -1j) == pytest.approx(180, abs=1e-9)
    assert tone.quadrature_error(2j, -2.0) == pytest.approx(0, abs=1e-9)
    assert tone.quadrature_error(1.0, complex(math.cos(math.radians(100)),
                                              math.sin(math.radians(100)))) == pytest.approx(10)
    assert tone.quadrature_error(1.0, complex(math.cos(math.radians(80)),
                                              math.sin(math.radians(80)))) == pytest.approx(10)


def test_mirrored_quadrature_reads_180_degrees(tmp_path, capsys):
    receiver(tmp_path / "gain.txt", (5, 5, 0.1, 0.1), phase_q=90)
    code, found, _ = measure(capsys, "gain", "--dir", str(tmp_path), "--method", "fit",
                             "--window", "0.35e-6")
    assert code == 0 and found["iq_phase_err_deg"] == pytest.approx(0, abs=0.01)
    receiver(tmp_path / "gain.txt", (5, 5, 0.1, 0.1), phase_q=-90)
    code, found, _ = measure(capsys, "gain", "--dir", str(tmp_path), "--method", "fit",
                             "--window", "0.35e-6")
    assert code == 0 and found["iq_phase_err_deg"] == pytest.approx(180, abs=0.01)


def test_other_lo_and_node_names(tmp_path, capsys):
    names = ("time", "v(src)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)")
    receiver(tmp_path / "gain.txt", (8, 8, 0.1, 0.1), flo=4e8, names=names)
    code, found, _ = measure(capsys, "gain", "--dir", str(tmp_path), "--flo", "4e8")
    assert code == 0
    assert found["gain_db"] == pytest.approx(20 * math.log10(16), abs=0.01)


def test_runs_as_a_module(tmp_path):
    receiver(tmp_path / "gain.txt", (5, 4, 0.1, 0.2))
    result = run_module("measure.tone", "gain", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"gain_db", "rej80_db", "iq_phase_err_deg",
                                           "iq_gain_err_db", "gain_i_db", "gain_q_db"}


# ---- blocker ---------------------------------------------------------------------------

@pytest.mark.parametrize("method", [[], ["--method", "fit", "--window", "0.35e-6"]],
                         ids=["dft", "fit"])
@pytest.mark.parametrize("fall_i, fall_q, amp_i, amp_q",
                         [(0.8, 0.3, 0.12, 0.05), (0.3, 0.8, 0.05, 0.12)])
def test_blocker_drop_and_swings_are_the_larger(tmp_path, capsys, method, fall_i, fall_q,
                                               amp_i, amp_q):
    receiver(tmp_path / "small.txt", (5, 5, 0, 0), blocker=0, swings=(0, 0, 0))
    receiver(tmp_path / "blocked.txt",
             (5 * 10 ** (-fall_i / 20), 5 * 10 ** (-fall_q / 20), 0.05, 0.05), blocker=0.63,
             swings=(0.09, amp_i, amp_q))
    code, found, _ = measure(capsys, "blocker", "--dir", str(tmp_path), *method)
    assert code == 0
    assert found["drop_db"] == pytest.approx(0.8, abs=0.005)
    assert found["rf_swing_mv"] == pytest.approx(90, rel=1e-3)
    assert found["amp_swing_mv"] == pytest.approx(120, rel=1e-3)


def test_blocker_needs_both_files(tmp_path, capsys):
    receiver(tmp_path / "small.txt", (5, 5, 0, 0), blocker=0, swings=(0, 0, 0))
    code, found, error = measure(capsys, "blocker", "--dir", str(tmp_path))
    assert code != 0 and not found and "blocked.txt" in error


def test_blocker_needs_the_swing_columns(tmp_path, capsys):
    receiver(tmp_path / "small.txt", (5, 5, 0, 0), blocker=0, swings=(0, 0, 0))
    receiver(tmp_path / "blocked.txt", (4, 4, 0.05, 0.05), blocker=0.63)
    code, _, error = measure(capsys, "blocker", "--dir", str(tmp_path))
    assert code != 0 and "rfp" in error


# ---- refused inputs ------------------------------------------------------------------------

def garble(path, kind):
    if kind == "missing column":
        receiver(path, (5, 5, 0.1, 0.1), names=("time", "src", "outip", "outin", "outqp", "x"))
    elif kind == "garbled number":
        edit_line(path, 4000, lambda line: line.replace("e-", "x-", 1))
    elif kind == "nan":
        edit_line(path, 100, lambda line: line[:-16] + " nan")
    elif kind == "non-uniform step":
        edit_line(path, 3000, lambda line: " 7.49900000e-07" + line[15:])
    elif kind == "empty":
        path.write_text("")
    elif kind == "one row":
        path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    elif kind == "short row":
        edit_line(path, 50, lambda line: line[:-16])


@pytest.mark.parametrize("kind", ["missing column", "garbled number", "nan", "non-uniform step",
                                  "empty", "one row", "short row"])
def test_garbled_gain_file_fails(tmp_path, capsys, kind):
    receiver(tmp_path / "gain.txt", (5, 5, 0.1, 0.1))
    garble(tmp_path / "gain.txt", kind)
    code, found, error = measure(capsys, "gain", "--dir", str(tmp_path))
    assert code != 0 and not found and error


@pytest.mark.parametrize("arguments", [["--window", "0.9e-6"], ["--window", "2e-6"],
                                       ["--flo", "9.005e8"]])
def test_window_that_is_not_whole_periods_fails(tmp_path, capsys, arguments):
    receiver(tmp_path / "gain.txt", (5, 5, 0.1, 0.1))
    code, found, error = measure(capsys, "gain", "--dir", str(tmp_path), *arguments)
    assert code != 0 and not found and error


def test_missing_file_and_folder_fail(tmp_path, capsys, monkeypatch):
    code, found, error = measure(capsys, "gain", "--dir", str(tmp_path))
    assert code != 0 and not found and "gain.txt" in error
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, found, error = measure(capsys, "gain")
    assert code != 0 and not found and "SIGNOFF_DIR" in error


def test_silent_source_fails(tmp_path, capsys):
    receiver(tmp_path / "gain.txt", (5, 5, 0.1, 0.1), source_scale=0.0)
    code, found, error = measure(capsys, "gain", "--dir", str(tmp_path))
    assert code != 0 and not found and "no tone" in error
