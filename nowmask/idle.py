"""The port with its idle rows merged, for runs that treat rows 2 to 14 alike."""

import re

from .program import written_rows
from .supplies import subcircuit

IDLE_ROWS = tuple(range(2, 15))  # the far cells between colcore's two cells and the critical row
FIRST = IDLE_ROWS[0]
COUNT = len(IDLE_ROWS)
ROW_NET = re.compile(r"^(wwl|rwl)(\d+)$", re.I)
KIT_MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)


def alike(cycles, stored):
    """Whether a program keeps the idle rows identical: none is read, a write takes all of them or none, and
    all hold the same bit at the start."""
    if len({stored[row] for row in IDLE_ROWS}) != 1:
        return False
    for cycle in cycles:
        if cycle.row in IDLE_ROWS:
            return False
        if cycle.write:
            touched = set(written_rows(cycle.write)) & set(IDLE_ROWS)
            if touched and touched != set(IDLE_ROWS):
                return False
    return True


# NETLIST LINES
def _code(line):
    return line.split(";")[0].split("$")[0].strip()


def _elements(lines):
    return [line for line in lines[1:-1] if _code(line) and not _code(line).startswith(("*", "."))]


def _ports(lines):
    return _code(lines[0]).split()[2:]


def _times(line, count):
    """An element line for `count` copies in parallel: a kit MOS or a capacitor with its m scaled."""
    code, _, comment = line.partition(";")
    words = code.split()
    kind = words[0][0].lower()
    mos = kind == "x" and len(words) > 5 and KIT_MOS.match(words[5])
    if not (mos or kind == "c" and len(words) >= 4):
        raise ValueError(f"cannot merge '{code.strip()}'")
    found = [index for index, word in enumerate(words) if word.lower().startswith("m=")]
    if len(found) > 1:
        raise ValueError(f"two multipliers in '{code.strip()}'")
    if found:
        words[found[0]] = f"m={int(words[found[0]][2:]) * count}"
    else:
        words.append(f"m={count}")
    return " ".join(words) + (f" ;{comment}" if comment else "")


# DECODER
def _split_row(row):
    """The row's NAND of the predecoded lines and the devices that load its output (the front), and every
    device but the NAND with that output tied to VDD, its level in an unselected row (the tail)."""
    elements = _elements(row)
    ports = set(_ports(row))
    if not {"PRE_LOW", "PRE_HIGH", "RWL", "CLK", "CLKB", "VDD", "VSS"} <= ports:
        raise ValueError(f"decoder_row has ports {sorted(ports)}")
    nets = [_code(line).split()[1:5] for line in elements]
    for line in elements:
        words = _code(line).split()
        if len(words) < 6 or not KIT_MOS.match(words[5]):
            raise ValueError(f"decoder_row: '{_code(line)}' is not a kit MOS")
    nand = [index for index, pins in enumerate(nets) if {"PRE_LOW", "PRE_HIGH"} & set(pins)]
    inside = {net for index in nand for net in nets[index]} - {"PRE_LOW", "PRE_HIGH", "VDD", "VSS"}
    rest = [index for index in range(len(elements)) if index not in nand]
    outputs = {net for net in inside if any(net in nets[index] for index in rest)}
    if len(outputs) != 1:
        raise ValueError(f"decoder_row: the predecoded NAND reaches the rest through {sorted(outputs) or 'nothing'}")
    output = outputs.pop()
    loads = [index for index in rest if nets[index][1] == output]
    if any(output in nets[index][:1] + nets[index][2:] for index in rest):
        raise ValueError(f"decoder_row: {output} drives more than gates")
    front = [elements[index] for index in nand + loads]
    tail = [re.sub(rf"(?<=\s){re.escape(output)}(?=\s)", "VDD", elements[index]) for index in rest]
    return front, tail


def _idle_decoder(decoder, row_ports):
    pins_of = {}
    body = []
    for line in decoder[1:-1]:
        words = _code(line).split()
        if words and words[-1].lower() == "decoder_row":
            pins = dict(zip(row_ports, words[1:-1]))
            index = ROW_NET.match(pins["RWL"])
            if index and int(index[2]) in IDLE_ROWS:
                pins_of[int(index[2])] = pins
                body.append(f"xfront{index[2]} {pins['PRE_LOW']} {pins['PRE_HIGH']} {pins['VDD']} {pins['VSS']} decoder_row_front")
                continue
        body.append(line)
    if sorted(pins_of) != list(IDLE_ROWS):
        raise ValueError(f"decoder: idle rows found {sorted(pins_of)}")
    shared = {(pins["CLK"], pins["CLKB"], pins["VDD"], pins["VSS"]) for pins in pins_of.values()}
    if len(shared) != 1:
        raise ValueError("decoder: the idle rows do not share their clocks and supplies")
    clk, clkb, vdd, vss = shared.pop()
    rwl = pins_of[FIRST]["RWL"]
    body.append(f"xrow{FIRST} {clk} {clkb} {rwl} {vdd} {vss} decoder_row_idle")
    head = _code(decoder[0]).split()
    return [" ".join([".subckt", "decoder_idle", *head[2:]]), *body, ".ends decoder_idle"]


