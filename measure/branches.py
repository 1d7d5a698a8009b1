import argparse
import sys

from measure.bands import stairs
from measure.levels import WINDOW
from measure.waveform import (EDGE_THRESHOLD, WaveformError, join_negative, load, positive, run,
                              window_mean)

SUPPLY = "i(vdd)"

# BRANCHES
# Channel current of each device, positive in normal conduction. M1 carries IREF, which the
# bench feeds from VDD.
BRANCHES = ["m1", "m2", "m3", "m4", "m4d", "m4p", "m4n", "m5", "m10", "m10s",
            "m11", "m12a", "m12b", "m19", "m20a", "m20b", "c1", "c2", "c3",
            "m21", "m22", "m23", "m24"]
VDD_SIDE = ["m1", "m3", "m4d", "m4p", "m10", "m11", "m12a", "m12b", "m21", "m23"]
VSS_SIDE = ["m1", "m2", "m4", "m4n", "m5", "m10s", "m19", "m20a", "m20b", "c1", "c2", "c3", "m22", "m24"]
COLUMNS = [f"{name}_ids" for name in BRANCHES]

# Junction and gate-induced drain leakage are not in the channel currents, and a column still
# charging at the end of a stair shows on the VSS side only. Both come to about 10 nA at tt, and
# 1 % of the supply stays far below any bias, tail, fold or mirror branch that a sum could miss or
# count twice.
LEFT_LIMIT = 0.01


def stair_currents(time, src, columns, supply, window=WINDOW, threshold=EDGE_THRESHOLD) -> list:
    # supply is the source's own current, negative while VDD delivers
    missing = [name for name in BRANCHES if name not in columns]
    if missing:
        raise WaveformError(f"no current of {', '.join(missing)}")
    rows = []
    for stair in stairs(time, src, window, threshold):
        start = stair.end - window
        row = {"level": stair.level, "direction": stair.direction}
        for name in BRANCHES:
            row[name] = window_mean(time, columns[name], start, stair.end)
        row["total"] = -window_mean(time, supply, start, stair.end)
        row["vdd_side"] = sum(row[name] for name in VDD_SIDE)
        row["vss_side"] = sum(row[name] for name in VSS_SIDE)
        row["left_vdd"] = row["total"] - row["vdd_side"]
        row["left_vss"] = row["total"] - row["vss_side"]
        rows.append(row)
    return rows


def largest(row, names=BRANCHES):
    name = max(names, key=lambda branch: row[branch])
    return name, row[name]


def unaccounted(rows, limit=LEFT_LIMIT) -> list:
    problems = []
    for index, row in enumerate(rows):
        if not row["total"] > 0:
            problems.append(f"stair {index} at {row['level']:.6g} V draws {row['total']:.6g} A from VDD")
            continue
        for side in ("vdd", "vss"):
            left = row[f"left_{side}"]
            if abs(left) > limit * row["total"]:
                problems.append(f"stair {index} at {row['level']:.6g} V: the {side.upper()} side leaves "
                                f"{left:.6g} A of {row['total']:.6g} A")
    return problems


def figures(rows, limit=LEFT_LIMIT) -> dict:
    if not rows:
        raise WaveformError("no stair")
    problems = unaccounted(rows, limit)
    if problems:
        raise WaveformError("; ".join(problems))
    return {"total_max_ua": 1e6 * max(row["total"] for row in rows),
            "branch_max_ua": 1e6 * max(largest(row)[1] for row in rows),
            "left_max_na": 1e9 * max(max(abs(row["left_vdd"]), abs(row["left_vss"])) for row in rows)}


def measure(path, src="v(dac)", window=WINDOW, threshold=EDGE_THRESHOLD, limit=LEFT_LIMIT) -> dict:
    data = load(path, [src, SUPPLY] + COLUMNS)
    columns = {name: data[f"{name}_ids"] for name in BRANCHES}
    return figures(stair_currents(data["time"], data[src], columns, data[SUPPLY], window, threshold), limit)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="measure.branches",
        description="Branch currents on each settled stair of src, summed on the VDD side and on the VSS "
                    "side against the supply current: the largest supply current, the largest branch and "
                    "the largest current left unaccounted. Fails where either side leaves more than "
                    "--limit of the supply.")
    parser.add_argument("file", help="wrdata file of the branch_current deck, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--src", default="v(dac)", help="stimulus column (default %(default)s)")
    parser.add_argument("--window", type=positive, default=WINDOW,
                        help="end of stair averaged, s (default %(default)g)")
    parser.add_argument("--limit", type=positive, default=LEFT_LIMIT,
                        help="largest share of the supply left unaccounted (default %(default)g)")
    parser.add_argument("--threshold", type=positive, default=EDGE_THRESHOLD,
                        help="smallest src change taken as an edge, V (default %(default)g)")
    args = parser.parse_args(join_negative(argv))
    return run(parser.prog, measure, args.file, src=args.src, window=args.window,
               threshold=args.threshold, limit=args.limit)


if __name__ == "__main__":
    sys.exit(main())
