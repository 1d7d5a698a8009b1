import argparse
import sys

import numpy as np

from measure.waveform import WaveformError, join_negative, load, peak_to_peak, run, window


def crossings(time, values, level, rising) -> list:
    above = values > level
    turns = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in turns:
        if bool(above[index + 1]) != rising:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return found


def dead_times(time, enable) -> list:
    """(start, end) from each fall of the enable to its next rise. A low stretch that the record
    opens with is reset, not a dead time, and one that it ends in is incomplete: both are left out."""
    low, high = float(np.min(enable)), float(np.max(enable))
    if high - low <= 0:
        raise WaveformError("the enable never moves")
    level = 0.5 * (low + high)
    falls = crossings(time, enable, level, rising=False)
    rises = crossings(time, enable, level, rising=True)

    found = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        if later:
            found.append((fall, later[0]))
    if not found:
        raise WaveformError("no fall of the enable followed by a rise: no dead time in the record")
    return found


def charge(time, current, start, end) -> float:
    times, samples = window(time, current, start, end)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)))


def dead(time, enable, outputs, supply, scale=-1.0) -> dict:
    if not outputs:
        raise WaveformError("no output column given")
    found = dead_times(time, enable)
    swings = [peak_to_peak(time, output, start, end)
              for start, end in found for output in outputs]
    charges = [scale * charge(time, supply, start, end) for start, end in found]
    return {"dead_pp_mv": 1e3 * max(swings), "dead_charge_pc": 1e12 * max(charges),
            "dead_ns": 1e9 * min(end - start for start, end in found),
            "dead_count": float(len(found))}


def measure(path, enable="v(en)", outputs=("v(vout)",), supply="i(vdd)", scale=-1.0) -> dict:
    data = load(path, [enable, *outputs, supply])
    return dead(data["time"], data[enable], [data[name] for name in outputs], data[supply],
                scale)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="measure.dead",
        description="Dead times, from each fall of the enable to its next rise: the largest "
                    "peak-to-peak of any output inside one and the largest supply charge drawn "
                    "over one.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--enable", default="v(en)", help="enable column (default %(default)s)")
    parser.add_argument("--output", action="append", dest="outputs",
                        help="output column, repeated for each output (default v(vout))")
    parser.add_argument("--supply", default="i(vdd)",
                        help="supply current column (default %(default)s)")
    parser.add_argument("--scale", type=float, default=-1.0,
                        help="sign of the drawn current: the simulator's supply current is "
                             "negative when drawn (default %(default)g)")
    args = parser.parse_args(join_negative(argv))
    return run(parser.prog, measure, args.file, enable=args.enable,
               outputs=tuple(args.outputs or ["v(vout)"]), supply=args.supply, scale=args.scale)


if __name__ == "__main__":
    sys.exit(main())
