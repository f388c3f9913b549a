"""Writes the plain ngspice decks whose stimulus is long: pattern, access and power."""

import sys
from pathlib import Path

from .program import edges, idle, read, stimulus
from .spice import (CRITICAL_ROW, ONE_ROW, ROOT, ROWS, STORE_NOT_DISCHARGED, detection_states, drivers,
                    initial_conditions, top_instance)
from .supplies import own_supplies

PERIOD_NS = 10.0  # 100 MHz
LOW_HALF_NS = 0.22  # precharge bench: CLK source edge; at the port's pin the low half is then at most 0.3 of
                    # the fault-free period at every corner (0.30 ns at ff against 0.3 x 1.04 ns)
VDD = "{vdd}"


def _title(name):
    return f"nowmask {name} bench (written by python3 -m nowmask.decks; edit the generator, not this file)"


LEVELS = (".include ../spice/array.sp", ".include ../spice/colcore.sp", ".include ../spice/nowmask.sp")


def _body(cycles, stored, writes=False, supply="vdd", supply_source="Vdd vdd 0 {vdd}", state=None, max_step="500p",
          levels=LEVELS, port=None):
    """Includes, sources, drivers, the port and its start state (by default the detection state)."""
    sources, timing = stimulus(cycles, VDD)
    parts = [
        *levels,
        "",
        "* SUPPLY AND STIMULUS",
        supply_source,
        sources,
        drivers(writes),
        "",
        "* PORT",
        port or top_instance(writes, supply),
        state or initial_conditions(stored, "vdd"),
        "",
        f".tran 10p {timing.end_ns:.4f}n 0 {max_step} uic",
    ]
    return "\n".join(parts), timing


def pattern_program():
    """Checkerboard written and read back, then its inverse, all at 100 MHz: the cycles, the bit expected
    at each read (keyed by its cycle) and the bit each row starts with. The bench's write port takes the
    even rows in one cycle and the odd rows in the next, as the power-up run writes fifteen rows at once."""
    checker = [row % 2 for row in range(ROWS)]
    inverse = [1 - bit for bit in checker]
    halves = (tuple(range(0, ROWS, 2)), tuple(range(1, ROWS, 2)))
    cycles, expected = [], {}
    for bits in (checker, inverse):
        cycles += [idle(PERIOD_NS, write=(rows, bits[rows[0]])) for rows in halves]
        expected.update({len(cycles) + row: bits[row] for row in range(ROWS)})
        cycles += [read(PERIOD_NS, row) for row in range(ROWS)]

    # Every cell starts opposite to what is written first, so each write must flip it.
    start = {row: inverse[row] for row in range(ROWS)}
    return cycles, expected, start


def pattern():
    """Checkerboard written and read back, then its inverse, all at 100 MHz."""
    cycles, expected, start = pattern_program()

    # The bench's clock buffer stopped the run at tt with 'timestep too small' 532 ns in with steps of up to
    # 500 ps, and 512 ns in with 300 ps. Steps of at most 200 ps get past it at every corner and take about
    # 9% less CPU than 100 ps. A plain deck has no retry, so this one limit must hold at all five corners.
    body, timing = _body(cycles, start, writes=True, max_step="200p")
    control = [".control", "save v(dout) v(err) v(vdd)", "run", "rusage all", "let half = v(vdd)[0]/2"]
    wrong, flagged = [], []
    for index, bit in expected.items():
        control.append(f"meas tran dout_c{index} find v(dout) at={timing.fall[index + 1]:.4f}n")
        control.append(f"meas tran err_c{index} find v(err) at={timing.fall[index + 1]:.4f}n")
        wrong.append(f"(dout_c{index} {'lt' if bit else 'gt'} half)")
        flagged.append(f"(err_c{index} gt half)")
    control.append("let bit_errors = " + " + ".join(wrong))
    control.append("let err_flags = " + " + ".join(flagged))
    control += ['echo "bit_errors = $&bit_errors"', 'echo "err_flags = $&err_flags"', ".endc"]
    return "\n".join([_title("pattern"), body, *control, ".end", ""])


def access():
    """0-read of the critical cell after a 1-read; RWL at the far end to SO, both at 50%."""
    cycles = [idle(PERIOD_NS), read(PERIOD_NS, ONE_ROW), read(PERIOD_NS, CRITICAL_ROW)]
    body, timing = _body(cycles, detection_states())
    start = timing.rise[2] - 0.5
    control = [
        ".control",
        f"save v(xdut.rwl{CRITICAL_ROW}) v(xdut.so) v(vdd)",
        "run",
        "rusage all",
        "let half = v(vdd)[0]/2",
        f"meas tran rwl_rise when v(xdut.rwl{CRITICAL_ROW})=$&half rise=1 from={start:.4f}n",
        f"meas tran so_rise when v(xdut.so)=$&half rise=1 from={start:.4f}n",
        "let read_access_ns = (so_rise - rwl_rise)*1e9",
        'echo "read_access_ns = $&read_access_ns"',
        ".endc",
    ]
    return "\n".join([_title("access"), body, *control, ".end", ""])


