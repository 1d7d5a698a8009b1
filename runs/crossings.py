import argparse

from light_load import ROOT, run_all, snapshot, views, write_csv

CONFIG = ROOT / "runs" / "crossings.toml"
WORK = ROOT / "build" / "crossings"
CROSSINGS = ["slow_cold", "fast_cold", "fast_hot_low", "slow_bcs", "fast_wcs", "slow_cold_high"]
# every crossing of supply and temperature with tt, ss and ff devices, passives following them
SUPPLY_TEMPERATURE = ["tt", "typ_cold_low", "typ_cold_high", "typ_hot_low", "typ_hot_high",
                      "slow_cold", "slow_cold_high", "slow_hot", "slow_hot_high",
                      "fast_cold", "fast_cold_low", "fast_hot_low", "fast_hot"]
BENCHES = [  # the shortest bench of each block, with its signoff sim options and crossings
    ("line", [], CROSSINGS),
    ("comparator", ["--samples", "0"], CROSSINGS),
    ("steps", ["--at", "cload=30p"], CROSSINGS),
    ("park", [], CROSSINGS),
    ("pair_control", [], CROSSINGS),
    ("pair_reset", [], CROSSINGS),
    ("track", [], SUPPLY_TEMPERATURE),
]
NAMES = ["crossing", "bench", "row", "figure", "value", "unit", "limit", "status", "at", "note"]


def records(crossing, run, project):
    found = []
    for at, name, value in run.figures:
        found.append({"figure": f"{run.bench}.{name}", "value": value, "status": "not judged", "at": at})
    for row in run.rows:
        spec = project["spec"].get(row["row"], {})
        note = "; ".join(run.notes + ([] if row["corner"] == crossing else [f"printed at {row['corner']}"]))
        found.append({"row": row["row"], "figure": spec.get("figure", ""), "value": float(row["value"]),
                      "unit": row["unit"] or "", "status": row["status"], "at": row["at"] or "",
                      "limit": f"{'max' if row['bound'] == 'most' else 'min'} {row['limit']}",
                      "note": note})
    for name, at, message in run.unmeasured:
        found.append({"row": name, "figure": project["spec"].get(name, {}).get("figure", ""),
                      "status": "failed", "at": at, "note": message})
    if run.failed and not run.unmeasured:
        for at, message in run.errors or [("", run.error())]:
            found.append({"status": "failed", "at": at, "note": message})
    return [{"crossing": crossing, "bench": run.bench, **record} for record in found]


def main():
    parser = argparse.ArgumentParser(description="Shortest benches at the crossings of the operating range")
    everywhere = sorted({crossing for _, _, crossings in BENCHES for crossing in crossings})
    parser.add_argument("--benches", nargs="+", choices=[name for name, _, _ in BENCHES],
                        default=[name for name, _, _ in BENCHES])
    parser.add_argument("--crossings", nargs="+", choices=everywhere, default=everywhere,
                        help="run only at these crossings, each bench where it is listed")
    parser.add_argument("--out", default=str(ROOT / "runs" / "crossings.csv"))
    args = parser.parse_args()

    tree = WORK / "tree"
    project, label = snapshot(CONFIG, tree)
    config_name = CONFIG.relative_to(ROOT)
    missing = [name for name in args.benches if name not in project["bench"]]
    if missing:
        raise SystemExit(f"crossings: no bench {', '.join(missing)} in {config_name} or the files it "
                         f"includes, which have {', '.join(project['bench'])}; "
                         "pass --benches to run fewer")
    missing = [name for name in args.crossings if name not in project["corner"]]
    if missing:
        raise SystemExit(f"crossings: no corner {', '.join(missing)} in {config_name}")

    config = tree / config_name
    options = {name: flags for name, flags, _ in BENCHES}
    where = {name: crossings for name, _, crossings in BENCHES}
    keys = [(crossing, bench) for crossing in args.crossings for bench in args.benches
            if crossing in where[bench]]
    jobs = [(tree, config, bench, crossing, WORK / crossing / bench, options[bench]) for crossing, bench in keys]
    runs = dict(zip(keys, run_all(jobs)))

    rows = []
    for (crossing, _), run in runs.items():
        rows += records(crossing, run, project)
    write_csv(args.out,
              [f"written by runs/crossings.py (make crossings) from signoff sim, {config_name} "
               f"(the project's configuration with the crossing corners), on the {views(runs.values())}; "
               f"copy of netlist, benches and measure at digest {label}"],
              NAMES, rows)

    for row in rows:
        where = f"{row['crossing']} {row['bench']} {row['at']}".rstrip()
        if row["status"] == "failed":
            print(f"{where}: failed, {row['note']}")
        elif row["status"] not in ("met", "not judged"):
            print(f"{where}: {row['row']} {row['status']}, {row['value']:g} {row['unit']} ({row['limit']})")
    failed = [run for run in runs.values() if run.failed]
    if failed:
        raise SystemExit(f"crossings: {len(failed)} of {len(runs)} runs failed to print their figures")


if __name__ == "__main__":
    main()
