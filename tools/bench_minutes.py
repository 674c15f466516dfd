#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench_minutes.py  CPU minutes of every bench run of a sign-off
# ------------------------------------------------------------------------------
import re
import sys
from collections import defaultdict
from pathlib import Path

COMMAND_MINUTES = re.compile(r"^cpu_minutes\s*=\s*([-+0-9.eE]+)\s*$", re.M)
DECK_SECONDS = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([-+0-9.eE]+)", re.M)


def run_minutes(folder):
    """CPU minutes of one run folder: the command bench's own figure, else ngspice's analysis time."""
    command = folder / "command.log"
    if command.is_file():
        found = COMMAND_MINUTES.findall(command.read_text(errors="replace"))
        return float(found[-1]) if found else None
    deck = folder / "run.log"
    if deck.is_file():
        found = DECK_SECONDS.findall(deck.read_text(errors="replace"))
        return sum(float(value) for value in found) / 60 if found else None
    return None


def collect(top):
    """{(bench, run): minutes or None} for every run folder below top/**/spec/BENCH/RUN."""
    found = {}
    for spec in sorted(Path(top).rglob("spec")):
        if not spec.is_dir():
            continue
        prefix = spec.parent.relative_to(top)
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                where = str(prefix / run.name) if str(prefix) != "." else run.name
                found[(bench.name, where)] = run_minutes(run)
    return found


def main():
    top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/neetick")
    if not top.is_dir():
        print(f"bench_minutes: no sign-off folder {top}", file=sys.stderr)
        return 1
    runs = collect(top)
    if not runs:
        print(f"bench_minutes: no bench runs below {top}", file=sys.stderr)
        return 1
    totals = defaultdict(float)
    unread = []
    for (bench, where), minutes in runs.items():
        if minutes is None:
            unread.append(f"{bench} {where}")
            print(f"{bench:<14} {where:<48} unread")
            continue
        totals[bench] += minutes
        print(f"{bench:<14} {where:<48} {minutes:8.2f}")
    print("-" * 72)
    for bench, minutes in sorted(totals.items()):
        print(f"{bench:<14} {'all runs':<48} {minutes:8.2f}")
    print(f"{'total':<14} {'':<48} {sum(totals.values()):8.2f}")
    if unread:
        print(f"bench_minutes: {len(unread)} runs give no CPU time: {', '.join(unread)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
