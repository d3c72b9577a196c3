# ----------------------------------------------------------------------------
# tone.py  tone amplitudes: conversion gain, I/Q and blocker drop
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np

from measure.wrdata import MeasureError, emit, folder, parser, read, run

SIGNAL_OFFSET = 3e6
BLOCKER_OFFSET = 80e6
CHANNELS = {"I": ("outip", "outin"), "Q": ("outqp", "outqn")}

# The receiver's convention: for a tone above the LO, Q leads I by 90 degrees.
# A mirrored receiver (sidebands swapped) reads 180 degrees of error.
Q_LEADS_I_DEG = 90.0


# ---- single-bin DFT -------------------------------------------------------------

def step(time, path="data"):
    """The fixed time step; a file that is not uniformly sampled is refused."""
    count = len(time)
    delta = (time[-1] - time[0]) / (count - 1)
    # wrdata prints nine digits, so a linearized 5 ps step can read 0.2% off
    worst = np.max(np.abs(np.diff(time) - delta))
    if worst > 0.01 * delta:
        row = int(np.argmax(np.abs(np.diff(time) - delta)))
        raise MeasureError(f"{path}: non-uniform time step near t = {time[row]:.6g} s "
                           f"({worst:.3g} s off a {delta:.3g} s step); linearize first")
    return delta


def window_samples(time, window, path="data"):
    delta = step(time, path)
    samples = round(window / delta)
    if samples < 2 or abs(samples * delta - window) > 0.01 * delta:
        raise MeasureError(f"{path}: window {window:.6g} s is not a whole number of "
                           f"{delta:.6g} s steps")
    if samples > len(time) - 1:
        raise MeasureError(f"{path}: file spans {time[-1] - time[0]:.6g} s, "
                           f"shorter than the {window:.6g} s window")
    return samples, delta


def amplitude(time, values, frequency, window, path="data"):
    """Complex amplitude A exp(j phi) of A cos(2 pi f t + phi) over the last WINDOW."""
    samples, delta = window_samples(time, window, path)
    if not 0 < frequency < 0.5 / delta:
        raise MeasureError(f"{path}: {frequency:.6g} Hz is not below the Nyquist frequency "
                           f"{0.5 / delta:.6g} Hz")
    periods = frequency * samples * delta
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"{path}: the {samples * delta:.6g} s window holds {periods:.6g} "
                           f"periods of {frequency:.6g} Hz, not a whole number")
    start = time[-1] - (samples - 1) * delta
    instants = start + delta * np.arange(samples)
    phasor = np.exp(-2j * math.pi * frequency * instants)
    return 2.0 / samples * np.sum(values[-samples:] * phasor)


# ---- least-squares fit of known tones ----------------------------------------------

def fit(time, values, frequencies, window, path="data", residual=None):
    """Complex amplitudes A exp(j phi) of A cos(2 pi f t + phi) at each of FREQUENCIES,
    fitted with DC by least squares over the last WINDOW. The window need not hold
    whole periods, only separate the tones by one cycle of their spacing. A dict
    given as RESIDUAL receives the rms of what the fit leaves ("rms") and the rms of
    that remainder's least-squares cubic in time ("slow"): a settling residue that
    the tones did not absorb shows there, and LO ripple far above 1/WINDOW does not."""
    samples, delta = window_samples(time, window, path)
    for frequency in frequencies:
        if not 0 < frequency < 0.5 / delta:
            raise MeasureError(f"{path}: {frequency:.6g} Hz is not below the Nyquist "
                               f"frequency {0.5 / delta:.6g} Hz")
    grid = sorted(set([0.0, *frequencies]))
    if len(grid) != len(frequencies) + 1 or min(np.diff(grid)) * window < 1:
        raise MeasureError(f"{path}: a {window:.6g} s window does not separate the tones "
                           f"{', '.join(f'{f:.6g}' for f in frequencies)} Hz")
    instants = time[-samples:]
    columns = [np.ones(samples)]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * instants
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    solution = np.linalg.lstsq(matrix, values[-samples:], rcond=None)[0]
    if residual is not None:
        remainder = values[-samples:] - matrix @ solution
        # the cubic in a time scaled to -1..1 over the window
        scaled = np.linspace(-1.0, 1.0, samples)
        basis = np.column_stack([scaled ** power for power in range(4)])
        slow = basis @ np.linalg.lstsq(basis, remainder, rcond=None)[0]
        residual["rms"] = float(np.sqrt(np.mean(remainder ** 2)))
        residual["slow"] = float(np.sqrt(np.mean(slow ** 2)))
    return {frequency: complex(solution[1 + 2 * k], -solution[2 + 2 * k])
            for k, frequency in enumerate(frequencies)}


def magnitude(value, what):
    size = abs(value)
    if not size > 0:
        raise MeasureError(f"no tone in {what}")
    return size


def db(ratio):
    return 20 * math.log10(ratio)


def quadrature_error(in_phase, quadrature):
    """Signed phase of Q against I, less the convention's 90 degrees, as a magnitude
    in 0 to 180 degrees."""
    q_phase_deg = math.degrees(np.angle(quadrature / in_phase))
    return abs((q_phase_deg - Q_LEADS_I_DEG + 180.0) % 360.0 - 180.0)


# ---- receiver outputs -----------------------------------------------------------

