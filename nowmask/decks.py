"""Writes the plain ngspice decks whose stimulus is long: pattern, access and power."""

import sys
from pathlib import Path

from .program import edges, idle, read, stimulus
from .spice import (CRITICAL_ROW, ONE_ROW, ROOT, ROWS, STORE_NOT_DISCHARGED, detection_states, drivers,
                    initial_conditions, top_instance)

PERIOD_NS = 10.0  # 100 MHz
LOW_HALF_NS = 0.22  # precharge bench: CLK source edge; at the port's pin the low half is then at most 0.3 of
                    # the fault-free period at every corner (0.30 ns at ff against 0.3 x 1.04 ns)
VDD = "{vdd}"


def _title(name):
    return f"nowmask {name} bench (written by python3 -m nowmask.decks; edit the generator, not this file)"


def _body(cycles, stored, writes=False, supply="vdd", supply_source="Vdd vdd 0 {vdd}", state=None, max_step="500p"):
    """Includes, sources, drivers, the port and its start state (by default the detection state)."""
    sources, timing = stimulus(cycles, VDD)
    parts = [
        ".include ../spice/array.sp",
        ".include ../spice/colcore.sp",
        ".include ../spice/nowmask.sp",
        "",
        "* SUPPLY AND STIMULUS",
        supply_source,
        sources,
        drivers(writes),
        "",
        "* PORT",
        top_instance(writes, supply),
        state or initial_conditions(stored, "vdd"),
        "",
        f".tran 10p {timing.end_ns:.4f}n 0 {max_step} uic",
    ]
    return "\n".join(parts), timing


def pattern():
    """Checkerboard written and read back, then its inverse, all at 100 MHz."""
    checker = [row % 2 for row in range(ROWS)]
    inverse = [1 - bit for bit in checker]
    cycles = [idle(PERIOD_NS, write=(row, checker[row])) for row in range(ROWS)]
    cycles += [read(PERIOD_NS, row) for row in range(ROWS)]
    cycles += [idle(PERIOD_NS, write=(row, inverse[row])) for row in range(ROWS)]
    cycles += [read(PERIOD_NS, row) for row in range(ROWS)]
    expected = {index: checker[cycle.row] for index, cycle in enumerate(cycles[ROWS:2 * ROWS], start=ROWS)}
    expected.update({index: inverse[cycle.row] for index, cycle in enumerate(cycles[3 * ROWS:], start=3 * ROWS)})

    # Every cell starts opposite to what is written first, so each write must flip it. The bench's clock
    # buffer stopped the run at tt with 'timestep too small' 532 ns in with steps of up to 500 ps, and 512 ns
    # in with 300 ps. Steps of at most 200 ps get past it at every corner and take about 9% less CPU than
    # 100 ps. A plain deck has no retry, so this one limit must hold at all five corners.
    body, timing = _body(cycles, {row: inverse[row] for row in range(ROWS)}, writes=True, max_step="200p")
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


def power():
    """Alternating 1- and 0-reads at 100 MHz; the port's own supply, averaged over four settled cycles."""
    cycles = [idle(PERIOD_NS)] + [read(PERIOD_NS, row) for row in (ONE_ROW, CRITICAL_ROW) * 4]
    body, timing = _body(cycles, detection_states(), supply="vdd_port",
                         supply_source="Vdd vdd 0 {vdd}\nVport vdd_port 0 {vdd}")
    start, stop = timing.rise[5], timing.rise[9]
    control = [
        ".control",
        "save i(vport) v(vdd_port)",
        "run",
        "rusage all",
        f"meas tran charge integ i(vport) from={start:.4f}n to={stop:.4f}n",
        f"let read_power_mw = -charge*v(vdd_port)[0]/{(stop - start) * 1e-9:.6g}*1e3",
        'echo "read_power_mw = $&read_power_mw"',
        ".endc",
    ]
    return "\n".join([_title("power"), body, *control, ".end", ""])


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
    state = initial_conditions(detection_states(), "vdd", held=POWERUP_HELD, store=STORE_NOT_DISCHARGED)
    body, timing = _body(cycles, detection_states(), supply="vdd_port",
                         supply_source=f"Vdd vdd 0 {{vdd}}\nVport vdd_port 0 PWL(0 0 {RAMP_NS}n {{vdd}})",
                         state=state + "\n.ic v(xdut.rbl)=0", max_step="100p")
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


DECKS = {"pattern": pattern, "access": access, "power": power, "precharge": precharge,
         "powerup_re_low": lambda: powerup(True), "powerup_read_first": lambda: powerup(False)}


def write(folder):
    for name, make in DECKS.items():
        (Path(folder) / f"{name}.sp").write_text(make())


if __name__ == "__main__":
    write(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches")
