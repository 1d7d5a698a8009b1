import argparse

from light_load import ROOT, check_printed, extracted_record, rounded, run_all, snapshot, views, write_csv
from staircases import (N_BAND, P_BAND, STAIR_US, STEP_MV, band_decks, check_fresh, n_band_levels,
                        p_band_levels)

from measure.bands import RIPPLE_WINDOW, band_stairs
from measure.levels import WINDOW
from measure.waveform import WaveformError, load

CONFIG = ROOT / "runs" / "bands.toml"
WORK = ROOT / "build" / "bands"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold", "fast_cold_low"]
BANDS = {"bands_p": ("p", p_band_levels), "bands_n": ("n", n_band_levels)}  # slower deck first
LEVEL_TOLERANCE = 0.5e-3
PRINTED_TOLERANCE = 2e-3  # mV, the record's rounding
NAMES = ["corner", "band", "stair", "direction", "level_v", "err_mv", "pp_mv", "error"]


def band_rows(folder, bench, vdd):
    data = load(extracted_record(folder, bench, f"{bench}.txt"), ["v(dac)", "v(vout)"])
    measured = band_stairs(data["time"], data["v(dac)"], data["v(vout)"])

    # the record must hold exactly the deck's stairs
    expected = BANDS[bench][1](vdd)
    if len(measured) != len(expected):
        raise WaveformError(f"{len(measured)} stairs in the record, {len(expected)} in the deck")
    for stair, level in zip(measured, expected):
        if abs(stair.level - level) > LEVEL_TOLERANCE:
            raise WaveformError(f"stair {stair.index} is at {stair.level:.6g} V, the deck's at {level:.6g} V")

    return [{"stair": stair.index, "direction": stair.direction, "level_v": rounded(stair.level, 4),
             "err_mv": rounded(1e3 * stair.error, 3), "pp_mv": rounded(1e3 * stair.ripple, 3)}
            for stair in measured]


def main():
    parser = argparse.ArgumentParser(description="Tracking through both hand-over bands in 10 mV stairs")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--out", default=str(ROOT / "runs" / "bands.csv"))
    args = parser.parse_args()
    check_fresh("bands", band_decks())

    tree = WORK / "tree"
    project, label = snapshot(CONFIG, tree)
    config_name = CONFIG.relative_to(ROOT)
    unknown = [corner for corner in args.corners if corner not in project["corner"]]
    if unknown:
        raise SystemExit(f"bands: no corner {', '.join(unknown)} in {config_name}")
    limits = [row["max"] for row in project["spec"].values() if row["figure"] == "steps.ring_mv"]
    if len(limits) != 1:
        raise SystemExit(f"bands: expected one row on steps.ring_mv, found {len(limits)}")
    ring_max_mv = limits[0]

    config = tree / config_name
    keys = [(corner, bench) for corner in args.corners for bench in BANDS]
    folders = {key: WORK / f"{key[1]}_{key[0]}" for key in keys}
    runs = dict(zip(keys, run_all([(tree, config, bench, corner, folders[(corner, bench)], [])
                                   for corner, bench in keys])))

    # RECORD
    rows = []
    for (corner, bench), run in runs.items():
        band = BANDS[bench][0]
        try:
            if run.failed:
                raise WaveformError(run.error())
            found = band_rows(folders[(corner, bench)], bench, project["corner"][corner]["vdd"])
            stepped = [row for row in found if row["direction"] != "first"]
            check_printed(run, (("err_mv", max(abs(row["err_mv"]) for row in stepped)),
                                 ("pp_mv", max(row["pp_mv"] for row in stepped))), PRINTED_TOLERANCE)
            rows += [{"corner": corner, "band": band, **row, "error": ""} for row in found]
        except WaveformError as problem:
            rows.append({"corner": corner, "band": band, "error": str(problem)})

    n_low, n_high = N_BAND
    p_far, p_near = P_BAND
    write_csv(args.out,
              [f"written by runs/bands.py (make bands) from signoff sim bands_n and bands_p, {config_name} "
               f"(includes signoff/wisp_column.toml), on the {views(runs.values())}, which every run's "
               f"cells.spice names as wisp_column extracted by Magic; copy of netlist, benches, measure, layout "
               f"and the decks at digest {label}",
               f"stairs of {STEP_MV} mV and {STAIR_US} us into 30 pF, up and back down: band n from "
               f"{n_low / 1000:.2f} V to {n_high / 1000:.2f} V (runs/bands_n.sp), band p from "
               f"VDD - {p_far / 1000:.2f} V to VDD - {p_near / 1000:.2f} V (runs/bands_p.sp); stair 0 (direction "
               "first) lies one step below the band and starts from the operating point, so it is left out "
               "of the worst figures",
               f"err_mv: output minus DAC level, mean of the last {WINDOW * 1e6:g} us of the stair; pp_mv: "
               f"output peak-to-peak over the last {RIPPLE_WINDOW * 1e6:g} us (measure.bands)"],
              NAMES, rows)

    # WORST PER CORNER
    for corner in args.corners:
        measured = [row for row in rows
                    if row["corner"] == corner and not row["error"] and row["direction"] != "first"]
        for row in rows:
            if row["corner"] == corner and row["error"]:
                print(f"{corner} band {row['band']}: not measured, {row['error']}")
        if not measured:
            continue
        error = max(measured, key=lambda row: abs(row["err_mv"]))
        ripple = max(measured, key=lambda row: row["pp_mv"])
        cycling = [row for row in measured if row["pp_mv"] > ring_max_mv]
        print(f"{corner}: worst error {error['err_mv']:+.3f} mV at {error['level_v']:g} V "
              f"(band {error['band']}, {error['direction']}); worst peak-to-peak {ripple['pp_mv']:.3g} mV "
              f"at {ripple['level_v']:g} V (band {ripple['band']}, {ripple['direction']}); "
              f"{len(cycling)} stairs over {ring_max_mv:g} mV")
        for row in cycling:
            print(f"  {row['level_v']:g} V band {row['band']} {row['direction']}: {row['pp_mv']:.3f} mV "
                  f"peak-to-peak, error {row['err_mv']:+.3f} mV")

    unmeasured = [row for row in rows if row["error"]]
    if unmeasured:
        raise SystemExit(f"bands: {len(unmeasured)} of {len(runs)} runs not measured; recorded as such")


if __name__ == "__main__":
    main()
