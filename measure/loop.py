# ----------------------------------------------------------------------------
# loop.py  phase margins of the differential and common-mode loops
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np

from measure.wrdata import MeasureError, emit, folder, parser, read, run


def crossings(frequency, loop_gain):
    """Frequencies where |T| crosses 1 and the unwrapped phase there, degrees."""
    level = np.log(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    logf = np.log(frequency)
    found = []
    for k in range(len(level)):
        if level[k] == 0:
            found.append((frequency[k], phase[k]))
        elif k + 1 < len(level) and level[k] * level[k + 1] < 0:
            share = level[k] / (level[k] - level[k + 1])
            at = math.exp(logf[k] + share * (logf[k + 1] - logf[k]))
            found.append((at, phase[k] + share * (phase[k + 1] - phase[k])))
    return found


def phase_margin(directory, filename):
    table = read(directory, filename, "frequency")
    frequency = table.scale
    loop_gain = table.column("t")
    if not np.iscomplexobj(loop_gain):
        raise MeasureError(f"{table.path}: T must be complex (two columns named t)")
    if frequency[0] <= 0:
        raise MeasureError(f"{table.path}: frequencies must be positive")
    if np.any(loop_gain == 0):
        raise MeasureError(f"{table.path}: T is exactly zero at some frequency")
    if loop_gain[0].real <= 0:
        raise MeasureError(f"{table.path}: T is not positive at the lowest frequency "
                           f"({loop_gain[0]:.4g} at {frequency[0]:.4g} Hz): "
                           f"the loop is not negative feedback there")

    # the low-frequency phase lies within +-90 degrees, so unwrap starts in place
    found = crossings(frequency, loop_gain)
    if found:
        return min(180 + phase for _, phase in found)

    # no gain crossover: below unity over the whole sweep the margin is unbounded,
    # printed as 180; above unity at the top the sweep is too short to judge
    if np.all(np.abs(loop_gain) < 1):
        print(f"measure.loop: note: {table.path}: |T| stays below 1 from {frequency[0]:.4g} to "
              f"{frequency[-1]:.4g} Hz (at most {np.abs(loop_gain).max():.4g}): no gain "
              f"crossover, phase margin printed as 180", file=sys.stderr)
        return 180.0
    raise MeasureError(f"{table.path}: |T| never crosses 1 between {frequency[0]:.4g} and "
                       f"{frequency[-1]:.4g} Hz (from {abs(loop_gain[0]):.4g} to "
                       f"{abs(loop_gain[-1]):.4g}): no phase margin")


def main(argv=None):
    arguments = parser("Phase margins from loop.txt and cm_loop.txt.")

    def body(argv):
        options = arguments.parse_args(argv)
        directory = folder(options)
        failures = []
        for name, filename in (("pm_deg", "loop.txt"), ("cm_pm_deg", "cm_loop.txt")):
            try:
                emit(name, phase_margin(directory, filename))
            except MeasureError as error:
                failures.append(f"{name}: {error}")
        if failures:
            raise MeasureError("; ".join(failures))

    return run("measure.loop", body, argv)


if __name__ == "__main__":
    sys.exit(main())
