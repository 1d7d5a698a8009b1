import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.steps import MAX_SMALL, overshoot, ringing  # noqa: E402
from measure.waveform import edges, load, plateaus, window_mean  # noqa: E402

CONFIG = "signoff/wisp_column.toml"
WORK = ROOT / "build" / "plots"
RECORD = ROOT / "runs" / "datasheet.csv"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
LOADS_PF = [20, 30, 50, 100, 300, 1000]
SETTLED = 0.5e-6  # end of each stair that is averaged, as in the benches' post scripts
FLOOR_PCT = 1e-3  # overshoot below this is drawn on the axis
RING_LIMIT_MV = 2
PARALLEL = 2  # signoff sim runs at once, each on one core
SIZE = (6.0, 3.6)
DPI = 110


# SIMULATION

def folder(bench, corner, at=None):
    name = f"{bench}_{corner}" + (f"_{at.replace('=', '_')}" if at else "")
    return WORK / name


def simulate(bench, corner, at=None):
    out = folder(bench, corner, at)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # exit 1 is a missed row, which the plot shows; anything else is a broken run
    if result.returncode not in (0, 1):
        raise SystemExit(f"{' '.join(command)} exited {result.returncode}:\n{result.stdout}{result.stderr}")
    print(f"{bench} {corner} {at or ''}: {result.stdout.splitlines()[0] if result.stdout else ''}",
          flush=True)
    return out


def wrdata(out, bench, name):
    found = sorted((out / "spec" / bench).glob(f"*/{name}"))
    if len(found) != 1:
        raise SystemExit(f"{out}: expected one {name} of bench {bench}, found {len(found)}")
    return found[0]


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


# CURVES

def settled(time, src, signal):
    # (level, rising, mean) for each stair long enough to be averaged
    rows, previous = [], None
    for plateau in plateaus(time, src):
        rising = previous is None or plateau.level > previous
        previous = plateau.level
        if plateau.length >= SETTLED:
            rows.append((plateau.level, rising,
                         window_mean(time, signal, plateau.end - SETTLED, plateau.end)))
    return rows


def tracking(corner):
    data = load(wrdata(folder("track", corner), "track", "track.txt"), ["v(dac)", "v(vout)"])
    return [(level, rising, 1e3 * error) for level, rising, error in
            settled(data["time"], data["v(dac)"], data["v(vout)"] - data["v(dac)"])]


def staircase():
    data = load(wrdata(folder("iq", "tt"), "iq", "iq.txt"), ["v(dac)", "i(vdd)"])
    return settled(data["time"], data["v(dac)"], -1e6 * data["i(vdd)"])


def worst_step(corner, load_pf):
    out = folder("steps", corner, f"cload={load_pf}p")
    data = load(wrdata(out, "steps", "steps.txt"), ["v(dac)", "v(vout)"])
    worst, ring = 0.0, 0.0
    for edge in edges(data["time"], data["v(dac)"]):
        ring = max(ring, 1e3 * ringing(data["time"], data["v(vout)"], edge))
        if abs(edge.step) <= MAX_SMALL:
            worst = max(worst, overshoot(data["time"], data["v(vout)"], edge))
    return worst, ring


def swing():
    out = folder("model", "tt")
    circuit = load(wrdata(out, "model", "swing_600p.txt"), ["v(dac)", "v(vout)"])
    model = load(wrdata(out, "model", "model_swing.txt"), ["v(dac_600p)", "v(vout_600p)"])
    return circuit, model


# FIGURES

def plot_settling(record):
    circuit, model = swing()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.8), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    traces = [("extracted layout", circuit["time"], circuit["v(dac)"], circuit["v(vout)"], "-"),
              ("model", model["time"], model["v(dac_600p)"], model["v(vout_600p)"], "--")]
    upper.plot(1e6 * circuit["time"], circuit["v(dac)"], color="grey", linewidth=0.8,
               label="DAC")
    for name, time, dac, vout, style in traces:
        upper.plot(1e6 * time, vout, style, linewidth=1.0, label=name)
        # error against the level that each plateau settles to
        final = np.zeros_like(vout)
        for plateau in plateaus(time, dac):
            inside = (time >= plateau.start) & (time <= plateau.end)
            final[inside] = window_mean(time, vout, plateau.end - SETTLED, plateau.end)
        lower.plot(1e6 * time, 1e3 * (vout - final), style, linewidth=1.0, label=name)
    for bound in (6, -6):
        lower.axhline(bound, color="grey", linestyle=":", linewidth=0.8)
    upper.set_ylabel("V")
    upper.set_title("Full-swing steps into 600 pF, tt")
    upper.legend(fontsize=8, loc="center right")
    upper.grid(alpha=0.3)
    lower.set_ylim(-20, 20)
    lower.set_xlim(0, 1e6 * circuit["time"][-1])
    lower.set_xlabel("time (us)")
    lower.set_ylabel("error to final (mV)")
    lower.grid(alpha=0.3)
    save(figure, "settle_600p.png")


