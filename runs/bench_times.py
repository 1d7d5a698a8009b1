import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def seconds(start: Path, end: Path) -> float:
    if not start.exists() or not end.exists():
        raise SystemExit(f"bench_times: {start.parent} has no {start.name} or {end.name}")
    return end.stat().st_mtime - start.stat().st_mtime


def main():
    parser = argparse.ArgumentParser(description="Wall time of every bench run of a signoff run")
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/wisp_column/spec"))
    parser.add_argument("--out", default=str(ROOT / "runs/bench_times.csv"))
    args = parser.parse_args()

    spec = Path(args.spec)
    runs = sorted(path.parent for path in spec.glob("*/*/run.log"))
    if not runs:
        raise SystemExit(f"bench_times: no bench run under {spec}")

    lines = ["# written by runs/bench_times.py (make times) from the run folders of the last whole",
             "# signoff run: simulation from run.log.cmd to run.log, post script from post.log.cmd to post.log",
             "bench,run,simulation_s,post_s"]
    totals = {}
    for run in runs:
        simulation = seconds(run / "run.log.cmd", run / "run.log")
        post = seconds(run / "post.log.cmd", run / "post.log") if (run / "post.log.cmd").exists() else 0.0
        lines.append(f"{run.parent.name},{run.name},{simulation:.1f},{post:.1f}")
        totals[run.parent.name] = totals.get(run.parent.name, 0.0) + simulation + post
    for bench, total in sorted(totals.items()):
        lines.append(f"{bench},all,{total:.1f},")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[3:]))


if __name__ == "__main__":
    sys.exit(main())
