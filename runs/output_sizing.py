import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from runs.schematic import WORK, copy_netlist, printed, schematic_config, simulate  # noqa: E402
# M23 widths; M21, M22 and M24 keep their ratios to it (m = 8, nmos half the pmos)
WIDTHS_UM = [16, 12, 8, 6, 4]
SHARES = {"xm21": 1 / 8, "xm22": 1 / 16, "xm23": 1, "xm24": 1 / 2}
DEVICE = re.compile(r"^(xm2[1-4])( \S+ \S+ \S+ \S+ \S+ w=)[0-9.]+u( l=\S+ ng=)\d+", re.MULTILINE)


def prepare(width_um):
    name = f"out_{width_um:g}u"
    folder = copy_netlist(name)
    cell = folder / "netlist" / "wc_out.sp"

    # fingers of 2 um at most and 0.5 um at least
    def resize(match):
        width = width_um * SHARES[match.group(1)]
        fingers = max(1, min(4, round(width / 2)))
        return f"{match.group(1)}{match.group(2)}{width:g}u{match.group(3)}{fingers}"

    text, count = DEVICE.subn(resize, cell.read_text())
    if count != 4:
        raise SystemExit(f"output_sizing: expected M21 to M24 in {cell}, found {count}")
    cell.write_text(text)

    config = WORK / f"{name}.toml"
    config.write_text(schematic_config(name, folder / "netlist"))
    return config


def main():
    parser = argparse.ArgumentParser(description="Output device width against settling at slow_hot")
    parser.add_argument("--out", default=str(ROOT / "runs" / "output_sizing.csv"))
    args = parser.parse_args()

    WORK.mkdir(parents=True, exist_ok=True)
    rows = []
    for width_um in WIDTHS_UM:
        config = prepare(width_um)
        settle = simulate(config, "settle", "slow_hot", "cload=600p")
        steps = simulate(config, "steps", "tt", "cload=30p")
        row = {"m23_w_um": width_um,
               "settle_slow_hot_us": printed(settle, "t_us", "output_sizing"),
               "settle_rise_us": printed(settle, "t_rise_us", "output_sizing"),
               "settle_fall_us": printed(settle, "t_fall_us", "output_sizing"),
               "overshoot_30p_tt_pct": printed(steps, "overshoot_pct", "output_sizing")}
        rows.append(row)
        print(row, flush=True)

    with open(args.out, "w", newline="") as handle:
        handle.write("# written by runs/output_sizing.py (make sweeps) from signoff sim runs on the schematic, without wire loads;\n")
        handle.write("# M21, M22 and M24 are 1/8, 1/16 and 1/2 of M23's width\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    sys.exit(main())
