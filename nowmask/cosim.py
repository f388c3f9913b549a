"""The replay controller's RTL in Icarus, through d_cosim, against the transistor port at 0.7 of the
fault-free period: the controller itself squashes and replays."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .detect import Bench, environment
from .idle import IDLE_ROWS
from .spice import (LEVELS, ROOT, Run, bench_command, detection_states, drawn_core, drivers, idle_port,
                    initial_conditions, merged_under, probes, run_ngspice, top_instance, transient)

SHARE = 0.7
CYCLES = 32  # 11 reads, the reset synchroniser and RE-low cycles, and room for three replays (two took 26.5)
VERILOG = ["benches/cosim/cosim_top.sv", "rtl/replay_ctrl.sv"]

# ngspice's progress text can run into a line of the controller's, so each is found where it starts
LINE = re.compile(r"cosim: (.*)$", re.M)
READ_LINE = re.compile(r"read (\d+) row (\d+) data (\S+) expected ([01]) at (\d+) ps")
DONE_LINE = re.compile(r"done reads (\d+) wrong (\d+) errors (\d+) at (\d+) ps")
STRETCH_LINE = re.compile(r"stretched cycle at (\d+) ps")
TESTBENCH_ROWS = re.compile(r"rows\s*\[READS\]\s*=\s*'\{([^}]*)\}")
NO_WRITES = re.compile(r"\.core_write\(1'b0\)")


def controller_rows(text):
    """Rows of the testbench's detection sequence."""
    found = TESTBENCH_ROWS.search(text)
    if not found:
        raise ValueError("the co-simulation testbench has no list of rows")
    words = [word.strip() for word in found[1].split(",")]
    if not all(re.fullmatch(r"4'd\d+", word) for word in words):
        raise ValueError(f"the testbench's rows read {found[1]!r}")
    return [int(word[3:]) for word in words]


def idle_rows_alike(text):
    """Whether the controller leaves the idle rows alike, so the port may merge them: its reads miss them
    and it writes nothing."""
    return NO_WRITES.search(text) is not None and not set(controller_rows(text)) & set(IDLE_ROWS)


def compile_rtl(folder, half_ps):
    sources = [str(ROOT / name) for name in VERILOG]
    for source in sources:
        if not Path(source).exists():
            raise FileNotFoundError(f"missing Verilog source {source}")
    output = folder / "cosim.vvp"  # lower case, see deck()
    done = subprocess.run(["iverilog", "-g2012", f"-DHALF_PS={half_ps}", "-o", str(output)] + sources,
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return output


def deck(vvp, vdd, header, netlist, stop_ns, output):
    """The port driven by the controller. ngspice runs in the vvp file's folder and folds the deck to lower
    case, so the file is named without its folder, in lower case."""
    flat = drawn_core(netlist)
    levels = "\n".join(f".include {ROOT / level}" for level in LEVELS if not (flat and level == "spice/colcore.sp"))
    saved = " ".join(probes(flat).values())
    merged = merged_under(header) if idle_rows_alike((ROOT / VERILOG[0]).read_text()) else None
    return f"""* nowmask co-simulation with the replay controller
.include {header}
.include {netlist}
{levels}
{idle_port(netlist, merged)}
Vdd vdd 0 {vdd}

* CONTROLLER
acontroller [dout_d err_d] [clk_d re_d a3_d a2_d a1_d a0_d stretch_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp.name}"]
adac [clk_d re_d a0_d a1_d a2_d a3_d] [clk_src re_src a0_src a1_src a2_src a3_src] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* An ERR counts as high only above 0.8 VDD, and a DOUT between 0.2 and 0.8 VDD reaches the controller as
* unknown, so the checker counts it as wrong.
aerr [err] [err_d] err_bridge
.model err_bridge adc_bridge in_low={0.8 * vdd:.4g} in_high={0.8 * vdd:.4g} rise_delay=1p fall_delay=1p
adout [dout] [dout_d] dout_bridge
.model dout_bridge adc_bridge in_low={0.2 * vdd:.4g} in_high={0.8 * vdd:.4g} rise_delay=1p fall_delay=1p

* PORT
{drivers(merged=merged)}
{top_instance(cell="nowmask_idle" if merged else "nowmask", merged=merged)}
{initial_conditions(detection_states(), vdd, flat=flat, merged=merged)}
{transient(stop_ns, "10p", "500p", saved, output)}"""


def parse(text):
    """Reads, wrong reads, ERR events and stretched cycles from the controller's lines in the log."""
    lines = [line.strip() for line in LINE.findall(text)]
    reads, done, stretched = [], [], 0
    for line in lines:
        for pattern, found in ((READ_LINE, reads), (DONE_LINE, done)):
            match = pattern.fullmatch(line)
            if match:
                found.append(match)
                break
        else:
            if not STRETCH_LINE.fullmatch(line):
                raise ValueError(f"unparsed line of the co-simulation: cosim: {line}")
            stretched += 1
    if len(done) != 1:
        raise ValueError("the co-simulation did not deliver every read (no single done line)")
    wrong = sum(match.group(3) != match.group(4) for match in reads)
    total, reported, errors = (int(done[0].group(k)) for k in (1, 2, 3))
    if total != len(reads) or reported != wrong:
        raise ValueError(f"done line ({total} reads, {reported} wrong) disagrees with the read lines "
                         f"({len(reads)} reads, {wrong} wrong)")
    return {"reads": total, "wrong_reads": wrong, "err_events": errors, "stretched_cycles": stretched}


def main():
    folder, vdd = environment()
    run = Run(folder=folder)
    with open(folder / "cosim.log", "w") as log:
        tff = Bench(run, vdd, log).fault_free()
    period = SHARE * tff
    half_ps = round(period * 500)
    vvp = compile_rtl(folder, half_ps)

    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    stop_ns = 1.0 + CYCLES * 2 * half_ps / 1000
    source = folder / "cosim.sp"
    source.write_text(deck(vvp, vdd, header, netlist, stop_ns, "cosim_waves.txt"))
    problem = run_ngspice(folder, source, folder / "cosim_ngspice.log", run)
    if problem:
        raise RuntimeError(f"ngspice failed in {source}: {problem}")
    result = parse((folder / "cosim_ngspice.log").read_text(errors="replace"))
    print(f"tff_ns = {tff:.4f}")
    print(f"period_ns = {2 * half_ps / 1000:.4f}")
    for name, value in result.items():
        print(f"{name} = {value}")
    print(f"runs = {run.count}")
    print(f"cpu_s = {run.cpu_s:.1f}")


if __name__ == "__main__":
    sys.exit(bench_command(main))
