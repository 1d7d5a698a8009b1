import argparse
from pathlib import Path

from light_load import (ROOT, check_printed, configuration, extracted_record, rounded, run_all, snapshot,
                        views, write_csv)
from staircases import (KICK_HOLD_US, KICK_LAUNCH_US, KICK_LEVELS, KICK_N_BAND, KICK_P_BAND, KICK_STEP_MV,
                        check_fresh, kick_chunks, kick_decks, kick_levels)

from measure.kicks import WINDOW, holds
from measure.waveform import WaveformError, load

CONFIG = ROOT / "runs" / "crossings.toml"
WORK = ROOT / "build" / "kicks"
# every crossing of supply and temperature with tt, ss and ff devices, as in runs/crossings.py
CROSSINGS = ["fast_cold_low", "fast_cold", "typ_cold_low", "typ_cold_high", "fast_hot_low", "fast_hot",
             "tt", "typ_hot_low", "typ_hot_high", "slow_cold", "slow_cold_high", "slow_hot", "slow_hot_high"]
BANDS = {"kicks_p": ("p", "far"), "kicks_n": ("n", "low")}
PARALLEL = 4  # runs at once by default, one ngspice thread each
LEVEL_TOLERANCE = 0.5e-3
PRINTED_TOLERANCE = 2e-3  # mV, the record's rounding
NAMES = ["crossing", "band", "chunk", "level_v", "launch_v", "err_mv", "pp_mv", "error"]


def kick_rows(folder, bench, chunk, vdd):
    data = load(extracted_record(folder, bench, f"{bench}.txt"), ["v(dac)", "v(vout)"])
    measured = holds(data["time"], data["v(dac)"], data["v(vout)"])

    # the record must hold exactly the deck's levels, each from both launch levels
    expected = [level for level in kick_levels(BANDS[bench][0], chunk, vdd) for _ in range(2)]
    if len(measured) != len(expected):
        raise WaveformError(f"{len(measured)} holds in the record, {len(expected)} in the deck")
    for hold, level in zip(measured, expected):
        if abs(hold.level - level) > LEVEL_TOLERANCE:
            raise WaveformError(f"hold {hold.index} is at {hold.level:.6g} V, the deck's at {level:.6g} V")
    return [{"level_v": rounded(hold.level, 4), "launch_v": rounded(hold.launch, 3),
             "err_mv": rounded(1e3 * hold.error, 3), "pp_mv": rounded(1e3 * hold.ripple, 3)}
            for hold in measured]


