"""Prints each bench's simulation time from signoff run folders, planted faults included, against the budget."""

import argparse
import re
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([\d.]+)", re.M)
COMMAND = re.compile(r"^cpu_s = ([\d.]+)", re.M)
BUDGET_MIN = 120  # CPU-minutes of simulation for the whole CI run, planted faults included
NOT_SIMULATION = {"flow"}  # place, route and timing in OpenROAD, printed but not counted


def bench_times(spec, untimed):
    """(bench, runs, seconds) for every bench folder under spec/: ngspice's own elapsed time for decks (one
    thread; the last report of a log, since each report counts from the start), the command's CPU time of
    its ngspice children for command benches. Run folders whose log holds no time go on `untimed`."""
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
                untimed.append(folder)
                continue
            seconds += float(found[-1])
        rows.append((bench.name, runs, seconds))
    return rows


def run_times(folder, untimed):
    """Rows of one configuration's run: its benches, then each planted fault's reruns as one row."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no bench runs under {spec}")
    rows = bench_times(spec, untimed)
    faults = folder / "faults"
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
        reruns = fault / "run" / "spec"
        if reruns.is_dir():
            found = bench_times(reruns, untimed)
            rows.append((f"fault {fault.name}", sum(r[1] for r in found), sum(r[2] for r in found)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", default=["build/signoff/nowmask"])
    parser.add_argument("--budget", action="store_true", help=f"exit 1 above {BUDGET_MIN} CPU-minutes in all")
    args = parser.parse_args(argv)
    total = other = 0.0
    untimed = []
    for folder in args.folders:
        print(f"{Path(folder).name}")
        print(f"  {'bench':<28} {'runs':>5} {'CPU s':>9}")
        for bench, runs, seconds in run_times(folder, untimed):
            if bench in NOT_SIMULATION:
                print(f"  {bench:<28} {runs:>5} {seconds:>9.1f}  not simulation")
                other += seconds
                continue
            print(f"  {bench:<28} {runs:>5} {seconds:>9.1f}")
            total += seconds
    print(f"not simulation: {other:.1f} CPU s")
    print(f"simulation in all: {total:.1f} CPU s, {total / 60:.1f} of the {BUDGET_MIN} CPU-minutes of the budget")
    if untimed:
        for folder in untimed:
            print(f"no time found in the log of {folder}")
        print(f"{len(untimed)} runs without a time: the sum above leaves them out, so the budget is not measured")
        return 1
    if args.budget and total > BUDGET_MIN * 60:
        print(f"over the budget of {BUDGET_MIN} CPU-minutes")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
