import argparse

from light_load import ROOT, deck_iref, record_file, rounded, run_all, snapshot, views, write_csv
from staircases import branch_deck

from measure.branches import (BRANCHES, COLUMNS, LEFT_LIMIT, SUPPLY, VDD_SIDE, VSS_SIDE, largest,
                              stair_currents, unaccounted)
from measure.levels import WINDOW
from measure.waveform import WaveformError, load

CONFIG = ROOT / "runs" / "branch_current.toml"
DECK = ROOT / "runs" / "branch_current.sp"
WORK = ROOT / "build" / "branch_current"
CORNER = "tt"
BENCH = "branch_current"
NAMES = (["stair", "direction", "level_v"] + [f"{name}_ua" for name in BRANCHES]
         + ["m10s_share_pct", "total_ua", "vdd_side_ua", "vss_side_ua", "left_vdd_na", "left_vss_na",
            "largest", "largest_ua", "error"])


def records(folder, run):
    if not run.view.lower().startswith("schematic"):
        raise WaveformError(f"ran on the {run.view or 'netlist that no run printed'}, not the schematic")
    if deck_iref(folder, BENCH) != "1u":
        raise WaveformError(f"ran with iref {deck_iref(folder, BENCH)}, not 1u")
    data = load(record_file(folder, BENCH, f"{BENCH}.txt"), ["v(dac)", SUPPLY] + COLUMNS)
    columns = {name: data[f"{name}_ids"] for name in BRANCHES}
    rows = stair_currents(data["time"], data["v(dac)"], columns, data[SUPPLY])
    problems = unaccounted(rows)

    found = []
    for index, row in enumerate(rows):
        name, value = largest(row)
        found.append({
            "stair": index, "direction": row["direction"], "level_v": rounded(row["level"], 4),
            **{f"{branch}_ua": rounded(1e6 * row[branch], 5) for branch in BRANCHES},
            "m10s_share_pct": rounded(100 * row["m10s"] / row["m10"], 2),
            "total_ua": rounded(1e6 * row["total"], 5),
            "vdd_side_ua": rounded(1e6 * row["vdd_side"], 5),
            "vss_side_ua": rounded(1e6 * row["vss_side"], 5),
            "left_vdd_na": rounded(1e9 * row["left_vdd"], 3),
            "left_vss_na": rounded(1e9 * row["left_vss"], 3),
            "largest": name, "largest_ua": rounded(1e6 * value, 5),
            "error": "; ".join(problem for problem in problems if problem.startswith(f"stair {index} "))})
    return found


def main():
    parser = argparse.ArgumentParser(description="Supply current by branch over the iq staircase at tt")
    parser.add_argument("--out", default=str(ROOT / "runs" / "branch_current.csv"))
    args = parser.parse_args()
    if DECK.read_text() != branch_deck():
        raise SystemExit("branch_current: runs/branch_current.sp differs from what runs/staircases.py writes "
                         "from benches/iq.sp; run make decks")

    tree = WORK / "tree"
    _, label = snapshot(CONFIG, tree)
    config = tree / CONFIG.relative_to(ROOT)
    folder = WORK / CORNER
    run = next(run_all([(tree, config, BENCH, CORNER, folder, ["--schematic"])]))

    # the waveform is read even where the post script failed, so that a failed account is recorded
    try:
        rows = records(folder, run)
        if run.failed:
            rows[0]["error"] = "; ".join(filter(None, [rows[0]["error"], run.error()]))
    except WaveformError as problem:
        rows = [{"error": "; ".join(filter(None, [run.error() if run.failed else "", str(problem)]))}]

    write_csv(args.out,
              [f"written by runs/branch_current.py (make branch_current) from signoff sim {BENCH} at {CORNER}, "
               f"{CONFIG.relative_to(ROOT)} (includes signoff/wisp_column.toml), on the {views([run])}, with "
               "--schematic because device currents exist by name only in the schematic; copy of netlist, "
               f"benches, measure, layout and the deck at digest {label}",
               "the iq staircase (0 V to VDD and back in 0.1 V stairs of 8 us, 600 pF, stimulus of benches/iq.sp); "
               f"every current is the mean of the last {WINDOW * 1e6:g} us of its stair (measure.branches): "
               "channel current of each device in uA, M1 carrying IREF with its source's 100 Mohm; total_ua is "
               "the current drawn from VDD, IREF included",
               f"vdd_side_ua: {' + '.join(name.upper() for name in VDD_SIDE)}; vss_side_ua: "
               f"{' + '.join(name.upper() for name in VSS_SIDE)}; left_*_na is the total minus that side, "
               "junction and gate-induced drain leakage and, on the VSS side, the current still flowing into "
               f"the column; error names a stair where either side leaves more than {LEFT_LIMIT:.0%} of the total"],
              NAMES, rows)

    for row in rows:
        if "total_ua" not in row:
            continue
        print(f"{row['level_v']:.1f} V {row['direction']:5s}: total {row['total_ua']:.3f} uA, largest "
              f"{row['largest'].upper()} {row['largest_ua']:.3f} uA, left {row['left_vdd_na']:+.2f} nA (VDD side) "
              f"{row['left_vss_na']:+.2f} nA (VSS side)")
    failed = [row["error"] for row in rows if row["error"]]
    if failed:
        raise SystemExit(f"branch_current: {'; '.join(failed)}")


if __name__ == "__main__":
    main()