def plot_tracking(record):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        rows = tracking(corner)
        record += [("tracking_" + ("up" if rising else "down"), corner, "30", f"{level:.4f}",
                    f"{error:.4f}") for level, rising, error in rows]
        for rising, style in ((True, "-"), (False, "--")):
            part = [(level, error) for level, up, error in rows if up == rising]
            axes.plot([level for level, _ in part], [error for _, error in part], "." + style,
                      color=f"C{index}", linewidth=0.9,
                      label=f"{corner}, {'up' if rising else 'down'}")
    axes.axhline(6.5, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-6.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (V)")
    axes.set_ylabel("output - input (mV)")
    axes.set_title("Tracking error on the settled staircase, 30 pF")
    axes.legend(fontsize=7, ncol=4, loc="lower center")
    axes.set_ylim(-9, 7.5)
    axes.grid(alpha=0.3)
    save(figure, "tracking.png")


def plot_staircase(record):
    rows = staircase()
    record += [("iq_" + ("up" if rising else "down"), "tt", "30", f"{level:.4f}", f"{current:.4f}")
               for level, rising, current in rows]
    figure, axes = plt.subplots(figsize=SIZE)
    for rising, style in ((True, "o-"), (False, "s--")):
        part = [(level, current) for level, up, current in rows if up == rising]
        axes.plot([level for level, _ in part], [current for _, current in part], style,
                  markersize=3, linewidth=0.9, label="stairs up" if rising else "stairs down")
    axes.axhline(8, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(0, 9)
    axes.set_xlabel("input level (V)")
    axes.set_ylabel("settled supply current (uA)")
    axes.set_title("Supply current, IREF included, over the staircase, tt")
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    save(figure, "iq_staircase.png")


def plot_overshoot(record):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        results = [worst_step(corner, load_pf) for load_pf in LOADS_PF]
        record += [("overshoot", corner, f"{load_pf}", f"{load_pf}", f"{value:.4g}")
                   for load_pf, (value, _) in zip(LOADS_PF, results)]
        record += [("ring_mv", corner, f"{load_pf}", f"{load_pf}", f"{ring:.4g}")
                   for load_pf, (_, ring) in zip(LOADS_PF, results)]
        values = [max(value, FLOOR_PCT) for value, _ in results]
        axes.plot(LOADS_PF, values, "o-", color=f"C{index}", label=corner, markersize=4)
        # a load that holds a limit cycle has no overshoot to speak of: mark it
        unstable = [(load_pf, value) for load_pf, value, (_, ring) in
                    zip(LOADS_PF, values, results) if ring > RING_LIMIT_MV]
        if unstable:
            axes.plot([load_pf for load_pf, _ in unstable], [value for _, value in unstable],
                      "x", color="black", markersize=9)
    axes.plot([], [], "x", color="black", label="limit cycle (ring over 2 mV)")
    axes.axhline(20, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("column load (pF)")
    axes.set_ylabel("worst overshoot of a 20 mV step (%)")
    axes.set_title("Overshoot against load")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    save(figure, "overshoot_load.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)
    print(f"doc/{name}")


# RECORD

def write_record(record, revision):
    with open(RECORD, "w", newline="") as handle:
        handle.write(f"# written by doc/plots.py (make plots) at commit {revision}, from signoff sim "
                     f"runs of {CONFIG} on the configured netlists (extracted layout)\n")
        writer = csv.writer(handle)
        writer.writerow(["curve", "corner", "cload_pf", "x", "y"])
        writer.writerows(record)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("--reuse", action="store_true",
                        help="simulate only the runs that build/plots does not hold yet")
    args = parser.parse_args(argv)
    # read before the curves are written, which would mark the tree dirty
    revision = commit()

    jobs = [("model", "tt", None), ("iq", "tt", None)] + [("track", corner, None) for corner in CORNERS]
    jobs += [("steps", corner, f"cload={load_pf}p") for corner in CORNERS for load_pf in LOADS_PF]
    if args.reuse:
        jobs = [job for job in jobs if not (folder(*job) / "spec").is_dir()]
    if jobs:
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            list(pool.map(lambda job: simulate(*job), jobs))

    record = []
    plot_settling(record)
    plot_tracking(record)
    plot_staircase(record)
    plot_overshoot(record)
    write_record(record, revision)


if __name__ == "__main__":
    main()
