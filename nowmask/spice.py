"""Transient runs of the whole port in ngspice, for the command benches."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import idle
from .idle import IDLE_ROWS
from .program import ROWS, edges, stimulus
from .reads import Waves
from .supplies import subcircuit

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("spice/array.sp", "spice/colcore.sp", "spice/nowmask.sp")
CRITICAL_ROW = 15  # cell B, far end of RBL and of its RWL
ONE_ROW = 0  # cell A, holds 1


def core(net, flat=True, instance="xdut.xcol"):
    """A net inside colcore, by default as instanced in the top. Magic extracts the drawn core flat,
    writing xstore/md as xstore_md; the schematic keeps the hierarchy."""
    return f"{instance}." + (net.replace(".", "_") if flat else net)


def probes(flat=True):
    """Probes of the top, as instanced in nowmask and colcore."""
    return {
        "clk": "v(xdut.clk_buf)",
        "so": "v(xdut.so)",
        "md": f"v({core('xstore.md', flat)})",
        "mn": f"v({core('xstore.mn', flat)})",
        "f": f"v({core('xstore.f', flat)})",
        "dout": "v(dout)",
        "err": "v(err)",
        "rbl": "v(xdut.rbl)",
        "pcb": f"v({core('pcb', flat)})",
    }


PROBES = probes()


def drawn_core(netlist):
    """Whether the netlist brings colcore as extracted from its layout. signoff's --schematic brings colcore
    too, but as its schematic, which instances the store and keeps the hierarchy."""
    text = Path(netlist).read_text(errors="replace")
    if re.search(r"(?im)^\.subckt\s+colcore\b", text) is None:
        return False
    body = subcircuit(text, "colcore")[1:-1]
    return not any(line.split()[-1].lower() == "store" for line in body if line.strip()[:1] in ("x", "X"))


_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"too (few|many) parameters|could not find", re.I | re.M)


def cell_node(row, node, flat=True):
    return core(f"xcell{row}.{node}", flat) if row < 2 else f"xdut.xarr.xcell{row}.{node}"


def detection_states():
    """Stored bits of the detection sequence: cell A holds 1, the other fifteen hold the 0-read value."""
    return {row: int(row == ONE_ROW) for row in range(ROWS)}


def _volts(share, vdd):
    if isinstance(vdd, str):
        return "{vdd}" if share == 1 else f"{{{share}*vdd}}" if share else "0"
    return f"{share * vdd:.6g}"


# store decided in a low half: "discharged" has M_D fired and PCB low, and the output flops hold DOUT 0, ERR 0
# F's sense latch holds its decision through the low half, and the output captures sit reset with their hold
# latches keeping DOUT and ERR low
STORE_DISCHARGED = {"sd": 0, "sn": 1, "md": 1, "mn": 0, "fa": 0, "fb": 1, "f": 1, "fbn": 0, "pcb": 0,
                    "ea": 1, "eb": 1, "errb": 1, "da": 1, "db": 1, "dout": 0, "doutb": 1}
STORE_NOT_DISCHARGED = {**STORE_DISCHARGED, "sd": 1, "sn": 0, "md": 0, "mn": 1, "fa": 1, "fb": 0, "f": 0, "fbn": 1,
                        "pcb": 1, "dout": 1, "doutb": 0}


def initial_conditions(stored, vdd, held=(), store=STORE_DISCHARGED, flat=True, bitline=None, merged=None):
    """Cells, hold latches (rows in `held` on) and the store at the start of a run, by default a low half with
    the store decided "discharged", so RBL is being precharged. A settled bitline sits at VDD on the keeper
    with SO low, an empty one at 0 V. vdd is a number or the string "vdd". On nowmask_idle (merged, see
    merging), the merged instances take the first idle row's state."""
    lines = []
    for row in range(ROWS):
        bit = stored[row]
        hold = int(row in held)
        if merged and row in IDLE_ROWS[1:]:
            continue
        lines.append(f".ic v({cell_node(row, 'q', flat)})={_volts(bit, vdd)} v({cell_node(row, 'qb', flat)})={_volts(1 - bit, vdd)}")
        lines.append(f".ic v(xdut.xdec.xrow{row}.hold)={_volts(hold, vdd)} v(xdut.xdec.xrow{row}.holdb)={_volts(1 - hold, vdd)}")
    ports = {"pcb": core("pcb", flat), "dout": "dout"}
    nodes = [f"v({ports.get(node, core('xstore.' + node, flat))})={_volts(level, vdd)}" for node, level in store.items()]
    lines += [".ic " + " ".join(nodes[start:start + 4]) for start in range(0, len(nodes), 4)]
    lines.append(".ic v(err)=0")
    if bitline == "settled":
        lines.append(f".ic v(xdut.rbl)={_volts(1, vdd)} v(xdut.so)=0")
    elif bitline == "empty":
        lines.append(".ic v(xdut.rbl)=0")
    elif bitline is not None:
        raise ValueError(f"unknown bitline state {bitline!r}")
    return "\n".join(lines)


