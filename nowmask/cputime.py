"""Prints each bench's simulation time from a signoff run folder."""

import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([\d.]+)", re.M)
COMMAND = re.compile(r"^cpu_s = ([\d.]+)", re.M)


def bench_times(spec):
    """(bench, runs, seconds) for every bench folder under spec/: ngspice's own elapsed time for decks (one
    thread; the last report of a log, since each report counts from the start), the command's CPU time of
    its ngspice children for command benches."""
    rows = []
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        runs, seconds = 0, 0.0
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            command = folder / "command.log"
            if command.exists():
                found = COMMAND.findall(command.read_text(errors="replace"))
            else:
                log = folder / "run.log"
                found = ELAPSED.findall(log.read_text(errors="replace")) if log.exists() else []
            runs += 1
            if not found:
                raise ValueError(f"{folder}: no time found in its log")
            seconds += float(found[-1])
        rows.append((bench.name, runs, seconds))
    return rows


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"no bench runs under {spec}")
    print(f"{'bench':<12} {'runs':>5} {'CPU s':>9}")
    total = 0.0
    for bench, runs, seconds in bench_times(spec):
        print(f"{bench:<12} {runs:>5} {seconds:>9.1f}")
        total += seconds
    print(f"{'all':<12} {'':>5} {total:>9.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/nowmask")
