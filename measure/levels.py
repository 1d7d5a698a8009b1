import argparse
import sys

from measure.waveform import (EDGE_THRESHOLD, WaveformError, join_negative, load, plateaus,
                              positive, run, window_mean)

WINDOW = 0.5e-6


def plateau_means(time, src, signal, reference=None, window=WINDOW,
                  threshold=EDGE_THRESHOLD) -> list:
    means = []
    for plateau in plateaus(time, src, threshold):
        if plateau.length < window:
            means.append(None)
            continue
        start = plateau.end - window
        value = window_mean(time, signal, start, plateau.end)
        if reference is not None:
            value -= window_mean(time, reference, start, plateau.end)
        means.append(value)
    return means


def levels(time, src, signal, reference=None, scale=1e3, name="err_mv", last=None,
           window=WINDOW, threshold=EDGE_THRESHOLD) -> dict:
    means = plateau_means(time, src, signal, reference, window, threshold)
    settled = [abs(scale * value) for value in means if value is not None]
    if not settled:
        raise WaveformError(f"no plateau lasts the {window:.6g} s window")

    figures = {name: max(settled)}
    if last is not None:
        if means[-1] is None:
            raise WaveformError(f"last plateau is shorter than the {window:.6g} s window")
        figures[last] = abs(scale * means[-1])
    return figures


def measure(path, src="v(src)", vout="v(vout)", column=None, **options) -> dict:
    if column is None:
        data = load(path, [src, vout])
        return levels(data["time"], data[src], data[vout], reference=data[src], **options)
    data = load(path, [src, column])
    return levels(data["time"], data[src], data[column], **options)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="measure.levels",
        description="Settled levels at the end of each plateau of src: by default the worst "
                    "|vout - src|; with --column the largest |mean| of that column.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--src", default="v(src)", help="stimulus column (default %(default)s)")
    parser.add_argument("--vout", default="v(vout)", help="output column (default %(default)s)")
    parser.add_argument("--column",
                        help="measure the mean of this column instead of vout - src")
    parser.add_argument("--scale", type=float, default=1e3,
                        help="factor applied before the magnitude is taken (default %(default)g)")
    parser.add_argument("--name", help="figure name (default err_mv; needed with --column)")
    parser.add_argument("--last", metavar="NAME",
                        help="also print the value on the last plateau under this name")
    parser.add_argument("--window", type=positive, default=WINDOW,
                        help="end of plateau averaged, s (default %(default)g)")
    parser.add_argument("--threshold", type=positive, default=EDGE_THRESHOLD,
                        help="smallest src change taken as an edge, V (default %(default)g)")
    args = parser.parse_args(join_negative(argv))
    if args.column is not None and args.name is None:
        parser.error("--column needs --name")
    return run(parser.prog, measure, args.file, src=args.src, vout=args.vout,
               column=args.column, scale=args.scale, name=args.name or "err_mv",
               last=args.last, window=args.window, threshold=args.threshold)


if __name__ == "__main__":
    sys.exit(main())
