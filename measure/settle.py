import argparse
import sys

import numpy as np

from measure.waveform import (EDGE_THRESHOLD, WaveformError, edges, join_negative, load,
                              non_negative, positive, run, window, window_mean)

FINAL_WINDOW = 0.2e-6


def settling_time(time, vout, edge, tol, final_window=FINAL_WINDOW) -> float:
    plateau = edge.plateau
    if plateau.length < final_window:
        raise WaveformError(
            f"plateau after the edge at {edge.time:.6g} s lasts {plateau.length:.6g} s, "
            f"shorter than the {final_window:.6g} s final-value window")
    final = window_mean(time, vout, plateau.end - final_window, plateau.end)

    _, tail = window(time, vout, plateau.end - final_window, plateau.end)
    if np.abs(tail - final).max() > tol:
        raise WaveformError(
            f"output still moves by more than {tol * 1e3:.6g} mV in the last "
            f"{final_window:.6g} s of the plateau ending at {plateau.end:.6g} s: "
            f"record too short to decide")

    times, samples = window(time, vout, edge.time, plateau.end)
    outside = np.flatnonzero(np.abs(samples - final) > tol)
    if outside.size == 0:
        return 0.0

    # interpolate the return into the band
    last = outside[-1]
    band_edge = final + np.copysign(tol, samples[last] - final)
    fraction = (band_edge - samples[last]) / (samples[last + 1] - samples[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - edge.time)


def settling(time, src, vout, tol=6e-3, min_step=0.1, one_edge_ok=False,
             threshold=EDGE_THRESHOLD, final_window=FINAL_WINDOW) -> dict:
    counted = [edge for edge in edges(time, src, threshold) if abs(edge.step) >= min_step]
    timed = [(settling_time(time, vout, edge, tol, final_window), edge) for edge in counted]
    rising = [taken for taken, edge in timed if edge.rising]
    falling = [taken for taken, edge in timed if not edge.rising]

    if not rising and not falling:
        raise WaveformError(f"no edge of {min_step:g} V or more in the stimulus")
    if not one_edge_ok:
        for name, found in (("rising", rising), ("falling", falling)):
            if not found:
                raise WaveformError(f"no {name} edge of {min_step:g} V or more in the stimulus")

    slowest, worst = max(timed, key=lambda pair: pair[0])
    figures = {"t_us": slowest * 1e6}
    if rising:
        figures["t_rise_us"] = max(rising) * 1e6
    if falling:
        figures["t_fall_us"] = max(falling) * 1e6
    figures["worst_from_v"] = worst.before
    figures["worst_to_v"] = worst.after
    return figures


def measure(path, src="v(src)", vout="v(vout)", **options) -> dict:
    data = load(path, [src, vout])
    return settling(data["time"], data[src], data[vout], **options)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="measure.settle",
        description="Settling time of vout after each edge of src, worst over edges, "
                    "and the levels of the worst edge.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--src", default="v(src)", help="stimulus column (default %(default)s)")
    parser.add_argument("--vout", default="v(vout)", help="output column (default %(default)s)")
    parser.add_argument("--tol", type=positive, default=6e-3,
                        help="settling band around the final value, V (default %(default)g)")
    parser.add_argument("--min-step", type=non_negative, default=0.1,
                        help="smallest |step| counted, V (default %(default)g)")
    parser.add_argument("--one-edge-ok", action="store_true",
                        help="accept a record with edges of one direction only")
    parser.add_argument("--threshold", type=positive, default=EDGE_THRESHOLD,
                        help="smallest src change taken as an edge, V (default %(default)g)")
    parser.add_argument("--final-window", type=positive, default=FINAL_WINDOW,
                        help="end of plateau averaged for the final value, s (default %(default)g)")
    args = parser.parse_args(join_negative(argv))
    return run(parser.prog, measure, args.file, src=args.src, vout=args.vout, tol=args.tol,
               min_step=args.min_step, one_edge_ok=args.one_edge_ok,
               threshold=args.threshold, final_window=args.final_window)


if __name__ == "__main__":
    sys.exit(main())
