"""CPU time of each bench of a signoff run, read from its run folders."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# the line for all of the CI that is not a bench run
OTHER = "rest of the CI"

# CPU-minutes that one CI run may spend in each bench, over all of its runs (README, section CI)
BUDGET_MINUTES = {
    "ac": 2,
    "headroom": 0.5,
    "levels": 28,
    "model": 11,
    "model (faults)": 10,
    "no_logic_supply": 2,
    "pam4": 14.5,
    "power": 0.5,
    "psrr": 12.5,
    "seq_bench": 1.5,
    "seq_bench (faults)": 1.5,
    "seq_flow": 2,
    "seq_reset": 0.5,
    "startup": 8,
    "startup (faults)": 7.5,
    "swing": 3.5,
    "testmode": 8,
    "vce": 34,
    "core_vce": 7,
    OTHER: 3,
}

# signoff writes a run's command line before it starts the run: a deck's, or a command bench's
MARKERS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    """Seconds from a run's command line to the last file that the run wrote."""
    start = min((Path(folder) / marker).stat().st_mtime for marker in MARKERS if (Path(folder) / marker).exists())
    end = max(path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file())
    return end - start


def bench_of(folder):
    """Bench of a run folder (spec/BENCH/RUN), marked when a fault's copy ran it, or None for other folders."""
    parts = Path(folder).parts
    if len(parts) < 3 or parts[-3] != "spec":
        return None
    return f"{parts[-2]} (faults)" if "faults" in parts else parts[-2]


def bench_times(roots):
    """Runs and seconds of each bench in the run folders under roots."""
    found = defaultdict(lambda: [0, 0.0])
    folders = {marker.parent for root in roots for name in MARKERS for marker in Path(root).rglob(name)}
    for folder in sorted(folders):
        bench = bench_of(folder)
        if bench is None:
            continue
        found[bench][0] += 1
        found[bench][1] += run_seconds(folder)
    return {bench: tuple(entry) for bench, entry in found.items()}


def table(times, budgets, cpu_minutes=None):
    """Lines of the report: each bench with its runs, CPU-minutes and budget, then the rest of the CI and the totals."""
    lines = [f"{'bench':<20} {'runs':>5} {'CPU-min':>8} {'budget':>7}"]
    for bench in sorted((set(times) | set(budgets)) - {OTHER}):
        runs, seconds = times.get(bench, (0, 0.0))
        budget = f"{budgets[bench]:g}" if bench in budgets else "none"
        lines.append(f"{bench:<20} {runs:>5} {seconds / 60:>8.1f} {budget:>7}")
    runs = sum(runs for runs, _ in times.values())
    minutes = sum(seconds for _, seconds in times.values()) / 60
    if cpu_minutes is not None:
        budget = f"{budgets[OTHER]:g}" if OTHER in budgets else "none"
        lines.append(f"{OTHER:<20} {'':>5} {cpu_minutes - minutes:>8.1f} {budget:>7}")
        minutes = cpu_minutes
    lines.append(f"{'total':<20} {runs:>5} {minutes:>8.1f} {sum(budgets.values()):>7g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="output folders of signoff runs, such as build/signoff/eam_driver")
    parser.add_argument("--cpu-minutes", type=float, help="CPU time of the whole CI run, which adds a line for the rest")
    args = parser.parse_args(argv)
    missing = [root for root in args.roots if not Path(root).is_dir()]
    if missing:
        print(f"error: no folder {', '.join(missing)}", file=sys.stderr)
        return 1
    times = bench_times(args.roots)
    if not times:
        print(f"error: no run folders under {', '.join(args.roots)}", file=sys.stderr)
        return 1
    print(f"run_times: {sum(runs for runs, _ in times.values())} runs under {', '.join(args.roots)}")
    print("\n".join(table(times, BUDGET_MINUTES, args.cpu_minutes)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
