"""make typ: the pattern bench's reads at one corner as a table, from its run folder."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .decks import pattern_program

MEASURE = re.compile(r"^(dout|err)_c(\d+)\s*=(.*)$")
COUNT = re.compile(r"^(bit_errors|err_flags)\s*=(.*)$")
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Read:
    cycle: int
    word: int
    written: int
    dout: float
    err: float
    half: float

    @property
    def value(self):
        return int(self.dout > self.half)

    @property
    def wrong(self):
        # as the deck judges it, a 1 under half the supply or a 0 above it
        return self.dout < self.half if self.written else self.dout > self.half

    @property
    def flagged(self):
        return self.err > self.half


def number(text, name, path):
    try:
        value = float(text.strip())
    except ValueError:
        raise ValueError(f"{path}: {name} is not a number ('{text.strip()}')") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is {value}")
    return value


def measures(log):
    """Every dout_cN and err_cN of the log, and the deck's bit_errors and err_flags."""
    log = Path(log)
    if not log.exists():
        raise FileNotFoundError(f"no pattern log {log}: run the pattern bench first")
    levels, counts = {}, {}
    for line in log.read_text(errors="replace").split("\n"):
        match = MEASURE.match(line)
        if match:
            key = (match[1], int(match[2]))
            name = f"{match[1]}_c{match[2]}"
            if key in levels:
                raise ValueError(f"{log}: {name} appears twice")
            levels[key] = number(match[3], name, log)
            continue
        match = COUNT.match(line)
        if match:
            counts[match[1]] = number(match[2], match[1], log)
    return levels, counts


def supply(deck):
    """VDD of the run: the vdd parameter that the deck's supply and its half-supply test take."""
    deck = Path(deck)
    if not deck.exists():
        raise FileNotFoundError(f"no deck {deck} beside the pattern log")
    for line in deck.read_text(errors="replace").split("\n"):
        match = SUPPLY.match(line)
        if match:
            return number(match[1], "vdd", deck)
    raise ValueError(f"{deck}: no .param vdd line")


def reads(log, vdd):
    """The 32 reads of the pattern program, with the bit written to each word and DOUT and ERR from the log."""
    cycles, expected, _ = pattern_program()
    levels, counts = measures(log)
    unknown = sorted(f"{kind}_c{cycle}" for kind, cycle in levels if cycle not in expected)
    if unknown:
        raise ValueError(f"{log}: not a read of the pattern program: {', '.join(unknown)}")
    table = []
    for cycle, bit in expected.items():
        for kind in ("dout", "err"):
            if (kind, cycle) not in levels:
                raise ValueError(f"{log}: no {kind}_c{cycle}, the read of word {cycles[cycle].row} in cycle {cycle}")
        table.append(Read(cycle, cycles[cycle].row, bit, levels["dout", cycle], levels["err", cycle], vdd / 2))

    # The deck counts its own errors. A different count means that this reading and the log disagree.
    for name, found in (("bit_errors", sum(read.wrong for read in table)),
                        ("err_flags", sum(read.flagged for read in table))):
        if name not in counts:
            raise ValueError(f"{log}: no {name} line, so the run did not finish")
        if counts[name] != found:
            raise ValueError(f"{log}: the deck counts {name} = {counts[name]:g}, the reads give {found}")
    return table


def render(table, vdd, where):
    lines = [f"pattern bench at {where}, VDD {vdd:g} V: the simulated column's bit of each word, "
             f"read as 1 where DOUT is above {vdd / 2:.3f} V",
             f"{'n':>4} {'cycle':>5} {'word':>4} {'written':>7} {'DOUT (V)':>9} {'ERR (V)':>8} {'read':>4}  result"]
    for position, read in enumerate(table, start=1):
        lines.append(f"{position:>4} {read.cycle:>5} {read.word:>4} {read.written:>7} {read.dout:>9.3f} "
                     f"{read.err:>8.3f} {read.value:>4}  {'wrong' if read.wrong else 'right'}")
    wrong = sum(read.wrong for read in table)
    flagged = sum(read.flagged for read in table)
    lines.append(f"{len(table)} reads, {wrong} wrong, {flagged} with ERR high")
    return "\n".join(lines)


def main(folder):
    folder = Path(folder)
    log = folder / "run.log"
    try:
        if not log.exists():
            raise FileNotFoundError(f"no pattern log {log}: run the pattern bench first")
        vdd = supply(folder / "run.sp")
        table = reads(log, vdd)
    except (FileNotFoundError, ValueError) as error:
        raise SystemExit(f"make typ: {error}") from None
    print(render(table, vdd, folder.name))
    if any(read.wrong for read in table):
        raise SystemExit(1)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m nowmask.typ PATTERN_RUN_FOLDER")
    main(sys.argv[1])
