import argparse
import sys

import numpy as np

from measure.settle import settling_time
from measure.waveform import (EDGE_THRESHOLD, WaveformError, edges, join_negative, load,
                              peak_to_peak, positive, run, window, window_mean)

MAX_SMALL = 0.05
FINAL_WINDOW = 0.5e-6
RING_START = 15e-6
RING_STOP = 25e-6
PEAK_SPAN = 2e-6
DRIFT_START = 2e-6
GATE_BAND = 20e-3


# EACH STEP

def final_level(time, values, edge, final_window=FINAL_WINDOW) -> float:
    plateau = edge.plateau
    if plateau.length < final_window:
        raise WaveformError(
            f"plateau after the edge at {edge.time:.6g} s lasts {plateau.length:.6g} s, "
            f"shorter than the {final_window:.6g} s final-value window")
    return window_mean(time, values, plateau.end - final_window, plateau.end)


def _samples(time, values, start, stop):
    times, samples = window(time, values, start, stop)
    if not np.isfinite(samples).all():
        raise WaveformError(f"non-finite sample between {start:.6g} s and {stop:.6g} s")
    return times, samples


def _within(edge, span, what):
    if edge.time + span > edge.plateau.end:
        raise WaveformError(
            f"plateau after the edge at {edge.time:.6g} s ends {edge.plateau.end - edge.time:.6g} s "
            f"after it, before the end of the {what} at {span:.6g} s")


def _direction(edge) -> float:
    return 1.0 if edge.rising else -1.0


def overshoot(time, vout, edge, final_window=FINAL_WINDOW) -> float:
    final = final_level(time, vout, edge, final_window)
    _, samples = _samples(time, vout, edge.time, edge.plateau.end)
    excursion = max(0.0, float((_direction(edge) * (samples - final)).max()))
    return 100.0 * excursion / abs(edge.step)


def peak_mv(time, vout, edge, span=PEAK_SPAN, final_window=FINAL_WINDOW) -> float:
    _within(edge, span, "peak window")
    final = final_level(time, vout, edge, final_window)
    _, samples = _samples(time, vout, edge.time, edge.time + span)
    return 1e3 * max(0.0, float((_direction(edge) * (samples - final)).max()))


def deviation_mv(time, values, edge, at, final_window=FINAL_WINDOW) -> float:
    _within(edge, at, "deviation's instant")
    final = final_level(time, values, edge, final_window)
    _, samples = _samples(time, values, edge.time + at, edge.plateau.end)
    return 1e3 * (float(samples[0]) - final)


def drift_mv(time, vout, edge, start=DRIFT_START, final_window=FINAL_WINDOW) -> float:
    # positive while the output still moves away from the level before the step
    if edge.time + start > edge.plateau.end - final_window:
        raise WaveformError(
            f"drift from {start:.6g} s after the edge at {edge.time:.6g} s starts inside the "
            f"final-value window of its plateau")
    return -_direction(edge) * deviation_mv(time, vout, edge, start, final_window)


def gate_rest_us(time, gate, edge, band=GATE_BAND, final_window=FINAL_WINDOW) -> float:
    _samples(time, gate, edge.time, edge.plateau.end)
    return 1e6 * settling_time(time, gate, edge, band, final_window)


def small_steps(time, src, max_small=MAX_SMALL, threshold=EDGE_THRESHOLD) -> list:
    return [edge for edge in edges(time, src, threshold) if abs(edge.step) <= max_small]


def each_step(time, src, vout, max_small=MAX_SMALL, final_window=FINAL_WINDOW,
              threshold=EDGE_THRESHOLD) -> list:
    found = small_steps(time, src, max_small, threshold)
    if not found:
        raise WaveformError(f"no step of {max_small * 1e3:g} mV or less in the stimulus")
    return [{"edge": edge,
             "overshoot_pct": overshoot(time, vout, edge, final_window),
             "peak_mv": peak_mv(time, vout, edge, final_window=final_window),
             "drift_mv": drift_mv(time, vout, edge, final_window=final_window)}
            for edge in found]


# WORST STEP


def ringing(time, vout, edge, start=RING_START, stop=RING_STOP) -> float:
    if edge.time + stop > edge.plateau.end:
        raise WaveformError(
            f"plateau after the edge at {edge.time:.6g} s ends {edge.plateau.end - edge.time:.6g} s "
            f"after it, before the end of the ringing window at {stop:.6g} s")
    return peak_to_peak(time, vout, edge.time + start, edge.time + stop)


def steps(time, src, vout, max_small=MAX_SMALL, final_window=FINAL_WINDOW,
          ring_start=RING_START, ring_stop=RING_STOP, threshold=EDGE_THRESHOLD) -> dict:
    if not ring_start < ring_stop:
        raise WaveformError(f"ringing window {ring_start:g} s to {ring_stop:g} s is empty")
    found = edges(time, src, threshold)
    small = [edge for edge in found if abs(edge.step) <= max_small]
    if not small:
        raise WaveformError(f"no step of {max_small * 1e3:g} mV or less in the stimulus")

    return {
        "overshoot_pct": max(overshoot(time, vout, edge, final_window) for edge in small),
        "ring_mv": 1e3 * max(ringing(time, vout, edge, ring_start, ring_stop) for edge in found),
    }


def measure(path, src="v(src)", vout="v(vout)", **options) -> dict:
    data = load(path, [src, vout])
    return steps(data["time"], data[src], data[vout], **options)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="measure.steps",
        description="Overshoot of vout on small steps of src and its peak-to-peak ringing "
                    "after every step, worst over steps.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--src", default="v(src)", help="stimulus column (default %(default)s)")
    parser.add_argument("--vout", default="v(vout)", help="output column (default %(default)s)")
    parser.add_argument("--max-small", type=positive, default=MAX_SMALL,
                        help="largest |step| judged for overshoot, V (default %(default)g)")
    parser.add_argument("--final-window", type=positive, default=FINAL_WINDOW,
                        help="end of plateau averaged for the final value, s (default %(default)g)")
    parser.add_argument("--ring-start", type=positive, default=RING_START,
                        help="ringing window start after the edge, s (default %(default)g)")
    parser.add_argument("--ring-stop", type=positive, default=RING_STOP,
                        help="ringing window end after the edge, s (default %(default)g)")
    parser.add_argument("--threshold", type=positive, default=EDGE_THRESHOLD,
                        help="smallest src change taken as an edge, V (default %(default)g)")
    args = parser.parse_args(join_negative(argv))
    return run(parser.prog, measure, args.file, src=args.src, vout=args.vout,
               max_small=args.max_small, final_window=args.final_window,
               ring_start=args.ring_start, ring_stop=args.ring_stop, threshold=args.threshold)


if __name__ == "__main__":
    sys.exit(main())
