"""Decks of the model bench; every one includes signoff's header and netlist."""

import re
from dataclasses import dataclass

from nowmask.balance import initial_conditions as core_state
from nowmask.idle import IDLE_ROWS
from nowmask.program import idle, read, stimulus
from nowmask.spice import (CRITICAL_ROW, DETECTION, LEVELS, ONE_ROW, ROOT, core, detection_states, drivers,
                           idle_far_cells, idle_port, initial_conditions, merging, top_instance, transient)

RAMP_START_NS = 1.0
RAMP_NS = 20.0  # slow against the sense inverter, so that its output crossing gives the static trip point
LEAK_LEVELS = (1.0, 0.975, 0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3)  # idle cell's RBL, shares of VDD
LOWEST_SHARE = 0.3  # the ramps end here
READ_PERIOD_NS = 10.0  # the access bench's period
CHARGE_SETTLE_NS = 2.0


def _head(title, header, netlist, extra=""):
    return f"""* model bench: {title}
.include {header}
.include {netlist}
{extra}
Vdd vdd 0 {{vdd}}
Von on_src 0 {{vdd}}
Voff off_src 0 0
Xbon on on_src vdd 0 sg13g2_buf_4
Xboff off off_src vdd 0 sg13g2_buf_4
"""


def _levels(flat, *left_out):
    """Includes of the levels above the leaf cells; the netlist brings colcore when it is drawn."""
    skipped = set(left_out) | ({"spice/colcore.sp"} if flat else set())
    return "\n".join(f".include {ROOT / level}" for level in LEVELS if level not in skipped)


def _ramp(name, start_ns, length_ns, vdd):
    return (f"V{name} {name} 0 PWL(0 {vdd:.6g} {start_ns:.4f}n {vdd:.6g} {start_ns + length_ns:.4f}n "
            f"{LOWEST_SHARE * vdd:.6g})")


# BLOCKS AT THE CORNER
def blocks(header, netlist, vdd, output, extra=""):
    """A 0-read stack, the precharge block with its keeper on, a spare sense and idle cells, on one slow ramp
    of RBL (idle cells on fixed levels, where their small leakage is not swamped by the ramp's charge)."""
    lines = [
        _head("read stack, keeper, sense trip and idle-cell leakage", header, netlist, extra),
        "* RAMP",
        _ramp("ramp", RAMP_START_NS, RAMP_NS, vdd),
        "",
        "* READ STACK, WORDLINE ON, STORING 0",
        "Vcell ramp rbl_cell 0",
        "Xcell off on on on rbl_cell vdd 0 cell8t",
        "",
        "* KEEPER, PRECHARGE OFF AND SO LOW",
        "Vkeep ramp rbl_keep 0",
        "Xpre rbl_keep on off vdd precharge",
        "",
        "* SENSE TRIP",
        "Xtrip ramp on so_trip vdd 0 sense",
        "Xtrip_load so_load so_trip vdd 0 sg13g2_inv_1",
        "",
        "* IDLE CELLS, WORDLINE OFF, STORING 0",
    ]
    for index, share in enumerate(LEAK_LEVELS):
        lines.append(f"Vleak{index} rbl_leak{index} 0 {share * vdd:.6g}")
        lines.append(f"Xidle{index} off on on off rbl_leak{index} vdd 0 cell8t")
    cells = ["xcell"] + [f"xidle{index}" for index in range(len(LEAK_LEVELS))]
    lines += [f".ic v({cell}.q)=0 v({cell}.qb)={vdd:.6g}" for cell in cells]
    lines.append(".ic v(so_trip)=0")
    saved = " ".join(BLOCK_PROBES.values())
    lines.append(transient(RAMP_START_NS + RAMP_NS, "20p", "100p", saved, output))
    return "\n".join(lines)


BLOCK_PROBES = {"ramp": "v(ramp)", "cell": "i(vcell)", "keeper": "i(vkeep)", "trip": "v(so_trip)",
                **{f"leak{index}": f"i(vleak{index})" for index in range(len(LEAK_LEVELS))}}


def mismatch_probes(instances):
    return {"ramp": "v(ramp)", **{f"cell{k}": f"i(vcell{k})" for k in range(instances)},
            **{f"trip{k}": f"v(so_trip{k})" for k in range(instances)}}


