"""The model's timing-fault, false-error and missed-detection rates against the clock period at one corner."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import rates
from .bench import project_kit
from .parameters import FILE_NAME, load

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/nowmask.toml"
CORNERS = {"slow": "ss_0p90V_m40C", "typical": "tt_1p20V_27C", "fast": "ff_1p32V_125C"}
SUPPLY_V = (0.9, 1.32)  # the specification's range
DEFAULT_STEP_NS = 0.5
MAX_PERIODS = 1000
MAX_TRIALS = 10_000_000
TIME = re.compile(r"^\s*((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)\s*(n|ns|p|ps)?\s*$", re.I)


class UsageError(ValueError):
    pass


# ARGUMENTS
def parse_time(text):
    """A time in ns; a plain number is in ns, and n, ns, p and ps suffixes are taken."""
    match = TIME.match(text)
    if not match:
        raise UsageError(f"'{text}' is not a time such as 3n or 2500p")
    value = float(match.group(1)) / (1000 if (match.group(2) or "n").lower().startswith("p") else 1)
    if not value > 0 or not math.isfinite(value):
        raise UsageError(f"'{text}' is not a positive time")
    return value


def parse_periods(text):
    """START:STOP, START:STOP:STEP (both ends included, STEP defaults to 0.5 ns) or a comma-separated list."""
    text = (text or "").strip()
    if not text:
        raise UsageError("no periods given (PERIODS=3n:12n)")
    if ":" in text:
        parts = text.split(":")
        if len(parts) not in (2, 3):
            raise UsageError(f"period range '{text}' is not START:STOP or START:STOP:STEP")
        start, stop = parse_time(parts[0]), parse_time(parts[1])
        step = parse_time(parts[2]) if len(parts) == 3 else DEFAULT_STEP_NS
        if not stop > start:
            raise UsageError(f"period range '{text}' does not rise")
        count = math.floor((stop - start) / step + 1e-9) + 1
        if count > MAX_PERIODS:
            raise UsageError(f"period range '{text}' holds {count} periods, more than {MAX_PERIODS}")
        return start + step * np.arange(count)
    periods = np.array([parse_time(part) for part in text.split(",")])
    if len(periods) > MAX_PERIODS:
        raise UsageError(f"{len(periods)} periods, more than {MAX_PERIODS}")
    return periods


def parse_trials(text):
    text = (text or "").strip()
    if not re.fullmatch(r"\d+", text) or not 0 < int(text) <= MAX_TRIALS:
        raise UsageError(f"trial count '{text}' is not a whole number from 1 to {MAX_TRIALS}")
    return int(text)


def parse_corner(name):
    if name not in CORNERS:
        raise UsageError(f"unknown corner '{name}'; one of: {', '.join(f'{k} ({v})' for k, v in CORNERS.items())}")
    return CORNERS[name]


def parse_vdd(text):
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        raise UsageError(f"supply '{text}' is not a number of volts") from None
    if not SUPPLY_V[0] <= vdd <= SUPPLY_V[1]:
        raise UsageError(f"supply {vdd} V lies outside {SUPPLY_V[0]} to {SUPPLY_V[1]} V")
    return vdd


def check_kit(kit, project):
    if kit and kit != project:
        raise UsageError(f"kit '{kit}' is not this project's kit ({project})")
    return project


def arguments(argv):
    parser = argparse.ArgumentParser(prog="make sweep", description=__doc__)
    parser.add_argument("--corner", default="")
    parser.add_argument("--vdd", default="")
    parser.add_argument("--periods", default="")
    parser.add_argument("--trials", default="")
    parser.add_argument("--kit", default="")
    parser.add_argument("--out", default="", help="run folder, by default under build/sweep")
    parser.add_argument("--parameters", default="", help="a parameter file from an earlier model run")
    parser.add_argument("--check-only", action="store_true", help="check the arguments and stop")
    options = parser.parse_args(argv)
    settings = {
        "corner": parse_corner(options.corner),
        "vdd": parse_vdd(options.vdd),
        "periods": parse_periods(options.periods),
        "trials": parse_trials(options.trials),
        "kit": check_kit(options.kit, project_kit()),
    }
    settings["out"] = Path(options.out) if options.out else \
        ROOT / "build/sweep" / f"{settings['corner']}_{settings['vdd']:.3f}V"
    settings["parameters"] = Path(options.parameters) if options.parameters else None
    settings["check_only"] = options.check_only
    return settings


# BLOCK RUNS
def block_runs(corner, vdd, out):
    """The model bench at the corner and supply; returns its parameter file."""
    # signoff keeps its run folder to itself, so its log goes beside it
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.with_name(out.name + ".log")
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--at", f"vdd={vdd:g}", "--out", str(out)]
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                              env={**os.environ, "NOWMASK_MODEL_RATES": "1"})
    found = sorted(out.glob(f"spec/model/*/{FILE_NAME}"))
    if done.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"{' '.join(command)} gave no parameter file (exit {done.returncode}, see {log})")
    return found[0]


# TABLE
def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def table(parameters, conditions, periods, trials, source):
    i_cell, v_trip = rates.draws(parameters, trials, rates.SEED)
    result = rates.rates(parameters, periods, i_cell, v_trip)
    lines = [
        f"model sweep at {conditions['corner']}, {conditions['vdd']:g} V, {conditions['temp']:g} C, kit {conditions['kit']}",
        f"parameters from {shown(source)}",
        f"{trials} trials, seed {rates.SEED}; rates are shares of the trials",
        "",
        f"{'period_ns':>10} {'timing_faults':>14} {'false_errors':>13} {'missed_detections':>18}",
    ]
    for period, tf, fe, md in zip(result.period_ns, result.timing_faults, result.false_errors, result.missed_detections):
        lines.append(f"{period:>10.4f} {tf:>14.6f} {fe:>13.6f} {md:>18.6f}")
    return "\n".join(lines)


def main(argv=None):
    try:
        settings = arguments(sys.argv[1:] if argv is None else argv)
        if settings["check_only"]:
            return 0
        source = settings["parameters"] or block_runs(settings["corner"], settings["vdd"], settings["out"])
        parameters, conditions = load(source)
        if conditions["corner"] != settings["corner"] or not math.isclose(conditions["vdd"], settings["vdd"]):
            raise UsageError(f"{source} was measured at {conditions['corner']} and {conditions['vdd']} V, not at "
                             f"{settings['corner']} and {settings['vdd']} V")
        if conditions["kit"] != settings["kit"]:
            raise UsageError(f"{source} was measured with kit {conditions['kit']}, not {settings['kit']}")
        text = table(parameters, conditions, settings["periods"], settings["trials"], source)
    except (ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"make sweep: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
