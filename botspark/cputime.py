"""Simulation time of each bench in a signoff run folder, from its log file times.

Every ngspice run is single-threaded, so the time between a run's command file and the
end of its log is its CPU time, give or take the machine's load. Command benches (the
model, the trim search, the logic and the flow) count the same way, from command.log; the
flow runs on two cores, so its figure is half its CPU time.
"""

import sys
from pathlib import Path


def bench_seconds(spec):
    """Seconds per bench, summed over its corners, rates and samples."""
    totals = {}
    commands = sorted(spec.glob("*/*/run.log.cmd")) + sorted(spec.glob("*/*/command.log.cmd"))
    for command in commands:
        log = command.with_name(command.name.removesuffix(".cmd"))
        if not log.is_file():
            raise ValueError(f"{command.parent}: the run has no log")
        bench = command.parent.parent.name
        totals.setdefault(bench, [0.0, 0])
        totals[bench][0] += log.stat().st_mtime - command.stat().st_mtime
        totals[bench][1] += 1
    return totals


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    spec = Path(argv[0] if argv else "build/signoff/botspark/spec")
    try:
        totals = bench_seconds(spec)
    except ValueError as err:
        print(f"cputime: {err}", file=sys.stderr)
        return 1
    if not totals:
        print(f"cputime: no runs under {spec}", file=sys.stderr)
        return 1
    print("| Bench | Runs | CPU minutes |")
    print("|---|---|---|")
    for bench, (seconds, runs) in totals.items():
        print(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | {sum(runs for _, runs in totals.values())} | {sum(s for s, _ in totals.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
