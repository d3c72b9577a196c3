# ----------------------------------------------------------------------------
# settle.py  start-up time to toggling LO and settled common modes
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure.wrdata import MeasureError, emit, folder, parser, read, run

PHASES = ("lo0", "lo1", "lo2", "lo3")
GAP_PERIODS = 4


# ---- helpers ------------------------------------------------------------------

def integral(time, values):
    """Running trapezoidal integral, zero at the first sample."""
    pieces = 0.5 * (values[1:] + values[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(pieces)))


def mean_over(time, values, start, stop):
    total = integral(time, values)
    return (np.interp(stop, time, total) - np.interp(start, time, total)) / (stop - start)


def smoothed(time, values, width):
    """Centred moving average over WIDTH, at the samples where it is whole."""
    total = integral(time, values)
    keep = (time - width / 2 >= time[0]) & (time + width / 2 <= time[-1])
    at = time[keep]
    average = (np.interp(at + width / 2, time, total)
               - np.interp(at - width / 2, time, total)) / width
    return at, average


def edges(time, values, level):
    """Times where VALUES crosses LEVEL, interpolated, and +1 rising or -1 falling."""
    offset = values - level
    # a sample exactly at the level keeps the state before it (both rails start at 0 V)
    sense = np.sign(offset)
    known = np.flatnonzero(sense)
    if known.size == 0:
        return np.array([]), np.array([], dtype=int)
    filled = sense[known[np.clip(np.searchsorted(known, np.arange(len(sense)), side="right") - 1,
                                 0, None)]]
    high = filled > 0
    change = np.flatnonzero(high[1:] != high[:-1])
    share = offset[change] / (offset[change] - offset[change + 1])
    when = time[change] + share * (time[change + 1] - time[change])
    return when, np.where(high[change + 1], 1, -1)


# ---- conditions -------------------------------------------------------------------

def toggling_from(time, phase, supply, period, name):
    """Earliest crossing after which NAME has toggled both ways and keeps toggling."""
    when, sense = edges(time, phase, supply / 2)
    if not np.any(sense > 0) or not np.any(sense < 0):
        raise MeasureError(f"{name} never toggles across half the supply")
    gaps = np.diff(np.concatenate((when, [time[-1]])))
    limit = GAP_PERIODS * period
    if gaps[-1] > limit:
        raise MeasureError(f"{name} stops toggling at {when[-1]:.6g} s "
                           f"({gaps[-1]:.3g} s before the end)")
    after_gap = 0
    long_gaps = np.flatnonzero(gaps > limit)
    if long_gaps.size:
        after_gap = long_gaps[-1] + 1
    both_ways = max(np.argmax(sense > 0), np.argmax(sense < 0))
    return when[max(after_gap, both_ways)]


def settled_from(time, values, width, final_window, tolerance, name):
    """Time after which the smoothed VALUES stays within TOLERANCE of its final mean."""
    final = mean_over(time, values, time[-1] - final_window, time[-1])
    at, average = smoothed(time, values, width)
    if at.size < 2:
        raise MeasureError(f"{name}: record too short for a {width:.3g} s average")
    outside = np.abs(average - final) > tolerance
    if not np.any(outside):
        return at[0]
    last = np.flatnonzero(outside)[-1]
    if last == at.size - 1:
        raise MeasureError(f"{name} is not within {tolerance * 1e3:.3g} mV of its final "
                           f"value at the end")
    before = abs(average[last] - final) - tolerance
    after = abs(average[last + 1] - final) - tolerance
    return at[last] + before / (before - after) * (at[last + 1] - at[last])


def settle_time(table, options):
    time = table.scale
    supply = table.column("vdd")
    span = time[-1] - time[0]
    if span <= options.final + options.smooth:
        raise MeasureError(f"{table.path}: {span:.3g} s record is shorter than the final "
                           f"window and the average")
    final_supply = mean_over(time, supply, time[-1] - options.final, time[-1])
    if final_supply <= 0:
        raise MeasureError(f"{table.path}: the supply ends at {final_supply:.4g} V")

    if options.start_time is None:
        rising, sense = edges(time, supply, 0.9 * final_supply)
        up = rising[sense > 0]
        if supply[0] >= 0.9 * final_supply:
            start = time[0]
        elif up.size:
            start = up[0]
        else:
            raise MeasureError(f"{table.path}: the supply never reaches 90% of its final value")
    else:
        start = options.start_time
        if not time[0] <= start < time[-1] - options.final:
            raise MeasureError(f"{table.path}: start time {start:.6g} s lies outside the record "
                               f"before its final window")

    period = 1 / options.flo
    ready = [toggling_from(time, table.column(name), supply, period, name) for name in PHASES]
    for name, positive, negative in (("I common mode", "outip", "outin"),
                                     ("Q common mode", "outqp", "outqn")):
        mode = (table.column(positive) + table.column(negative)) / 2
        ready.append(settled_from(time, mode, options.smooth, options.final,
                                  options.tolerance, name))

    done = max(ready)
    if done > time[-1] - options.final:
        raise MeasureError(f"{table.path}: settles only at {done:.6g} s, inside the final "
                           f"{options.final:.3g} s that define the final values")
    return max(0.0, done - start)


def main(argv=None):
    arguments = parser("Time from supply (or --start-time) to a toggling LO and settled outputs.")
    arguments.add_argument("--file", default="startup.txt", help="file in the run folder")
    arguments.add_argument("--name", default="settle_us", help="name of the printed figure")
    arguments.add_argument("--start-time", type=float, help="start instead of the supply's 90%%, s")
    arguments.add_argument("--smooth", type=float, default=20e-9, help="moving average, s")
    arguments.add_argument("--flo", type=float, default=9e8, help="nominal LO frequency, Hz")
    arguments.add_argument("--tolerance", type=float, default=0.02, help="common-mode band, V")
    arguments.add_argument("--final", type=float, default=100e-9, help="final-value window, s")

    def body(argv):
        options = arguments.parse_args(argv)
        directory = folder(options)
        if min(options.smooth, options.flo, options.tolerance, options.final) <= 0:
            raise MeasureError("--smooth, --flo, --tolerance and --final must be positive")
        table = read(directory, options.file, "time")
        emit(options.name, settle_time(table, options) * 1e6)

    return run("measure.settle", body, argv)


if __name__ == "__main__":
    sys.exit(main())