@dataclass(frozen=True)
class Start:
    """The state that a run starts from: each row's stored bit, the store, RBL, and whether the port's supply
    ramps up from 0 V."""

    stored: tuple
    store: tuple = tuple(STORE_DISCHARGED.items())
    bitline: str | None = None
    ramp_ns: float | None = None

    def bits(self):
        return dict(enumerate(self.stored))


def slow_start_states():
    """Stored bits of the slow start: the critical cell holds 0 and the other fifteen hold 1, so that no idle
    read stack leaks RBL down."""
    return {row: int(row != CRITICAL_ROW) for row in range(ROWS)}


# detection sequence: precharge running in the low half before the first edge
DETECTION = Start(stored=tuple(detection_states().values()))
# slow start: RBL settled at VDD on the keeper, no SO fall behind it
SLOW_START = Start(stored=tuple(slow_start_states().values()), store=tuple(STORE_NOT_DISCHARGED.items()),
                   bitline="settled")


@dataclass
class Run:
    folder: Path
    cpu_s: float = 0.0
    count: int = 0
    cycles: int = 0  # simulated, the trailing cycle and reruns included


def _wwl(row, merged):
    return f"wwl{IDLE_ROWS[0]}" if merged and row in IDLE_ROWS else f"wwl{row}"


def top_instance(writes=False, supply="vdd", cell="nowmask", supplies=(), merged=None):
    wwl = " ".join(_wwl(row, merged) if writes else "wwl_off" for row in range(ROWS))
    return " ".join(["Xdut clk re a0 a1 a2 a3", wwl, "wbl wblb dout err", supply, "0", *supplies, cell])


def drivers(writes=False, merged=None):
    """Kit buffers after the ideal sources, so every input has a real impedance and real edges. With the idle
    rows merged, their WWL buffers drive the merged cell side by side."""
    lines = ["Xbclk clk clk_src vdd 0 sg13g2_buf_4", "Xbre re re_src vdd 0 sg13g2_buf_1"]
    lines += [f"Xba{bit} a{bit} a{bit}_src vdd 0 sg13g2_buf_1" for bit in range(4)]
    if writes:
        lines += [f"Xbwwl{row} {_wwl(row, merged)} wwl{row}_src vdd 0 sg13g2_buf_1" for row in range(ROWS)]
        lines += ["Xbwbl wbl wbl_src vdd 0 sg13g2_buf_4", "Xbwblb wblb wblb_src vdd 0 sg13g2_buf_4"]
    else:
        lines += ["Vwrite_off wwl_src 0 0", "Xbwwl wwl_off wwl_src vdd 0 sg13g2_buf_1"]
        lines += ["Vwrite_bl wbl_src 0 {vdd}", "Xbwbl wbl wbl_src vdd 0 sg13g2_buf_1", "Xbwblb wblb wbl_src vdd 0 sg13g2_buf_1"]
    lines += ["Xldout dout_load dout vdd 0 sg13g2_inv_1", "Xlerr err_load err vdd 0 sg13g2_inv_1"]
    return "\n".join(lines)


def transient(stop_ns, step, max_step, saved, output, uic=True):
    """The transient from the .ic states and the control block that writes the saved vectors. Without uic
    the states hold the nodes during the operating point, so every other node starts consistent with them."""
    return f""".tran {step} {stop_ns:.4f}n 0 {max_step}{" uic" if uic else ""}
.control
save {saved}
run
set wr_singlescale
set wr_vecnames
wrdata {output} {saved}
.endc
.end
"""


def merging(cycles, start, header):
    """How a run may merge the idle rows: not at all, with the far cells' read stacks kept apart under
    mismatch ("stacks"), where a merged stack would average their leakage, or whole ("cells")."""
    if not idle.alike(cycles, start.bits()):
        return None
    return merged_under(header)


def merged_under(header):
    return "stacks" if MISMATCH_SECTION.search(Path(header).read_text()) else "cells"


def idle_far_cells(netlist):
    """array_idle for signoff's netlist, for runs that hold every far cell at one bit on wordlines that stay
    off."""
    return idle.far_cells(Path(netlist).read_text(errors="replace"), (ROOT / "spice/array.sp").read_text())


def idle_port(netlist, merged):
    """nowmask_idle's subcircuits for signoff's netlist, or nothing for the full port."""
    if not merged:
        return ""
    return idle.port(Path(netlist).read_text(errors="replace"), (ROOT / "spice/array.sp").read_text(),
                     (ROOT / "spice/nowmask.sp").read_text(), stacks=merged == "stacks")