def main():
    parser = argparse.ArgumentParser(description="Large steps onto both hand-over bands into 30 pF")
    parser.add_argument("--crossings", nargs="+", default=CROSSINGS)
    parser.add_argument("--benches", nargs="+", choices=list(BANDS), default=list(BANDS))
    parser.add_argument("--chunks", nargs="+", type=float,
                        help="run only these deck parameters (far for kicks_p, low for kicks_n), in V")
    parser.add_argument("--runs", nargs="+", metavar="CROSSING:BENCH:VALUE",
                        help="run exactly these, each a crossing, a bench and its deck parameter in V, "
                             "instead of every selected chunk at every selected crossing")
    parser.add_argument("--out", default=str(ROOT / "runs" / "kicks.csv"))
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="runs at once (default %(default)s)")
    parser.add_argument("--work", default=str(WORK),
                        help="folder for the copy of the project and the run folders, one for each "
                             "call that runs at the same time (default %(default)s)")
    args = parser.parse_args()
    check_fresh("kicks", kick_decks())

    # everything is checked before the snapshot, which replaces the copy that running jobs use
    project = configuration(CONFIG)
    config_name = CONFIG.relative_to(ROOT)
    unknown = [corner for corner in args.crossings if corner not in project["corner"]]
    if unknown:
        raise SystemExit(f"kicks: no corner {', '.join(unknown)} in {config_name}")
    rows_by_figure = {}
    for name, row in project["spec"].items():
        rows_by_figure.setdefault(row["figure"], []).append(row)
    limits = {}
    for bench in args.benches:
        for figure in ("err_mv", "pp_mv"):
            found = rows_by_figure.get(f"{bench}.{figure}", [])
            if len(found) != 1:
                raise SystemExit(f"kicks: expected one row on {bench}.{figure}, found {len(found)}")
            limits[(bench, figure)] = found[0]["max"]

    chunks = {bench: [value for value in kick_chunks(BANDS[bench][0])
                      if args.chunks is None or any(abs(value - wanted) < 1e-9 for wanted in args.chunks)]
              for bench in args.benches}
    keys = [(corner, bench, chunk) for corner in args.crossings for bench in args.benches
            for chunk in chunks[bench]]
    if args.runs:
        keys = []
        for text in args.runs:
            corner, _, rest = text.partition(":")
            bench, _, value = rest.partition(":")
            try:
                wanted = float(value)
            except ValueError:
                raise SystemExit(f"kicks: --runs {text}: no deck parameter") from None
            known = [chunk for chunk in kick_chunks(BANDS[bench][0]) if abs(chunk - wanted) < 1e-9] \
                if bench in BANDS else []
            if corner not in project["corner"] or not known:
                raise SystemExit(f"kicks: --runs {text}: no such crossing, bench or chunk")
            keys.append((corner, bench, known[0]))
        args.crossings = list(dict.fromkeys(corner for corner, _, _ in keys))
        args.benches = list(dict.fromkeys(bench for _, bench, _ in keys))
    if not keys:
        raise SystemExit("kicks: no chunk of any band selected")
    work = Path(args.work).resolve()  # the runs start in the copy of the project, not here
    tree = work / "tree"
    project, label = snapshot(CONFIG, tree)
    config = tree / config_name
    folders = {key: work / f"{key[1]}_{key[0]}_{key[2]:.3f}" for key in keys}
    jobs = [(tree, config, bench, corner, folders[(corner, bench, chunk)],
             ["--at", f"{BANDS[bench][1]}={chunk:g}"]) for corner, bench, chunk in keys]
    runs = dict(zip(keys, run_all(jobs, args.parallel)))

    # RECORD
    rows = []
    for (corner, bench, chunk), run in runs.items():
        band = BANDS[bench][0]
        try:
            if run.failed:
                raise WaveformError(run.error())
            found = kick_rows(folders[(corner, bench, chunk)], bench, chunk, project["corner"][corner]["vdd"])
            check_printed(run, (("err_mv", max(abs(row["err_mv"]) for row in found)),
                                 ("pp_mv", max(row["pp_mv"] for row in found))), PRINTED_TOLERANCE)
            rows += [{"crossing": corner, "band": band, "chunk": chunk, **row, "error": ""} for row in found]
        except WaveformError as problem:
            rows.append({"crossing": corner, "band": band, "chunk": chunk, "error": str(problem)})

    far, near = KICK_P_BAND
    low, high = KICK_N_BAND
    chunks = {bench: sorted({chunk for _, known, chunk in keys if known == bench}, reverse=bench == "kicks_p")
              for bench in args.benches}
    ran = "; ".join(f"{bench} at {', '.join(f'{chunk:g}' for chunk in chunks[bench])}" for bench in args.benches)
    picked = ([f"only these runs (crossing, bench, deck parameter): "
               f"{', '.join(f'{corner} {bench} {chunk:g}' for corner, bench, chunk in keys)}"]
              if args.runs else [])
    write_csv(args.out,
              [f"written by runs/kicks.py (make kicks) from signoff sim kicks_p and kicks_n, {config_name} "
               f"(includes signoff/wisp_column.toml), on the {views(runs.values())}, which every run's "
               f"cells.spice names as wisp_column extracted by Magic; copy of netlist, benches, measure, "
               f"layout and the decks at digest {label}",
               f"crossings run: {', '.join(args.crossings)}; deck parameters run: {ran}", *picked,
               f"into 30 pF, IREF from a current source alone, trapezoidal at a maximum step of 1 ns: each "
               f"level reached from 0.1 V and from VDD - 0.1 V ({KICK_LAUNCH_US} us there) and held "
               f"{KICK_HOLD_US} us; {KICK_LEVELS} levels in {KICK_STEP_MV} mV a run; band p from VDD - "
               f"{far / 1000:.3f} V to VDD - {near / 1000:.3f} V (runs/kicks_p.sp, parameter far), band n "
               f"from {low / 1000:.3f} V to {high / 1000:.3f} V (runs/kicks_n.sp, parameter low)",
               f"err_mv: output minus DAC level, mean of the last {WINDOW * 1e6:g} us of the hold; pp_mv: "
               f"output peak-to-peak over the same {WINDOW * 1e6:g} us (measure.kicks)"],
              NAMES, rows)

    # WORST PER CROSSING AND BAND
    for corner in args.crossings:
        for bench in args.benches:
            band = BANDS[bench][0]
            mine = [row for row in rows if row["crossing"] == corner and row["band"] == band]
            for row in mine:
                if row["error"]:
                    print(f"{corner} band {band} at {row['chunk']:g}: not measured, {row['error']}")
            measured = [row for row in mine if not row["error"]]
            if not measured:
                continue
            error = max(measured, key=lambda row: abs(row["err_mv"]))
            ripple = max(measured, key=lambda row: row["pp_mv"])
            missed = [row for row in measured if abs(row["err_mv"]) > limits[(bench, "err_mv")]
                      or row["pp_mv"] > limits[(bench, "pp_mv")]]
            print(f"{corner} band {band}: {len(measured)} holds, worst error {error['err_mv']:+.3f} mV at "
                  f"{error['level_v']:g} V from {error['launch_v']:g} V; worst peak-to-peak {ripple['pp_mv']:.3g} "
                  f"mV at {ripple['level_v']:g} V from {ripple['launch_v']:g} V; {len(missed)} holds over a limit")
            for row in missed:
                print(f"  {row['level_v']:g} V from {row['launch_v']:g} V: error {row['err_mv']:+.3f} mV, "
                      f"{row['pp_mv']:.3f} mV peak-to-peak")

    unmeasured = [row for row in rows if row["error"]]
    if unmeasured:
        raise SystemExit(f"kicks: {len(unmeasured)} of {len(runs)} runs not measured; recorded as such")


if __name__ == "__main__":
    main()
