# ----------------------------------------------------------------------------
# mode.py  divider escape from its false mode
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure.settle import edges, mean_over
from measure.wrdata import MeasureError, emit, folder, parser, read, run

PAIRS = (("ipos", "ineg"), ("qpos", "qneg"))


def stretches(time, flag):
    """Start and end times of the runs where FLAG holds."""
    change = np.flatnonzero(np.diff(flag.astype(int)))
    starts = list(time[change[flag[change + 1]] + 1])
    ends = list(time[change[~flag[change + 1]] + 1])
    if flag[0]:
        starts.insert(0, time[0])
    if flag[-1]:
        ends.append(time[-1])
    return np.array(starts), np.array(ends)


def escape_time(table, flo):
    """End of the last stretch, longer than an eighth of the LO period, in which a latch's
    true and complement outputs sit on the same side of half the supply."""
    time = table.scale
    period = 1 / flo
    if time[-1] - time[0] < 4 * period:
        raise MeasureError(f"{table.path}: record shorter than four LO periods")
    half = mean_over(time, table.column("supply"), time[0], time[-1]) / 2
    if half <= 0:
        raise MeasureError(f"{table.path}: no supply")

    same = np.zeros(len(time), dtype=bool)
    forced = True
    for true, complement in PAIRS:
        together = (table.column(true) > half) == (table.column(complement) > half)
        forced &= bool(together[0])
        same |= together

    # A record that starts in the own mode means the forced state never took hold
    # (an .ic on renamed nets, say), and would read as an escape in 0 periods.
    if not forced:
        raise MeasureError(f"{table.path}: the record does not start in the forced false "
                           "mode (each latch's true and complement output on one side)")
    starts, ends = stretches(time, same)
    long = (ends - starts) > period / 8
    escape = ends[long][-1] if np.any(long) else time[0]
    if escape >= time[-1]:
        raise MeasureError(f"{table.path}: the divider is still in its false mode at the end")

    # own mode: I rises once every LO period after the escape
    rising = [t for t, sense in zip(*edges(time, table.column("ipos"), half))
              if sense > 0 and t > escape + period]
    expected = (time[-1] - escape - period) / period
    if len(rising) < expected - 1.5 or np.any(np.abs(np.diff(rising) - period) > period / 4):
        raise MeasureError(f"{table.path}: after {escape:.4g} s, i does not rise once a "
                           f"LO period ({len(rising)} rises where {expected:.1f} fit)")
    return (escape - time[0]) / period


def main(argv=None):
    arguments = parser("LO periods until the divider leaves its false mode.")
    arguments.add_argument("--file", default="start.txt", help="file in the run folder")
    arguments.add_argument("--flo", type=float, default=9e8, help="LO frequency, Hz")

    def body(argv):
        options = arguments.parse_args(argv)
        directory = folder(options)
        if options.flo <= 0:
            raise MeasureError("--flo must be positive")
        emit("escape_periods", escape_time(read(directory, options.file, "time"), options.flo))

    return run("measure.mode", body, argv)


if __name__ == "__main__":
    sys.exit(main())
