# ----------------------------------------------------------------------------
# s11.py  input reflection at the 50 ohm port
# ----------------------------------------------------------------------------

import math
import os
import sys

from measure.tone import amplitude, fit
from measure.wrdata import MeasureError, emit, folder, number, parser, read, run


def tone(table, name, flo, offset, window, method):
    """Complex amplitude of NAME at flo + offset. The fit also takes the image, the LO
    and their first two harmonics, which the port carries beside the tone."""
    values = table.column(name)
    if method == "dft":
        return amplitude(table.scale, values, flo + offset, window, table.path)
    grid = [harmonic * flo + side * offset for harmonic in (1, 2, 3) for side in (-1, 0, 1)]
    return fit(table.scale, values, grid, window, table.path)[flo + offset]


def reflection(directory, flo, offset, z0, window, method="dft"):
    table = read(directory, "s11.txt", "time")
    frequency = flo + offset
    voltage = tone(table, "vport", flo, offset, window, method)
    current = tone(table, "iport", flo, offset, window, method)
    incident = voltage + z0 * current
    if abs(incident) == 0:
        raise MeasureError(f"{table.path}: no incident wave at {frequency:.6g} Hz")
    return (voltage - z0 * current) / incident


def main(argv=None):
    arguments = parser("S11 at the port from its voltage and current at flo + offset.")
    arguments.add_argument("--flo", help="LO frequency, Hz (default: $SIGNOFF_FLO)")
    arguments.add_argument("--offset", type=float, default=3e6, help="tone offset, Hz")
    arguments.add_argument("--z0", type=float, default=50.0, help="port impedance, ohm")
    arguments.add_argument("--window", type=float, default=1e-6, help="window at the end, s")
    arguments.add_argument("--method", choices=["fit", "dft"], default="dft",
                           help="least-squares fit of the known tones, or single-bin DFT")

    def body(argv):
        options = arguments.parse_args(argv)
        directory = folder(options)
        text = options.flo or os.environ.get("SIGNOFF_FLO")
        if not text:
            raise MeasureError("no LO frequency: give --flo or set SIGNOFF_FLO")
        flo = number(text)
        if flo <= 0 or options.z0 <= 0 or options.window <= 0:
            raise MeasureError("--flo, --z0 and --window must be positive")
        gamma = reflection(directory, flo, options.offset, options.z0, options.window,
                           options.method)
        if abs(gamma) == 0:
            raise MeasureError("reflection is exactly zero: no figure in dB")
        emit("s11_db", 20 * math.log10(abs(gamma)))

    return run("measure.s11", body, argv)


if __name__ == "__main__":
    sys.exit(main())
