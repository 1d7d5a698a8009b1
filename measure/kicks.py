import argparse
import sys
from dataclasses import dataclass

from measure.waveform import (EDGE_THRESHOLD, WaveformError, join_negative, load, peak_to_peak, plateaus,
                              positive, run, window_mean)

HOLD = 30e-6
WINDOW = 10e-6
HOLD_TOLERANCE = 0.1e-6


@dataclass(frozen=True)
class Hold:
    index: int
    level: float
    launch: float      # the level the step came from, V
    error: float       # output - input, V, mean over the end of the hold
    ripple: float      # output peak-to-peak, V, over the end of the hold


def holds(time, src, vout, hold=HOLD, window=WINDOW, threshold=EDGE_THRESHOLD) -> list:
    # The stimulus alternates a launch level and a held level, starting at a launch and ending on
    # a hold: anything else is a broken record, not a step to skip.
    if window > hold:
        raise WaveformError(f"the {window:.6g} s window is longer than the {hold:.6g} s hold")
    found = plateaus(time, src, threshold)
    if len(found) % 2:
        raise WaveformError(f"{len(found)} plateaus in the stimulus: launches and holds do not pair")
    measured = []
    for index, (launch, held) in enumerate(zip(found[::2], found[1::2])):
        if launch.length >= hold - HOLD_TOLERANCE:
            raise WaveformError(f"plateau at {launch.level:.6g} V from {launch.start:.6g} s is as long as "
                                f"a hold where a launch is due")
        if held.length < hold - HOLD_TOLERANCE:
            raise WaveformError(f"hold at {held.level:.6g} V from {held.start:.6g} s lasts {held.length:.6g} s, "
                                f"less than {hold:.6g} s")
        start = held.end - window
        error = window_mean(time, vout, start, held.end) - window_mean(time, src, start, held.end)
        measured.append(Hold(index, held.level, launch.level, error,
                             peak_to_peak(time, vout, start, held.end)))
    return measured


def worst(measured) -> dict:
    if not measured:
        raise WaveformError("no hold in the record")
    by_error = max(measured, key=lambda hold: abs(hold.error))
    by_ripple = max(measured, key=lambda hold: hold.ripple)
    return {"err_mv": 1e3 * abs(by_error.error), "err_level_v": by_error.level,
            "pp_mv": 1e3 * by_ripple.ripple, "pp_level_v": by_ripple.level, "holds": len(measured)}


def measure(path, src="v(dac)", vout="v(vout)", **options) -> dict:
    data = load(path, [src, vout])
    return worst(holds(data["time"], data[src], data[vout], **options))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="measure.kicks",
        description="Steps from a launch level onto a held level, in turn: the settled |vout - src| and "
                    "the peak-to-peak of vout over the end of each hold; prints the worst of each, the "
                    "level where it lies and the number of holds.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--src", default="v(dac)", help="stimulus column (default %(default)s)")
    parser.add_argument("--vout", default="v(vout)", help="output column (default %(default)s)")
    parser.add_argument("--hold", type=positive, default=HOLD, help="shortest hold, s (default %(default)g)")
    parser.add_argument("--window", type=positive, default=WINDOW,
                        help="end of each hold measured, s (default %(default)g)")
    parser.add_argument("--threshold", type=positive, default=EDGE_THRESHOLD,
                        help="smallest src change taken as an edge, V (default %(default)g)")
    args = parser.parse_args(join_negative(argv))
    return run(parser.prog, measure, args.file, src=args.src, vout=args.vout, hold=args.hold,
               window=args.window, threshold=args.threshold)


if __name__ == "__main__":
    sys.exit(main())
