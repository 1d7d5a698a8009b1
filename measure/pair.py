import argparse
import sys

import numpy as np

from measure.waveform import (EDGE_THRESHOLD, WaveformError, join_negative, load, plateaus,
                              positive, run, window_mean)

WINDOW = 0.5e-6


def lines(time, controls, threshold=EDGE_THRESHOLD) -> list:
    """(start, end) of each line: the stretches over which every control signal stands still."""
    moving = []
    for name, values in controls.items():
        found = plateaus(time, values, threshold)
        moving += [(before.end, after.start) for before, after in zip(found, found[1:])]
    moving.sort()

    found = []
    start = float(time[0])
    for begin, end in moving:
        if begin > start:
            found.append((start, begin))
        start = max(start, end)
    if start < time[-1]:
        found.append((start, float(time[-1])))
    return found


def polarity(pol) -> tuple:
    low, high = float(np.min(pol)), float(np.max(pol))
    if high - low <= EDGE_THRESHOLD:
        raise WaveformError("POL never changes: both polarities are needed")
    return 0.5 * (low + high)


def column_errors(time, positive_tap, negative_tap, pol, odd, even, window=WINDOW,
                  threshold=EDGE_THRESHOLD) -> list:
    """(end of line, odd error, even error) in V for every line, at the end of the line."""
    middle = polarity(pol)
    found = lines(time, {"positive": positive_tap, "negative": negative_tap, "pol": pol},
                  threshold)
    errors = []
    for start, end in found:
        if end - start < window:
            raise WaveformError(
                f"line from {start:.6g} s to {end:.6g} s is shorter than the {window:.6g} s window")
        begin = end - window
        crossed = window_mean(time, pol, begin, end) > middle
        positive_level = window_mean(time, positive_tap, begin, end)
        negative_level = window_mean(time, negative_tap, begin, end)
        odd_level, even_level = ((negative_level, positive_level) if crossed
                                 else (positive_level, negative_level))
        errors.append((end, window_mean(time, odd, begin, end) - odd_level,
                       window_mean(time, even, begin, end) - even_level))
    return errors


def pair_error(time, positive_tap, negative_tap, pol, odd, even, window=WINDOW,
               threshold=EDGE_THRESHOLD) -> dict:
    errors = column_errors(time, positive_tap, negative_tap, pol, odd, even, window, threshold)
    if len(errors) < 2:
        raise WaveformError(f"{len(errors)} line found, at least 2 are needed")
    odd_mv = 1e3 * max(abs(odd_error) for _, odd_error, _ in errors)
    even_mv = 1e3 * max(abs(even_error) for _, _, even_error in errors)
    return {"err_mv": max(odd_mv, even_mv), "odd_mv": odd_mv, "even_mv": even_mv,
            "lines": float(len(errors))}


def measure(path, positive_tap="v(dacp)", negative_tap="v(dacn)", pol="v(pol)",
            odd="v(col_odd)", even="v(col_even)", **options) -> dict:
    data = load(path, [positive_tap, negative_tap, pol, odd, even])
    return pair_error(data["time"], data[positive_tap], data[negative_tap], data[pol],
                      data[odd], data[even], **options)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="measure.pair",
        description="Polarity pair: worst |column - the tap it should carry| at the end of "
                    "every line, over both columns. POL low routes the positive tap to the odd "
                    "column and the negative tap to the even one, POL high crosses them. A line "
                    "ends wherever a tap or POL moves.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--positive", default="v(dacp)",
                        help="positive tap column (default %(default)s)")
    parser.add_argument("--negative", default="v(dacn)",
                        help="negative tap column (default %(default)s)")
    parser.add_argument("--pol", default="v(pol)", help="POL column (default %(default)s)")
    parser.add_argument("--odd", default="v(col_odd)", help="odd column (default %(default)s)")
    parser.add_argument("--even", default="v(col_even)",
                        help="even column (default %(default)s)")
    parser.add_argument("--window", type=positive, default=WINDOW,
                        help="end of line averaged, s (default %(default)g)")
    parser.add_argument("--threshold", type=positive, default=EDGE_THRESHOLD,
                        help="smallest change taken as an edge, V (default %(default)g)")
    args = parser.parse_args(join_negative(argv))
    return run(parser.prog, measure, args.file, positive_tap=args.positive,
               negative_tap=args.negative, pol=args.pol, odd=args.odd, even=args.even,
               window=args.window, threshold=args.threshold)


if __name__ == "__main__":
    sys.exit(main())
