# ----------------------------------------------------------------------------
# noise.py  noise figure from the .noise output densities
# ----------------------------------------------------------------------------

import math
import re
import sys

import numpy as np

from measure.wrdata import MeasureError, emit, folder, parser, read, run


def row_at(table, frequency):
    row = int(np.argmin(np.abs(table.scale - frequency)))
    found = table.scale[row]
    if abs(found - frequency) > 1e-3 * frequency:
        raise MeasureError(f"{table.path}: no row within 0.1% of {frequency:.6g} Hz "
                           f"(nearest {found:.6g} Hz)")
    return row


def share(table, frequency, prefix):
    """Share of the output noise power from the devices whose contributions are
    named onoise_PREFIX..., each device's total (not its _thermal or _1overf parts)."""
    pattern = re.compile(re.escape("onoise_" + prefix) + r"[^_]*$")
    names = [name for name in table.names[1:] if pattern.match(name.lower())]
    if not names:
        raise MeasureError(f"{table.path}: no noise contribution named onoise_{prefix}...")
    row = row_at(table, frequency)
    total = table.column("onoise_spectrum")[row] ** 2
    return sum(table.column(name)[row] ** 2 for name in names) / total


def noise_figure(directory, frequency, table=None):
    table = table or read(directory, "noise.txt", "frequency")
    total = table.column("onoise_spectrum")
    source = table.column("onoise_rsrc")
    if np.iscomplexobj(total) or np.iscomplexobj(source):
        raise MeasureError(f"{table.path}: noise densities must be real")

    row = row_at(table, frequency)
    found = table.scale[row]
    if not source[row] > 0:
        raise MeasureError(f"{table.path}: source noise at {found:.6g} Hz is not positive")
    # the whole circuit's noise includes the source's; less is a broken deck
    if total[row] < source[row] * (1 - 1e-6):
        raise MeasureError(f"{table.path}: total output noise {total[row]:.4g} is below the "
                           f"source's own {source[row]:.4g} at {found:.6g} Hz")
    return 10 * math.log10(total[row] ** 2 / source[row] ** 2)


def main(argv=None):
    arguments = parser("DSB noise figure from onoise_spectrum and onoise_rsrc.")
    arguments.add_argument("--freq", type=float, default=3e6, help="frequency, Hz")
    arguments.add_argument("--resistors", metavar="PREFIX",
                           help="print the share of the devices named onoise_PREFIX..., "
                                "and fail below 0.5%%, as poly resistors that make no noise")

    def body(argv):
        options = arguments.parse_args(argv)
        directory = folder(options)
        if options.freq <= 0:
            raise MeasureError("--freq must be positive")
        table = read(directory, "noise.txt", "frequency")
        emit("nf_db", noise_figure(directory, options.freq, table))
        if options.resistors:
            part = share(table, options.freq, options.resistors.lower())
            emit("resistor_share", part)
            if part < 0.005:
                raise MeasureError(f"the resistors onoise_{options.resistors}... make "
                                   f"{part:.2g} of the output noise: no poly noise")

    return run("measure.noise", body, argv)


if __name__ == "__main__":
    sys.exit(main())
