import argparse
import re

from light_load import PROJECT_CONFIG, ROOT, run_all, snapshot, views, write_csv

WORK = ROOT / "build" / "switch_steps"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
LOADS_PF = [30, 600]
# the pair's switch as drawn in netlist/wp_switch.sp, and at half its width
SWITCHES = {"wp_switch": 1.0, "half": 0.5}
DEVICE = re.compile(r"\bw=(\d+(?:\.\d+)?)u")


def half_switch(text, scale):
    body, count = DEVICE.subn(lambda match: f"w={float(match[1]) * scale:g}u", text)
    if count != 2:
        raise SystemExit(f"switch_steps: expected two device widths in netlist/wp_switch.sp, found {count}")
    return body.replace("wp_switch", "wp_switch_half")


def deck(steps, switch):
    # the buffer drives its hold capacitor and routing, and the column through one closed switch
    old = "xdut vdd 0 iref vin vout vdd wisp_column\ncload vout 0 {cload}\n"
    if old not in steps:
        raise SystemExit("switch_steps: benches/steps.sp no longer drives the column from xdut as expected")
    new = ("xdut vdd 0 iref vin vout vdd wisp_column\n"
           "xhold vout 0 cap_cmim w=45u l=45u\n"
           "cwire vout 0 1p\n"
           f"xswitch vout col vdd 0 vdd 0 {switch}\n"
           "cload col 0 {cload}\n")
    text = steps.replace(old, new)
    text = text.replace(".include netlist/wisp_column.sp\n",
                        f".include netlist/wisp_column.sp\n.include netlist/{switch}.sp\n")
    text = text.replace("save v(dac) v(vout)", "save v(dac) v(col)")
    text = text.replace("wrdata steps.txt v(dac) v(vout)", f"wrdata {switch}.txt v(dac) v(col)")
    if text.count("v(col)") != 2:
        raise SystemExit("switch_steps: benches/steps.sp no longer saves and writes v(dac) v(vout)")
    return text.replace("steps\n", f"steps through {switch}\n", 1)


def main():
    parser = argparse.ArgumentParser(description="20 mV steps through the pair's switch into a light and a full column")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--out", default=str(ROOT / "runs" / "switch_steps.csv"))
    args = parser.parse_args()

    tree = WORK / "tree"
    project, label = snapshot(PROJECT_CONFIG, tree)
    limits = [row["max"] for row in project["spec"].values() if row["figure"] == "steps.ring_mv"]
    if len(limits) != 1:
        raise SystemExit(f"switch_steps: expected one row on steps.ring_mv, found {len(limits)}")
    ring_max_mv = limits[0]

    (tree / "netlist" / "wp_switch_half.sp").write_text(
        half_switch((tree / "netlist" / "wp_switch.sp").read_text(), SWITCHES["half"]))
    steps = (tree / "benches" / "steps.sp").read_text()
    config = [f'name = "switch_steps"\ninclude = "{PROJECT_CONFIG.relative_to(ROOT)}"\n']
    for switch in ("wp_switch", "wp_switch_half"):
        (tree / "benches" / f"{switch}_steps.sp").write_text(deck(steps, switch))
        config.append(f'\n[[bench]]\nname = "{switch}_steps"\ndeck = "benches/{switch}_steps.sp"\n'
                      f"post = \"python3 -m measure.steps {switch}.txt --src 'v(dac)' --vout 'v(col)'\"\n")
    config_path = tree / "switch_steps.toml"
    config_path.write_text("".join(config))

    keys = [(corner, switch, load_pf) for corner in args.corners for switch in ("wp_switch", "wp_switch_half")
            for load_pf in LOADS_PF]
    jobs = [(tree, config_path, f"{switch}_steps", corner, WORK / f"{corner}_{switch}_{load_pf}p",
             ["--at", f"cload={load_pf}p"]) for corner, switch, load_pf in keys]
    runs = dict(zip(keys, run_all(jobs)))

    rows = []
    for (corner, switch, load_pf), run in runs.items():
        overshoot_pct, ring_mv = run.figure("overshoot_pct"), run.figure("ring_mv")
        failed = run.failed or overshoot_pct is None or ring_mv is None
        rows.append({"corner": corner, "switch": switch, "cload_pf": load_pf,
                     "overshoot_pct": "" if failed else overshoot_pct,
                     "ring_mv": "" if failed else ring_mv,
                     "stable": "" if failed else ("yes" if ring_mv <= ring_max_mv else "no"),
                     "error": run.error() if failed else ""})
    write_csv(args.out,
              [f"written by runs/switch_steps.py (make switch) from signoff sim of the steps bench with the "
               f"buffer's output through one closed switch to the column, 3 pF hold capacitor and 1 pF "
               f"routing on the output; wp_switch_half has half the widths; on the {views(runs.values())}; "
               f"copy of netlist, benches and measure at digest {label}",
               f"stable: ring_mv at most {ring_max_mv:g} mV on the column"],
              ["corner", "switch", "cload_pf", "overshoot_pct", "ring_mv", "stable", "error"], rows)
    failed = [run for run in runs.values() if run.failed]
    if failed:
        raise SystemExit(f"switch_steps: {len(failed)} of {len(runs)} runs failed to print their figures")


if __name__ == "__main__":
    main()