# FAR CELLS
def _idle_array(array, cell):
    groups, body = {}, []
    for line in array[1:-1]:
        words = _code(line).split()
        rows = {int(match[2]) for match in map(ROW_NET.match, words[1:]) if match}
        idle = rows & set(IDLE_ROWS)
        if not idle:
            body.append(line)
            continue
        if len(idle) > 1:
            raise ValueError(f"array: '{_code(line)}' joins two idle rows")
        row = idle.pop()
        pattern = re.sub(rf"(?<=[A-Za-z]){row}(?=\s|$)", "#", _code(line))
        groups.setdefault(row, []).append(pattern)
        if row == FIRST:
            body.append(line)
    if sorted(groups) != list(IDLE_ROWS) or len({tuple(sorted(lines)) for lines in groups.values()}) != 1:
        raise ValueError("array: the idle rows are not drawn alike")
    merged = []
    for line in body:
        words = _code(line).split()
        if any(ROW_NET.match(word) and int(ROW_NET.match(word)[2]) == FIRST for word in words[1:]):
            line = line.replace(" cell8t", f" {cell}") if words[-1].lower() == "cell8t" else _times(line, COUNT)
        merged.append(line)
    return [_code(array[0]).replace(".subckt array", ".subckt array_idle", 1), *merged, ".ends array_idle"]


def _idle_cell(cell):
    head = _code(cell[0]).replace(".subckt cell8t", ".subckt cell8t_idle", 1)
    return [head, *[_times(line, COUNT) for line in _elements(cell)], ".ends cell8t_idle"]


def _stacked_cell(cell):
    """The merged cell with its storage loop and write port COUNT times as wide and a read stack of its own
    for each idle row, so that every stack keeps its own mismatch. The loop holds its node at a rail, so
    the stacks see what they would see in cells of their own."""
    elements = _elements(cell)
    nets = [_code(line).split()[1:5] for line in elements]
    reads = [index for index, pins in enumerate(nets) if {"RBL", "RWL"} & set(pins)]
    inside = {net for index in reads for net in nets[index]} - {"RBL", "RWL", "VDD", "VSS"}
    reads += [index for index, pins in enumerate(nets) if index not in reads and inside & {pins[0], pins[2]}]
    stack = {net for index in reads for net in nets[index]} - {"RBL", "RWL", "VDD", "VSS"}
    storage = [index for index in range(len(elements)) if index not in reads]
    shared = stack & {net for index in storage for net in nets[index]}
    if not reads or len(shared) != 1 or any(shared & {nets[index][0], nets[index][2]} for index in reads):
        raise ValueError("cell8t: the read stack does not hang off one storage node by its gate")
    own = stack - shared
    body = [_times(elements[index], COUNT) for index in storage]
    for copy in range(1, COUNT + 1):
        for index in reads:
            words = _code(elements[index]).split()
            words = [f"{words[0]}_{copy}"] + [f"{net}_{copy}" if net in own else net for net in words[1:5]] + words[5:]
            body.append(" ".join(words))
    head = _code(cell[0]).replace(".subckt cell8t", ".subckt cell8t_stacks", 1)
    return [head, *body, ".ends cell8t_stacks"]


# TOP
def _idle_top(top):
    lines = [_code(top[0]).replace(".subckt nowmask", ".subckt nowmask_idle", 1)]
    for line in top[1:-1]:
        words = _code(line).split()
        if words and words[-1].lower() in ("decoder", "array"):
            merged = [f"{match[1]}{FIRST}" if match and int(match[2]) in IDLE_ROWS and match[1].lower() == "rwl" else word
                      for word, match in zip(words, map(ROW_NET.match, words))]
            merged[-1] += "_idle"
            line = " ".join(merged)
        lines.append(line)
    return lines + [".ends nowmask_idle"]


def port(netlist, array, top, stacks=False):
    """Subcircuits of nowmask_idle: rows 2 to 14 of the decoder keep their own NAND fronts, so every
    predecoded line keeps its load, and share one latch, select and driver with each device COUNT times as
    wide. Their far cells and wordline loads merge the same way, with a read stack of its own for each row
    where stacks is set (mismatch runs). Exact for a program that treats the idle rows alike (alike),
    given the same wiring in every idle row, which is checked."""
    row = subcircuit(netlist, "decoder_row")
    decoder = subcircuit(netlist, "decoder")
    front, tail = _split_row(row)
    parts = [
        "* IDLE ROWS MERGED",
        ".subckt decoder_row_front PRE_LOW PRE_HIGH VDD VSS", *front, ".ends decoder_row_front",
        ".subckt decoder_row_idle CLK CLKB RWL VDD VSS", *[_times(line, COUNT) for line in tail], ".ends decoder_row_idle",
        *_idle_decoder(decoder, _ports(row)),
        far_cells(netlist, array, stacks),
        *_idle_top(subcircuit(top, "nowmask")),
    ]
    return "\n".join(parts) + "\n"


def far_cells(netlist, array, stacks=False):
    """Subcircuit array_idle, with the far cells of rows 2 to 14 as one cell COUNT times as wide (or its
    storage so, with a read stack for each row), for runs that hold the same bit in all of them and never
    select or write one alone."""
    cell = subcircuit(netlist, "cell8t")
    far = subcircuit(array, "array")
    merged = _stacked_cell(cell) if stacks else _idle_cell(cell)
    return "\n".join([*merged, *_idle_array(far, merged[0].split()[1])]) + "\n"