def deck(cycles, start, vdd, header, netlist, output, extra="", setup_ns=None, flat=True, supply=None):
    """The run's deck, on nowmask_idle where the program allows (merging). `supply` is a source value (a PWL)
    for the supply in place of the constant vdd."""
    sources, timing = stimulus(cycles, vdd, setup_ns)
    levels = "\n".join(f".include {ROOT / level}" for level in LEVELS if not (flat and level == "spice/colcore.sp"))
    saved = " ".join(probes(flat).values())
    writes = any(cycle.write for cycle in cycles)
    supplies = f"Vdd vdd 0 {supply or vdd}"
    if start.ramp_ns:
        supplies += f"\nVport vdd_port 0 PWL(0 0 {start.ramp_ns}n {vdd})"
    merged = merging(cycles, start, header)
    port = idle_port(netlist, merged)
    state = initial_conditions(start.bits(), vdd, store=dict(start.store), flat=flat, bitline=start.bitline,
                               merged=merged)
    return f"""* nowmask detection run
.include {header}
.include {netlist}
{levels}
{port}
{supplies}
{sources}
{drivers(writes, merged)}
{top_instance(writes, "vdd_port" if start.ramp_ns else "vdd", "nowmask_idle" if merged else "nowmask", merged=merged)}
{state}
{extra}
{transient(timing.end_ns, "10p", "500p", saved, output, uic=start.bitline != "settled")}"""


def read_wrdata(path, wanted=PROBES):
    """Waves from a wrdata file with one time column and a header of exactly the wanted vectors."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    if not lines or not lines[0].strip():
        raise ValueError(f"{path} has no header")
    names = lines[0].split()
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]}, not time")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape} values for {len(names)} columns")
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: values that are not numbers")
    by_vector = {vector.lower(): name for name, vector in wanted.items()}
    signals = {}
    for column, vector in enumerate(names[1:], start=1):
        name = by_vector.get(vector.lower())
        if name is None:
            raise ValueError(f"{path}: unknown column {vector}")
        signals[name] = data[:, column]
    missing = set(wanted) - set(signals)
    if missing:
        raise ValueError(f"{path}: columns missing: {sorted(missing)}")
    return Waves(time=data[:, 0] * 1e9, signals=signals)


MISMATCH_SECTION = re.compile(r"^([ \t]*\.lib[ \t]+\S+[ \t]+\S+?)_mismatch[ \t]*$", re.I | re.M)


def without_mismatch(text):
    """A header with every mismatch section of the kit's libraries replaced by its plain section."""
    if not MISMATCH_SECTION.search(text):
        raise ValueError("the header loads no _mismatch section, so it draws no mismatch sample")
    plain = MISMATCH_SECTION.sub(r"\1", text)
    if plain == text or re.search(r"(?im)^[ \t]*\.lib\b.*_mismatch", plain):
        raise ValueError("the header still loads a _mismatch section after the rewrite")
    return plain


RETRY_OPTIONS = ".option reltol=1e-4"  # tighter steps get the kit's devices past most 'timestep too small' stops


def run_ngspice(folder, source, log, run):
    children = os.times()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", source.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              timeout=1800)
    after = os.times()
    run.cpu_s += (after.children_user - children.children_user) + (after.children_system - children.children_system)
    run.count += 1
    text = log.read_text(errors="replace")
    first = next((line.strip() for line in text.split("\n") if _ERROR.search(line)), None)
    if done.returncode != 0 and first is None:
        first = f"exit {done.returncode}"
    return first


def bench_command(main, *args):
    """Runs a bench command. If it stops on an error, it first prints the CPU time of the ngspice runs that it
    made, in the line that the budget's count reads, so that a failed bench still counts."""
    try:
        return main(*args)
    except BaseException:
        spent = os.times()
        print(f"cpu_s = {spent.children_user + spent.children_system:.1f}", flush=True)
        raise


def simulate(cycles, start, vdd, run, name, extra="", setup_ns=None, header=None, supply=None):
    """Run one program and return its waves. A run stopped by 'timestep too small' is run once more with
    tighter tolerances; any other ngspice error, or a second failure, raises. The header defaults to
    signoff's."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    folder = run.folder
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{name}.sp"
    output = folder / f"{name}.txt"
    log = folder / f"{name}.log"
    output.unlink(missing_ok=True)
    flat = drawn_core(netlist)
    source.write_text(deck(cycles, start, vdd, header, netlist, output.name, extra, setup_ns, flat, supply))
    problem = run_ngspice(folder, source, log, run)
    run.cycles += len(cycles) + 1
    if problem and "timestep too small" in problem.lower():
        source.rename(folder / f"{name}.first.sp")
        log.rename(folder / f"{name}.first.log")
        source.write_text(deck(cycles, start, vdd, header, netlist, output.name, f"{extra}\n{RETRY_OPTIONS}", setup_ns, flat,
                           supply))
        problem = run_ngspice(folder, source, log, run)
        run.cycles += len(cycles) + 1
    if problem:
        raise RuntimeError(f"ngspice failed in {source}: {problem}")
    waves = read_wrdata(output, probes(flat))
    if waves.time[-1] < edges(cycles).end_ns - 0.01:
        raise RuntimeError(f"{source} stopped at {waves.time[-1]:.3f} ns")
    output.unlink()  # waveforms are not kept
    return waves
