import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.steps import overshoot  # noqa: E402
from measure.waveform import edges, load  # noqa: E402
from runs.schematic import WORK, copy_netlist, printed, schematic_config, simulate  # noqa: E402

LENGTHS_UM = [420, 560, 700, 840]  # rsil 0.5 um wide: about 6, 8, 10 and 12 kohm
LEVEL_LOW = 0.15  # steps that start or end below this are the 0.1 V ones


def prepare(length_um):
    name = f"rc_{length_um}u"
    folder = copy_netlist(name)
    cell = folder / "netlist" / "wc_out.sp"
    text, count = re.subn(r"(xrc VOUT1 VOUT VSS rsil w=0.5u l=)\S+", rf"\g<1>{length_um}u", cell.read_text())
    if count != 1:
        raise SystemExit(f"rc_damping: no single xrc line in {cell}")
    cell.write_text(text)
    # the project's own configuration, pointed at the copy
    config = WORK / f"{name}.toml"
    config.write_text(schematic_config(name, folder / "netlist"))
    return name, config


def low_overshoots(name, corner, at):
    folder = ROOT / "build" / "signoff" / f"{name}.sim.steps" / "spec" / "steps"
    runs = list(folder.glob(f"{corner}*/steps.txt"))
    if len(runs) != 1:
        raise SystemExit(f"rc_damping: expected one steps record for {corner} {at} in {folder}")
    data = load(runs[0], ["v(dac)", "v(vout)"])
    result = []
    for edge in edges(data["time"], data["v(dac)"]):
        if abs(edge.step) <= 0.05 and max(edge.before, edge.after) < LEVEL_LOW:
            result.append(overshoot(data["time"], data["v(vout)"], edge))
    if len(result) != 2:
        raise SystemExit(f"rc_damping: found {len(result)} small steps at 0.1 V, expected 2")
    return result


def main():
    parser = argparse.ArgumentParser(description="RC against light-load damping and 600 pF settling")
    parser.add_argument("--out", default=str(ROOT / "runs" / "rc_damping.csv"))
    args = parser.parse_args()

    rows = []
    for length_um in LENGTHS_UM:
        name, config = prepare(length_um)
        settle = None
        for corner, iref in [("fast_hot", "1u"), ("tt", "1u"), ("tt", "0.5u")]:
            at = f"cload=30p iref={iref}"
            output = simulate(config, "steps", corner, at)
            up, down = low_overshoots(name, corner, at)
            row = {"rc_length_um": length_um, "corner": corner, "iref": iref,
                   "overshoot_low_up_pct": round(up, 2), "overshoot_low_down_pct": round(down, 2),
                   "overshoot_worst_pct": printed(output, "overshoot_pct", "rc_damping")}
            if corner == "tt":
                row["iq_ua"] = printed(simulate(config, "iq", "tt", f"iref={iref}"), "max_ua", "rc_damping")
            if iref == "1u":
                if settle is None:
                    settle = printed(simulate(config, "settle", "slow_hot", "cload=600p"), "t_us", "rc_damping")
                row["settle_slow_hot_us"] = settle
            rows.append(row)
            print(row, flush=True)

    names = ["rc_length_um", "corner", "iref", "overshoot_low_up_pct", "overshoot_low_down_pct",
             "overshoot_worst_pct", "iq_ua", "settle_slow_hot_us"]
    with open(args.out, "w", newline="") as handle:
        handle.write("# written by runs/rc_damping.py (make sweeps) from signoff sim runs on the schematic\n")
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main()