def mismatch(header, netlist, vdd, output, instances, extra=""):
    """Separate read stacks and senses on one ramp, each drawing its own mismatch."""
    lines = [_head(f"{instances} read stacks and senses with mismatch", header, netlist, extra), "* RAMP",
             _ramp("ramp", RAMP_START_NS, RAMP_NS, vdd), "", "* INSTANCES"]
    for k in range(instances):
        lines += [
            f"Vcell{k} ramp rbl_cell{k} 0",
            f"Xcell{k} off on on on rbl_cell{k} vdd 0 cell8t",
            f"Xtrip{k} ramp on so_trip{k} vdd 0 sense",
            f"Xtrip_load{k} so_load{k} so_trip{k} vdd 0 sg13g2_inv_1",
            f".ic v(xcell{k}.q)=0 v(xcell{k}.qb)={vdd:.6g} v(so_trip{k})=0",
        ]
    saved = " ".join(mismatch_probes(instances).values())
    lines.append(transient(RAMP_START_NS + RAMP_NS, "20p", "100p", saved, output))
    return "\n".join(lines)


# CHARGE ON RBL
CHARGE_PROBES = {"ramp_fast": "v(ramp_fast)", "ramp_slow": "v(ramp_slow)", "fast": "i(vq_fast)",
                 "slow": "i(vq_slow)"}


def charge(header, netlist, vdd, ramp_ns, output, extra="", flat=True):
    """Two copies of the column (drawn core and the far cells), every wordline off and the store in its high
    half, so that precharge is off and the sense is active; RBL of each is ramped down, one twice as slowly."""
    far = " ".join(["off"] * 14)
    lines = [_head("charge on RBL, every wordline off", header, netlist, extra), _levels(flat, "spice/nowmask.sp"),
             idle_far_cells(netlist), ""]
    for name, length in (("fast", ramp_ns), ("slow", 2 * ramp_ns)):
        instance = f"xcol_{name}"
        lines += [
            f"* COLUMN, {name.upper()} RAMP",
            _ramp(f"ramp_{name}", CHARGE_SETTLE_NS, length, vdd),
            f"Vq_{name} ramp_{name} rbl_{name} 0",
            f"Xcol_{name} rbl_{name} off off off off on on on off so_{name} dout_{name} err_{name} vdd 0 colcore",
            f"Xarr_{name} {far} on on off off {' '.join(['off'] * 14)} rbl_{name} vdd 0 array_idle",
            f"Xldout_{name} dout_load_{name} dout_{name} vdd 0 sg13g2_inv_1",
            f"Xlerr_{name} err_load_{name} err_{name} vdd 0 sg13g2_inv_1",
        ]
        for row in range(2):
            lines.append(f".ic v({core(f'xcell{row}.q', flat, instance)})=0 v({core(f'xcell{row}.qb', flat, instance)})={vdd:.6g}")
        for row in sorted(set(range(2, 16)) - set(IDLE_ROWS[1:])):
            lines.append(f".ic v(xarr_{name}.xcell{row}.q)=0 v(xarr_{name}.xcell{row}.qb)={vdd:.6g}")
        reset = {"xstore.sd": 1, "xstore.sn": 1, "xstore.md": 0, "xstore.mn": 0, "xstore.f": 0, "pcb": 1}
        store = " ".join(f"v({core(node, flat, instance)})={level * vdd:.6g}" for node, level in reset.items())
        lines += [f".ic {store}", f".ic v(so_{name})=0", ""]
    saved = " ".join(CHARGE_PROBES.values())
    lines.append(transient(CHARGE_SETTLE_NS + 2 * ramp_ns + 0.1, "5p", "20p", saved, output))
    return "\n".join(lines)


# THE PORT'S READ
READ_PROBES = {"clk": "v(clk)", "clk_core": "v(xdut.clk_buf)", "clkb_core": "v(xdut.clkb_buf)",
               "rwl": f"v(xdut.rwl{CRITICAL_ROW})", "rbl": "v(xdut.rbl)", "so": "v(xdut.so)"}


def read_program():
    """RE low, a 1-read of cell A, then the critical 0-read of cell B, as the access bench has it."""
    return [idle(READ_PERIOD_NS), read(READ_PERIOD_NS, ONE_ROW), read(READ_PERIOD_NS, CRITICAL_ROW)]


def port_read(header, netlist, vdd, output, extra="", flat=True):
    sources, timing = stimulus(read_program(), vdd)
    levels = _levels(flat)
    saved = " ".join(READ_PROBES.values())
    merged = merging(read_program(), DETECTION, header)
    return f"""* model bench: the port's critical 0-read after a 1-read
.include {header}
.include {netlist}
{levels}
{idle_port(netlist, merged)}
{extra}
Vdd vdd 0 {vdd}
{sources}
{drivers(merged=merged)}
{top_instance(cell="nowmask_idle" if merged else "nowmask", merged=merged)}
{initial_conditions(detection_states(), vdd, flat=flat, merged=merged)}
{transient(timing.end_ns, "10p", "500p", saved, output)}""", timing


