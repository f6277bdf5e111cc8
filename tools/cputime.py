#!/usr/bin/env python3
"""CPU time of every run under one or more signoff build folders: the analysis time of each deck
from its 'rusage time' lines, and the cpu_s figure that a command bench prints."""

import pathlib
import re
import sys

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
COMMAND = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)


def runs(root):
    """(run, seconds or None) for each deck run under root. A reset starts the count again,
    so a deck that resets between analyses prints one line after each and they are summed."""
    found = []
    for log in sorted(root.glob("**/run.log")):
        if not (log.parent / "run.sp").exists():
            continue
        times = PATTERN.findall(log.read_text(errors="replace"))
        seconds = sum(float(value) for value in times) if times else None
        found.append((str(log.parent.relative_to(root)), seconds))
    for log in sorted(root.glob("**/command.log")):
        times = COMMAND.findall(log.read_text(errors="replace"))
        seconds = float(times[-1]) if times else None
        found.append((str(log.parent.relative_to(root)), seconds))
    return found


def bench_of(run):
    parts = run.split("/")
    bench = parts[-2] if len(parts) > 1 else run
    if parts[0] == "faults":
        bench = f"{bench} (fault {parts[1]})"
    return bench


def main(argv):
    roots = [pathlib.Path(name) for name in argv[1:]] or [pathlib.Path("build/signoff/okavi")]
    table = []
    for root in roots:
        if not any(root.glob("**/run.log")) and not any(root.glob("**/command.log")):
            print(f"cputime: no run.log or command.log under {root}", file=sys.stderr)
            return 2
        table += [(root.name, run, seconds) for run, seconds in runs(root)]

    totals = {}
    untimed = 0
    print(f"{'run':70s} {'cpu_s':>8s}")
    for config, run, seconds in table:
        name = f"{config}/{run}"
        if seconds is None:
            untimed += 1
            print(f"{name:70s} {'none':>8s}")
            continue
        print(f"{name:70s} {seconds:8.1f}")
        bench = f"{config} {bench_of(run)}"
        totals[bench] = totals.get(bench, 0.0) + seconds

    for bench, seconds in sorted(totals.items()):
        print(f"total {bench:64s} {seconds:8.1f}")

    timed = [(seconds, f"{config}/{run}") for config, run, seconds in table if seconds is not None]
    if timed:
        seconds, name = max(timed)
        print(f"longest run {name} {seconds:.1f} s ({seconds / 60:.1f} min)")
    grand = sum(seconds for seconds, _ in timed)
    print(f"grand total {grand / 60:.1f} CPU-minutes over {len(timed)} runs")
    if untimed:
        print(f"{untimed} runs printed no analysis time and are not counted")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