# SUPPLIES BY BLOCK
# Instances of nowmask and colcore, and the block whose energy each one's supply counts in
TOP_BLOCKS = {"xclk": "clkbuf", "xdec": "decoder", "xcol": "colcore", "xarr": "array"}
CORE_BLOCKS = {"xcell0": "cells", "xcell1": "cells", "xpre": "precharge", "xsense": "sense", "xstore": "store"}


def _split_top(core_blocks=False):
    """The top from spice/nowmask.sp with a supply for every block, and colcore from spice/colcore.sp split
    the same way if core_blocks. Returns the subcircuits and the supply paths."""
    inner, texts = {}, []
    if core_blocks:
        text, paths = own_supplies((ROOT / "spice/colcore.sp").read_text(), "colcore", "colcore_blocks")
        inner = {"colcore": ("colcore_blocks", paths)}
        texts.append(text)
    name = "nowmask_blocks" if core_blocks else "nowmask_supplies"
    text, paths = own_supplies((ROOT / "spice/nowmask.sp").read_text(), "nowmask", name, inner=inner)
    return "\n".join(texts + [text]), name, paths


def block_groups(paths):
    """Supply paths grouped by the blocks they count in, a block of colcore also in colcore itself."""
    groups = {}
    for path in paths:
        tables = (TOP_BLOCKS, CORE_BLOCKS)[:len(path)]
        if len(path) > len(tables) or any(instance not in table for instance, table in zip(path, tables)):
            raise ValueError(f"no block named for the supply of {'.'.join(path)}")
        for instance, table in zip(path, tables):
            groups.setdefault(table[instance], []).append(path)
    return groups


def _power(name, total, core_blocks):
    """Alternating 1- and 0-reads at 100 MHz, averaged over four settled cycles, with every block of the port
    on a supply of its own. The total is the sum of all the port's supplies."""
    cycles = [idle(PERIOD_NS)] + [read(PERIOD_NS, row) for row in (ONE_ROW, CRITICAL_ROW) * 4]
    subcircuits, cell, paths = _split_top(core_blocks)
    keys = ["_".join(path) for path in paths]
    # The top's own VDD pin feeds nothing now. It stays on Vport and counts in the total, so that current which
    # no block's supply carries would still show as a gap between the blocks and the total.
    supplies = ["Vdd vdd 0 {vdd}", "Vport vdd_port 0 {vdd}", *(f"V{key} vdd_{key} 0 {{vdd}}" for key in keys)]
    port = top_instance(supply="vdd_port", cell=cell, supplies=[f"vdd_{key}" for key in keys])
    levels = LEVELS[:1] if core_blocks else LEVELS[:2]
    state = initial_conditions(detection_states(), "vdd", flat=not core_blocks)
    body, timing = _body(cycles, detection_states(), supply_source="\n".join(supplies), state=state,
                         levels=(*levels, "", subcircuits), port=port)
    start, stop = timing.rise[5], timing.rise[9]
    count = round((stop - start) / PERIOD_NS)

    # CHARGE OF EVERY SUPPLY
    sources = {"port": "vport", **{key: f"v{key}" for key in keys}}
    control = [".control", "save v(vdd_port) " + " ".join(f"i({source})" for source in sources.values()), "run",
               "rusage all"]
    control += [f"meas tran q_{key} integ i({source}) from={start:.4f}n to={stop:.4f}n" for key, source in sources.items()]

    # TOTAL, THEN EACH BLOCK
    def energy(members):
        return "-(" + " + ".join(f"q_{key}" for key in members) + f")*v(vdd_port)[0]/{count}*1e12"

    control.append(f"let port_pj = {energy(sources)}")
    control.append(f"let {total} = port_pj*1e-12/{PERIOD_NS * 1e-9:.6g}*1e3")
    figures = [total]
    for block, members in block_groups(paths).items():
        control.append(f"let {block}_pj = {energy('_'.join(path) for path in members)}")
        control.append(f"let {block}_share = {block}_pj/port_pj")
        figures += [f"{block}_pj", f"{block}_share"]
    control += [f'echo "{figure} = $&{figure}"' for figure in figures]
    control.append(".endc")
    return "\n".join([_title(name), body, *control, ".end", ""])


def power():
    """The port's read power, with each block of the top on a supply of its own and colcore as signoff gives
    it (extracted)."""
    return _power("power", "read_power_mw", core_blocks=False)