def tones_of(time, values, frequencies, options, path, residual=None):
    """Complex amplitudes at FREQUENCIES by the chosen method; the fit also fills
    RESIDUAL (see fit), the DFT leaves it empty."""
    if options.method == "dft":
        return {f: amplitude(time, values, f, options.window, path) for f in frequencies}
    return fit(time, values, frequencies, options.window, path, residual)


def tones(options, filename):
    """Source tones and I and Q outputs at the 3 and 80 MHz offsets."""
    table = read(options.directory, filename, "time")
    time, flo = table.scale, options.flo
    source = tones_of(time, table.column("src"),
                      [flo + SIGNAL_OFFSET, flo + BLOCKER_OFFSET], options, table.path)
    found = {"src3": source[flo + SIGNAL_OFFSET], "src80": source[flo + BLOCKER_OFFSET]}

    # blocker harmonics join the fit, so their leakage stays out of the 3 MHz tone
    offsets = [SIGNAL_OFFSET, BLOCKER_OFFSET]
    if options.method == "fit":
        offsets += [2 * BLOCKER_OFFSET, 3 * BLOCKER_OFFSET]
    for name, (plus, minus) in CHANNELS.items():
        values = table.column(plus) - table.column(minus)
        residual = {}
        output = tones_of(time, values, offsets, options, table.path, residual)
        found[name + "residual"] = residual
        found[name + "3"] = output[SIGNAL_OFFSET]
        found[name + "80"] = output[BLOCKER_OFFSET]
    return found, table


def swing(table, plus, minus, frequency, options):
    """Peak amplitude a side of the tone at FREQUENCY on a differential pair."""
    values = (table.column(plus) - table.column(minus)) / 2
    return abs(tones_of(table.scale, values, [frequency], options, table.path)[frequency])


def gain(options):
    found, table = tones(options, "gain.txt")
    path = table.path
    source3 = magnitude(found["src3"], f"src at {options.flo + SIGNAL_OFFSET:.6g} Hz ({path})")
    source80 = magnitude(found["src80"], f"src at {options.flo + BLOCKER_OFFSET:.6g} Hz ({path})")
    out3 = {side: magnitude(found[side + "3"], f"{side} at 3 MHz ({path})") for side in "IQ"}
    out80 = {side: magnitude(found[side + "80"], f"{side} at 80 MHz ({path})") for side in "IQ"}

    gain_db = db(min(out3.values()) / (source3 / 2))
    rejection = min(db((out3[side] / source3) / (out80[side] / source80)) for side in "IQ")
    phase_error = quadrature_error(found["I3"], found["Q3"])
    gain_error = abs(db(out3["I"] / out3["Q"]))

    emit("gain_db", gain_db)
    emit("rej80_db", rejection)
    emit("iq_phase_err_deg", phase_error)
    emit("iq_gain_err_db", gain_error)
    for side in "IQ":
        emit(f"gain_{side.lower()}_db", db(out3[side] / (source3 / 2)))
    emit_residual(found, out3)


def emit_residual(found, out3):
    """The fit's remainder on I and Q, the larger, in percent of the rms of that
    side's 3 MHz tone: all of it (LO ripple included) and its slow part."""
    if not found["Iresidual"]:
        return
    for key, name in (("rms", "fit_resid_pct"), ("slow", "fit_slow_resid_pct")):
        emit(name, max(100 * found[side + "residual"][key] / (out3[side] / math.sqrt(2))
                       for side in "IQ"))


def blocker(options):
    small, small_table = tones(options, "small.txt")
    blocked, blocked_table = tones(options, "blocked.txt")
    small_path, blocked_path = small_table.path, blocked_table.path
    drops = []
    for side in "IQ":
        before = magnitude(small[side + "3"], f"{side} at 3 MHz ({small_path})") \
            / magnitude(small["src3"], f"src at the 3 MHz offset ({small_path})")
        after = magnitude(blocked[side + "3"], f"{side} at 3 MHz ({blocked_path})") \
            / magnitude(blocked["src3"], f"src at the 3 MHz offset ({blocked_path})")
        drops.append(db(before / after))
    emit("drop_db", max(drops))
    emit_residual(blocked, {side: magnitude(blocked[side + "3"], side) for side in "IQ"})

    # where the blocker lands: the switches' RF side and the amplifier outputs
    rf = swing(blocked_table, "rfp", "rfn", options.flo + BLOCKER_OFFSET, options)
    amplifier = max(swing(blocked_table, plus, minus, BLOCKER_OFFSET, options)
                    for plus, minus in (("ampip", "ampin"), ("ampqp", "ampqn")))
    emit("rf_swing_mv", rf * 1e3)
    emit("amp_swing_mv", amplifier * 1e3)


# ---- command line -----------------------------------------------------------------

def main(argv=None):
    arguments = parser("Conversion gain, I/Q error and blocker drop from tone files.")
    arguments.add_argument("command", choices=["gain", "blocker"])
    arguments.add_argument("--flo", type=float, default=9e8, help="LO frequency, Hz")
    arguments.add_argument("--window", type=float, default=1e-6, help="window at the end, s")
    arguments.add_argument("--method", choices=["fit", "dft"], default="dft",
                           help="least-squares fit of the known tones, or single-bin DFT")

    def body(argv):
        options = arguments.parse_args(argv)
        options.directory = folder(options)
        if options.window <= 0 or options.flo <= 0:
            raise MeasureError("--window and --flo must be positive")
        {"gain": gain, "blocker": blocker}[options.command](options)

    return run("measure.tone", body, argv)


if __name__ == "__main__":
    sys.exit(main())
