"""Wall time of every bench run that signoff left under build/signoff, from its files' modification times.

Each run is one single-threaded ngspice process (and its post script), so on a machine that runs no more jobs
than it has cores the wall time of a run is its CPU time.
"""
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    files = [path for path in folder.iterdir() if path.is_file()]
    deck = folder / "run.sp"
    if not deck.is_file():
        raise ValueError(f"{folder} holds no run.sp")
    return max(path.stat().st_mtime for path in files) - deck.stat().st_mtime


def collect(root):
    runs = sorted(Path(root).glob("*/spec/*/*/run.sp"))
    if not runs:
        raise ValueError(f"no bench run under {root}")
    table = []
    for deck in runs:
        folder = deck.parent
        config, bench, run = folder.parts[-4], folder.parts[-2], folder.parts[-1]
        table.append((config, bench, run, run_seconds(folder)))
    return table


def report(table):
    lines = [f"{'config':<10} {'bench':<12} {'run':<18} {'seconds':>8}"]
    totals = defaultdict(float)
    for config, bench, run, seconds in table:
        lines.append(f"{config:<10} {bench:<12} {run:<18} {seconds:8.0f}")
        totals[(config, bench)] += seconds
    lines.append("")
    lines.append(f"{'config':<10} {'bench':<12} {'runs':>5} {'minutes':>8}")
    for (config, bench), seconds in sorted(totals.items(), key=lambda item: -item[1]):
        count = sum(1 for row in table if row[:2] == (config, bench))
        lines.append(f"{config:<10} {bench:<12} {count:5d} {seconds / 60:8.1f}")
    lines.append(f"{'all':<10} {'':<12} {len(table):5d} {sum(totals.values()) / 60:8.1f}")
    return "\n".join(lines)


def main(argv):
    root = argv[1] if len(argv) > 1 else "build/signoff"
    try:
        print(report(collect(root)))
    except (OSError, ValueError) as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