def power_blocks():
    """As power, with colcore built from its schematic blocks, each on a supply of its own."""
    return _power("power_blocks", "read_power_schematic_mw", core_blocks=True)


def precharge():
    """The low half after a timing fault, from the power-up state: rows 14 and 15 (two 0-read cells) held on
    by their latches, the store decided "discharged" and RBL at 0 V. CLK at the port rises after LOW_HALF_NS."""
    held = (CRITICAL_ROW - 1, CRITICAL_ROW)
    stored = {row: int(row == ONE_ROW) for row in range(ROWS)}
    parts = [
        _title("precharge"),
        ".include ../spice/array.sp",
        ".include ../spice/colcore.sp",
        ".include ../spice/nowmask.sp",
        "",
        "* SUPPLY AND STIMULUS",
        "Vdd vdd 0 {vdd}",
        f"Vclk clk_src 0 PWL(0 0 {LOW_HALF_NS - 0.05:.4f}n 0 {LOW_HALF_NS:.4f}n {{vdd}})",
        "Vre re_src 0 0",
        *(f"Va{bit} a{bit}_src 0 {{vdd}}" for bit in range(4)),
        drivers(),
        "",
        "* PORT",
        top_instance(),
        initial_conditions(stored, "vdd", held=held),
        ".ic v(xdut.rbl)=0 v(xdut.so)={vdd}",
        "",
        f".tran 5p {LOW_HALF_NS + 1.0:.4f}n 0 20p",
        ".control",
        "save v(clk) v(xdut.rbl) v(xdut.xcol.pcb) v(xdut.rwl14) v(xdut.rwl15) v(vdd)",
        "run",
        "rusage all",
        "let half = v(vdd)[0]/2",
        "meas tran clk_rise when v(clk)=$&half rise=1",
        "meas tran bl_end find v(xdut.rbl) at=clk_rise",
        "meas tran rwl14_min min v(xdut.rwl14) from=0 to=clk_rise",
        "meas tran rwl15_min min v(xdut.rwl15) from=0 to=clk_rise",
        "let bl_end_frac = bl_end/v(vdd)[0]",
        "let rwl14_held_frac = rwl14_min/v(vdd)[0]",
        "let rwl15_held_frac = rwl15_min/v(vdd)[0]",
        "let low_half_ns = clk_rise*1e9",
        'echo "bl_end_frac = $&bl_end_frac"',
        'echo "rwl14_held_frac = $&rwl14_held_frac"',
        'echo "rwl15_held_frac = $&rwl15_held_frac"',
        'echo "low_half_ns = $&low_half_ns"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(parts)


POWERUP_HELD = (3, 6, 9, 15)  # 0-read rows whose hold latches come up set
RAMP_NS = 0.8


def powerup(re_low_first):
    """Supply ramp with four hold latches set, the store at "not discharged" and RBL at 0 V, then 1-reads of
    cell A: at the second rising edge after a cycle with RE low, or at the first and second edges."""
    first = idle(PERIOD_NS) if re_low_first else read(PERIOD_NS, ONE_ROW)
    cycles = [first, read(PERIOD_NS, ONE_ROW)]
    name = "powerup_re_low" if re_low_first else "powerup_read_first"
    state = initial_conditions(detection_states(), "vdd", held=POWERUP_HELD, store=STORE_NOT_DISCHARGED,
                               bitline="empty")
    body, timing = _body(cycles, detection_states(), supply="vdd_port",
                         supply_source=f"Vdd vdd 0 {{vdd}}\nVport vdd_port 0 PWL(0 0 {RAMP_NS}n {{vdd}})",
                         state=state, max_step="100p")
    control = [".control", "save v(dout) v(err) v(vdd)", "run", "rusage all", "let half = v(vdd)[0]/2"]
    checks = []
    for index, cycle in enumerate(cycles):
        if cycle.row is None:
            continue
        control.append(f"meas tran dout_c{index} find v(dout) at={timing.fall[index + 1]:.4f}n")
        control.append(f"meas tran err_c{index} find v(err) at={timing.fall[index + 1]:.4f}n")
        control.append(f"let read{index + 1}_ok = (dout_c{index} gt half) * (err_c{index} lt half)")
        checks.append(f'echo "edge{index + 1}_read_ok = $&read{index + 1}_ok"')
    control += checks + [".endc"]
    return "\n".join([_title(name), body, *control, ".end", ""])


DECKS = {"pattern": pattern, "access": access, "power": power, "power_blocks": power_blocks, "precharge": precharge,
         "powerup_re_low": lambda: powerup(True), "powerup_read_first": lambda: powerup(False)}


def write(folder):
    for name, make in DECKS.items():
        (Path(folder) / f"{name}.sp").write_text(make())


if __name__ == "__main__":
    write(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches")
