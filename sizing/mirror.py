import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing.spice import Run, SizingError, kit, simulate_all, write_csv  # noqa: E402

SEEDS = 40
INPUT_UA = 2.0  # into M19's two units, as at 0.1 V
OUTPUT = ROOT / "runs" / "mirror_units.csv"

# unit width, unit length, rhigh length at 0.5 um width (0 for none), all in um
UNITS = [
    (1.0, 10.0, 0), (0.6, 6.0, 0), (1.8, 6.0, 0), (0.4, 4.0, 0),
    (1.0, 4.0, 77), (1.0, 2.0, 60), (2.0, 2.0, 30), (2.0, 3.0, 40), (4.0, 3.0, 40),
]

# The mirror alone, as M19 (two units) and M20a/M20b (one unit each), at slow_cold with the kit's
# mismatch models. Each unit has its own degeneration resistor where one is given.
DECK = """mirror unit {name} seed {seed}
.lib {models}/cornerMOShv.lib mos_ss_mismatch
.lib {models}/cornerRES.lib res_wcs_mismatch
.temp -20
.option seed={seed}
.options method=gear reltol=1e-4
iin 0 x dc {current}u ac 1
xm19a x x s19a 0 sg13_hv_nmos w={w}u l={l}u ng=1
xm19b x x s19b 0 sg13_hv_nmos w={w}u l={l}u ng=1
xm20a da x s20a 0 sg13_hv_nmos w={w}u l={l}u ng=1
xm20b db x s20b 0 sg13_hv_nmos w={w}u l={l}u ng=1
{sources}
va da 0 0.5
vb db 0 0.5
.control
op
let ia = -i(va)
let ib = -i(vb)
let vx = v(x)
set ia_value = $&ia
set ib_value = $&ib
set vx_value = $&vx
ac dec 40 1e4 1e9
let gain = mag(i(va))
meas ac f3 when gain={corner_gain}
echo "ia ib vx f3" > result.txt
echo "$ia_value $ib_value $vx_value $&f3" >> result.txt
.endc
.end
"""


def sources(resistor):
    names = ("s19a", "s19b", "s20a", "s20b")
    if resistor:
        return "\n".join(f"xr{node} {node} 0 0 rhigh w=0.5u l={resistor:g}u" for node in names)
    return "\n".join(f"v{node} {node} 0 0" for node in names)


def runs():
    models = kit() / "libs.tech" / "ngspice" / "models"
    found = []
    for w, l, resistor in UNITS:
        name = f"w{w:g}_l{l:g}_r{resistor:g}".replace(".", "p")
        for seed in range(1, SEEDS + 1):
            deck = DECK.format(name=name, seed=seed, models=models, current=INPUT_UA, w=w, l=l,
                               sources=sources(resistor), corner_gain=0.5 / np.sqrt(2))
            found.append(((w, l, resistor), Run(f"mirror_{name}_{seed}", deck, "result.txt", 1)))
    return found


def main():
    parser = argparse.ArgumentParser(description="Ratio spread and speed of mirror units at slow_cold")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args()

    jobs = runs()
    try:
        results = simulate_all([run for _, run in jobs])
    except SizingError as error:
        raise SystemExit(f"mirror: {error}")

    rows = []
    for unit in UNITS:
        found = [results[run.name] for key, run in jobs if key == unit]
        ratio = np.array([result["ia"][0] / result["ib"][0] for result in found])
        bandwidth = np.array([result["f3"][0] for result in found])
        if len(ratio) != SEEDS:
            raise SystemExit(f"mirror: {len(ratio)} of {SEEDS} runs for {unit}")
        w, l, resistor = unit
        sigma_pct, megahertz = 100 * ratio.std(ddof=1), bandwidth.mean() / 1e6
        rows.append([f"{w:g}", f"{l:g}", f"{resistor:g}", sigma_pct, megahertz, sigma_pct ** 2 / megahertz])

    path = Path(args.out)
    write_csv(path, ["unit_w_um", "unit_l_um", "rhigh_l_um", "ratio_sigma_pct", "bandwidth_mhz",
                     "sigma2_per_mhz"], rows)
    text = path.read_text()
    path.write_text(f"# written by sizing/mirror.py (make study): M20a/M20b ratio over {SEEDS} mismatch "
                    f"seeds and the small-signal bandwidth of M20a's current, {INPUT_UA:g} uA into M19's "
                    "two units, ss and wcs at -20 C; rhigh is 0.5 um wide; sigma2_per_mhz is "
                    "ratio_sigma_pct squared over bandwidth_mhz\n" + text)
    for row in rows:
        print(", ".join(str(value) if isinstance(value, str) else f"{value:.4g}" for value in row))


if __name__ == "__main__":
    main()