# THE STORE'S SETUP
@dataclass(frozen=True)
class SetupProgram:
    """CLK at the port's pin: low until start, then two periods; RWL0 of colcore rises at rwl_ns and falls
    after the edge that closes the window. With no start the clock stays low."""

    period_ns: float
    start_ns: float | None
    rwl_ns: float
    stop_ns: float

    @property
    def fall_ns(self):
        return self.start_ns + self.period_ns / 2

    @property
    def close_ns(self):
        return self.start_ns + self.period_ns

    @property
    def controller_ns(self):
        return self.start_ns + 1.5 * self.period_ns


def setup_probes(flat=True):
    return {"clk": "v(clk_pin)", "clk_core": "v(clk)", "clkb_core": "v(clkb)", "rwl": "v(rwl0)", "so": "v(so)",
            "f": f"v({core('xstore.f', flat, 'xdut')})", "err": "v(err)"}


EDGE_NS = 0.05


def _pwl(points, vdd):
    return " ".join(f"{time:.5f}n {level * vdd:.6g}" for time, level in points)


def setup(header, netlist, vdd, program, output, extra="", flat=True):
    """colcore behind the port's clock buffer with the far cells on RBL, as the balance bench has it; the
    0-read of cell 0 starts from RBL precharged and the store decided "not discharged"."""
    clock = [(0.0, 0)]
    if program.start_ns is not None:
        for rise in (program.start_ns, program.start_ns + program.period_ns):
            fall = rise + program.period_ns / 2
            clock += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
    release = program.stop_ns if program.start_ns is None else program.close_ns + 0.3
    wordline = [(0.0, 0), (program.rwl_ns, 0), (program.rwl_ns + EDGE_NS, 1), (release, 1), (release + EDGE_NS, 0)]
    far = " ".join(["wwl_off"] * 14)
    saved = " ".join(setup_probes(flat).values())
    return f"""* model bench: store setup, RWL0 at {program.rwl_ns:.5f} ns
.include {header}
.include {netlist}
{_levels(flat, "spice/nowmask.sp")}
{idle_far_cells(netlist)}
{extra}
Vdd vdd 0 {vdd}
Vclk clk_src 0 PWL({_pwl(clock, vdd)})
Vrwl0 rwl0_src 0 PWL({_pwl(wordline, vdd)})
Voff off_src 0 0
Von on_src 0 {vdd}

* DRIVERS AND LOADS
Xbclk clk_pin clk_src vdd 0 sg13g2_buf_4
Xclkbuf clk_pin clk clkb vdd 0 clkbuf
Xbrwl0 rwl0 rwl0_src vdd 0 sg13g2_buf_4
Xbrwl_off rwl_off off_src vdd 0 sg13g2_buf_1
Xbwwl wwl_off off_src vdd 0 sg13g2_buf_1
Xbwbl wbl on_src vdd 0 sg13g2_buf_1
Xbwblb wblb on_src vdd 0 sg13g2_buf_1
Xldout dout_load dout vdd 0 sg13g2_inv_1
Xlerr err_load err vdd 0 sg13g2_inv_1

* COLUMN CORE AND THE FAR CELLS ON RBL
Xdut rbl rwl0 rwl_off wwl_off wwl_off wbl wblb clk clkb so dout err vdd 0 colcore
Xarr {far} wbl wblb rwl0 rwl_off {' '.join(['rwl_off'] * 14)} rbl vdd 0 array_idle

{core_state(vdd, flat)}
{transient(program.stop_ns, "5p", "50p", saved, output)}"""


# MISMATCH
# The kit's corner libraries for MOS, resistors, capacitors and HBTs each have a _mismatch twin of every
# section; the diode library has none.
PLAIN_SECTION = re.compile(r"^([ \t]*\.lib[ \t]+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib[ \t]+)(\w+)[ \t]*$",
                           re.I | re.M)
MOS_SECTION = re.compile(r"(?im)^[ \t]*\.lib[ \t]+\S*cornerMOSlv\.lib[ \t]+mos_\w+_mismatch[ \t]*$")


def with_mismatch(text):
    """A corner header whose kit libraries load their _mismatch sections, so that every device draws its own
    mismatch from the header's seed."""
    if re.search(r"(?im)^[ \t]*\.lib\b.*_mismatch", text):
        raise ValueError("the header loads a _mismatch section already")
    drawn = PLAIN_SECTION.sub(r"\1\2_mismatch", text)
    if not MOS_SECTION.search(drawn):
        raise ValueError("the header loads no section of the kit's low-voltage MOS library")
    return drawn
