import argparse
import sys
from dataclasses import dataclass

from measure.levels import WINDOW
from measure.waveform import (EDGE_THRESHOLD, WaveformError, join_negative, load, peak_to_peak, plateaus,
                              positive, run, window_mean)

RIPPLE_WINDOW = 1e-6


@dataclass(frozen=True)
class Stair:
    index: int
    level: float
    direction: str        # first, up or down
    start: float
    end: float
    error: float = 0.0    # output - input, V, mean over the end of the stair
    ripple: float = 0.0   # output peak-to-peak, V, over the end of the stair


def stairs(time, src, window, threshold=EDGE_THRESHOLD) -> list:
    # Every stair must hold the window: a short one in a staircase is a broken record, not a
    # stair to skip.
    found = plateaus(time, src, threshold)
    listed = []
    for index, plateau in enumerate(found):
        if plateau.length < window:
            raise WaveformError(f"stair {index} at {plateau.level:.6g} V lasts {plateau.length:.6g} s, "
                                f"less than the {window:.6g} s window")
        if index == 0:
            direction = "first"
        else:
            direction = "up" if plateau.level > found[index - 1].level else "down"
        listed.append(Stair(index, plateau.level, direction, plateau.start, plateau.end))
    return listed


def band_stairs(time, src, vout, settle_window=WINDOW, ripple_window=RIPPLE_WINDOW,
                threshold=EDGE_THRESHOLD) -> list:
    measured = []
    for stair in stairs(time, src, max(settle_window, ripple_window), threshold):
        start = stair.end - settle_window
        error = window_mean(time, vout, start, stair.end) - window_mean(time, src, start, stair.end)
        ripple = peak_to_peak(time, vout, stair.end - ripple_window, stair.end)
        measured.append(Stair(stair.index, stair.level, stair.direction, stair.start, stair.end,
                              error, ripple))
    return measured


def worst(measured) -> dict:
    # The first stair starts from the operating point, which may rest anywhere in the comparator
    # window, so it tracks nothing and is left out.
    stepped = [stair for stair in measured if stair.direction != "first"]
    if not stepped:
        raise WaveformError("no stair after the first")
    by_error = max(stepped, key=lambda stair: abs(stair.error))
    by_ripple = max(stepped, key=lambda stair: stair.ripple)
    return {"err_mv": 1e3 * abs(by_error.error), "err_level_v": by_error.level,
            "pp_mv": 1e3 * by_ripple.ripple, "pp_level_v": by_ripple.level}


def measure(path, src="v(dac)", vout="v(vout)", **options) -> dict:
    data = load(path, [src, vout])
    return worst(band_stairs(data["time"], data[src], data[vout], **options))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="measure.bands",
        description="Each stair of a staircase: the settled |vout - src| and the peak-to-peak of vout "
                    "at its end; prints the worst of each over every stair but the first, and the level "
                    "where it lies.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--src", default="v(dac)", help="stimulus column (default %(default)s)")
    parser.add_argument("--vout", default="v(vout)", help="output column (default %(default)s)")
    parser.add_argument("--window", type=positive, default=WINDOW,
                        help="end of stair averaged for the error, s (default %(default)g)")
    parser.add_argument("--ripple-window", type=positive, default=RIPPLE_WINDOW,
                        help="end of stair for the peak-to-peak, s (default %(default)g)")
    parser.add_argument("--threshold", type=positive, default=EDGE_THRESHOLD,
                        help="smallest src change taken as an edge, V (default %(default)g)")
    args = parser.parse_args(join_negative(argv))
    return run(parser.prog, measure, args.file, src=args.src, vout=args.vout,
               settle_window=args.window, ripple_window=args.ripple_window, threshold=args.threshold)


if __name__ == "__main__":
    sys.exit(main())
