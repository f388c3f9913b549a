# nowmask

nowmask is a 16-word by 16-bit register-file read port for IHP SG13G2 (sg13_lv devices, one supply of
0.9 to 1.32 V, -40 to 125 C) that flags its own late reads in the manner of Razor. A controller core
can run it near its real delay and replay a failed read instead of guard-banding the clock. Its main
figure is zero missed timing faults.

The read bitline (RBL) evaluates in the high half of CLK. At the falling edge a dual-rail main sample M
takes the sense output (SO) as it was four gate stages earlier, and a firm M_D starts precharge. The low
half is both the precharge phase and the detection window. When M fires M_N, or has not resolved,
precharge stays off, a half-cycle hold latch ORed into the wordline driver keeps the read's wordline on,
and a late discharge still raises SO inside the window. A timing record F is set only if M_D was near
the rail a fixed delay after the falling edge. At the rising edge that closes the window, two sense
latches take ERR = SO and not F, and DOUT = not SO, and NAND latches hold both for one period. No output
waits on M's own resolution, which can take nanoseconds at 0.9 V and -40 C, so a hovering M gives ERR
with the right DOUT. Because M looks four stages into the past while the captures take SO one inverter later, a read
at 0.6 of the fault-free period ends well inside the window.

The store contains no kit cell. F and both captures are sense latches precharged high whose pMOS loads
stay on while a node is high, so they regenerate with nMOS at a common mode near VDD (time constants of
75 to 115 ps at ss, 0.9 V, -40 C, where a kit flop takes 3.7 ns), and switch off as a node falls, so a
decided latch draws no current.

A replay controller in SystemVerilog (rtl/) registers DOUT and ERR, squashes and reissues reads, and keeps
reads and writes of one word in program order. A rate model in Python (model/) predicts the read time and
its mismatch spread from block runs, and from them the timing-fault, false-error and missed-detection
rates against the clock period.

## Block diagram

```
            CLK ──► clkbuf ──► clk, clkb ─────────────────────────────┐
                                 │                                    │
   RE, A[3:0] ──► decoder: address buffers, 2-to-4 predecoders,       │
                  row NAND, hold latch ─► RWL = CLK·dec + hold        │
                                 │ RWL[15:0]                          │
                                 ▼                                    ▼
   WWL[15:0], ──► array: 14 cells (rows 2..15)   colcore (drawn): 2 cells (rows 0, 1),
   WBL, WBLB      + 15-column RWL loads  ─RBL─►  precharge + keeper, sense, store ──► DOUT, ERR
```

| block | file | contents |
|---|---|---|
| cell8t | spice/cell8t.sp | 6T storage, write port, two-device read stack |
| array | spice/array.sp | rows 2 to 15 of the critical column, RWL loads of the other 15 columns, wire loads |
| decoder | spice/decoder.sp | static NAND decoder, per-row hold latch and NAND-NAND OR driver |
| clkbuf | spice/clkbuf.sp | local clock buffer, CLK and an early CLKB |
| precharge | spice/precharge.sp | precharge pMOS on the gated PCB and a keeper gated by SO |
| sense | spice/sense.sp | dynamic sense inverter with its hold nMOS on HOLD |
| store | spice/store.sp | dual-rail main sample M on CLKB taking SO through four gate stages, precharge gate, sense hold, timing record F (a sense latch four stacked stages after the falling edge), DOUT and ERR sense latches on CLK with NAND hold latches; the project's own devices only |
| colcore | spice/colcore.sp | the drawn column core: two cells, precharge, sense, store (layout/colcore.py) |
| nowmask | spice/nowmask.sp | the top: clock buffer, decoder, colcore and array |

The array block holds the 14 far cells and the loads of all 16 wordlines, because the two cells next to
the periphery belong to the drawn column core.

## Ports and timing

| port | direction | timing |
|---|---|---|
| CLK | in | 50% duty, through the port's own buffer |
| RE, A[3:0] | in | change at the earliest 0.1 ns after the falling edge of the previous read; latest 0.8 ns before the rising edge at ss, 0.9 V, -40 C (decoder bench) |
| WWL[15:0], WBL, WBLB | in | write port, driven by the bench |
| DOUT | out | not SO, taken at the rising edge that closes the window and static for one period; settled at least 0.15 T before the next falling edge at 0.6 of the fault-free period, where the controller registers it. Every figure holds for a load of one sg13g2_inv_1 input and no wire, as the benches load it; a heavier load, such as a long wire to the controller's register, is not covered |
| ERR | out | SO and not F, taken and held as DOUT |

After reset, one cycle with RE low must come before the first read. The controller registers DOUT and
ERR of read n at the falling edge of cycle n+1. After ERR(n) it squashes reads n+1 and n+2, reissues
read n in a stretched cycle of twice the period, then n+1 and n+2. A read is accepted unless ERR of it or
of one of the two reads before it is above 0.8 VDD at the controller's edge.

## Results

colcore is drawn (layout/colcore.py, 53.01 by 73.45 um) and passes the kit's DRC and an LVS match in
`signoff run signoff/colcore.toml`. Every bench of signoff/nowmask.toml that simulates the port takes
colcore as extracted by Magic from that layout, with the decoder, clock buffer and far cells as schematics
with estimated wire loads; the block benches (decoder, column, store), the leakage bench, the mtbf bench
(the store alone) and power_blocks, which builds colcore from its schematic blocks to split its energy,
are schematics. The detect, detect_mc, cosim, balance and model benches merge rows 2 to 14, which their
programs never select, into one row of 13-fold devices (doc/budget.rst, Idle rows merged); the figures
below come from the whole port.
All figures below come from one run of `bash .ci/run` on a clean clone of commit 7d57321 beside the locked
limits, in ngspice 45 with the kit's sg13_lv models, unless another run is named (the CI run). A second
clean clone of the same commit with nothing beside it gave the same rows. doc/datasheet.md gives every row
at every corner from the CI run, and doc/design_review.rst, doc/mtbf.rst, doc/store_timing.rst and
doc/supply_sag.rst the runs of the lean store outside CI.

![drawn column core](doc/colcore_layout.png)

The fault-free period, the shortest at which neither the detection sequence nor the slow start has a
timing fault, found by the detect bench on the extracted core:

| corner | fault-free period | DOUT and ERR settled before the controller's edge at 0.6 of it |
|---|---|---|
| tt_1p20V_27C | 2.727 ns | 0.185 T |
| ss_0p90V_m40C | 8.848 ns | 0.188 T |
| ff_1p32V_125C | 2.125 ns | 0.186 T |
| sf_0p90V_m40C | 6.471 ns | 0.167 T |
| fs_1p32V_125C | 2.498 ns | 0.175 T |

Every corner had no missed detection from 1.0 down to 0.6 of that period, no false error at 1 and 2 times
it, and no ERR in the power-up run. The 40 mismatch samples at ss, 0.9 V, -40 C had no missed detection
and no false error at 0.7 of the corner's period. The periods are about 25% longer than the fail-safe
store's (2.170 ns at tt, 6.945 ns at ss), because F takes md only near the rail and M sees SO through soc
and a look-back chain that the drawn wires stretch (5.109 ns at ss on the schematic; the plan's 7 ns at ss
is listed).

Rows of the lean store's own (mtbf bench at ss and sf, schematic store, periods of 0.6 of the earlier
fault-free periods):

| row | limit | result |
|---|---|---|
| τ of F's latch | at most 0.1 ns | 80 ps at ss, 80 ps at sf |
| τ of the ERR capture | at most 0.1 ns | 92 ps at ss, 82 ps at sf |
| τ of the DOUT capture | at most 0.1 ns | 91 ps at ss, 81 ps at sf |
| mean time between split decisions, read parked on F's balance | at least 1.5e7 years | 1.9e-7 years at ss, 7.9e-8 at sf (listed) |
| read power on the extracted core | at most 0.08 mW | 0.0841 mW (listed; the locked 0.1 mW is met) |
| store energy a cycle (power_blocks, schematic store) | at most 0.15 pJ | 0.203 pJ (listed) |

The kit flop that stands for the controller's register regenerates with τ of 3.7 ns at ss, so the chain
needs one more resolving stage of the port's own latches, which is not designed yet. The captures and F
split by their inputs before their keep devices join, which the mismatch row needs (design notes,
Captures and F split by mismatch) and which costs the store 0.039 pJ a cycle.

Planted faults: the precharge pMOS drawn at 0.3 um fails the precharge row, the RBL via left out of the
layout fails LVS (signoff/colcore.toml) and a squash count of one in the controller fails its testbench.
The two slips that moved the model's detection margin on the earlier stores (the read stack's driver at
1.5 um and the complement clock's pull-up at 0.5 um) no longer move it past its limit on the lean store,
whose M sees SO late on the drawn core (0.357 without a fault, limit 0.7); both stay in the run as listed
misses.

The CI run simulated 82.9 CPU-minutes, planted faults included, against the budget of 120 (doc/budget.rst),
in 30 minutes on eight cores with three benches at once. The same benches took 212.4 CPU-minutes on a
slower machine, where the budget is missed (listed). With rows 2 to 14 merged where no program selects
them, the CI run of 013e6a8 took 145.1 CPU-minutes there.

Outside CI, on the lean store:

- `make store-timing` (commit 244468f, schematic store): the ERR capture still takes an SO that crosses 7
  to 33 ps after the closing edge, later than the DOUT capture at every corner; M needs SO 114 ps (ff) to
  534 ps (ss) ahead of the falling edge. The store bench at the four crossings (commit 432e044): every row
  holds (Store timing and crossings).
- `make sag` on the extracted core (commit c72b955, the first lean captures): zero missed detections at
  0.6 T_ff for a supply held 4.7% low at ss 1.0 V, 8.2% at tt and 10.9% at ff; below that the bench's
  replay count is not completed (Supply sag at 0.6 of the fault-free period; listed). It was not run again
  on the captures that split by their inputs.
- `make sweep`, `make tff-sweep`, `make powerup`, `make err-skew` and `make detect-late-address` were not
  run again on the lean store; their records in the design notes belong to the fail-safe store.

The pending list (signoff/pending) holds every row not met and every part not built, with its reason.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
  means that everything that failed is on the pending list.
- ngspice (45 or later) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout's Python with the klayout.db module, named by `$PYTHON_EXE`, for `make layout`; signoff brings
  Magic and netgen for the layout checks and the extraction. Where `$PYTHON_EXE` is unset or lacks
  klayout.db, `.ci/run` installs the klayout package into the project's Python environment and uses that.
- Icarus Verilog 13 (iverilog and vvp) for the replay controller's testbench and reset test.
- The distribution's python3 (3.11 or later) with its venv module (python3-venv on Debian), and GNU make.

Every Python step runs in a virtual environment, build/venv, made from /usr/bin/python3 with numpy, scipy,
matplotlib and pytest. We do not install packages into the distribution's python3, because pip refuses an
externally managed environment. The first make target that needs Python makes build/venv when it is
missing (`make venv` makes it alone), which takes a minute or two and needs the package index. `.ci/run`
installs make and python3-venv as root when they are missing, then makes the environment the same way.
The Makefile and `.ci/run` put build/venv/bin first on PATH, because signoff starts the command benches as
`python3 -m` from the project's root. To rebuild the environment, remove build/venv.

## Use

    make typ     # checkerboard and inverse written and read at 1.2 V and 27 C, with a table of the reads
    make test    # the whole CI check: decks, pytest, signoff on each configuration, pending, run times

Any target makes the Python environment first when build/venv is missing (Tools), and `bash .ci/run`
makes it before it runs `make test`.

`make typ` ends with one line for each of the 32 reads of the pattern bench: the word, the bit written to
the simulated column, DOUT and ERR in volts at the controller's edge, the bit read (DOUT above half the
supply) and whether it is right, then the number of wrong reads. A wrong read, or a log that lacks a read,
fails it.

Other targets:

| target | what it runs |
|---|---|
| make corners | every row of signoff/nowmask.toml at every corner |
| make mc VDD=0.9 | the mismatch row: 40 samples at ss, 0.9 V, -40 C |
| make sim BENCH=detect CORNER=ss_0p90V_m40C | one bench at one corner |
| make decks | writes the generated decks (pattern, access, power and its split by block, precharge, power-up) |
| make tff-sweep | 2 ps steps across the fault-free period at every corner (long) |
| make powerup | the power-up transient with and without the RE-low cycle |
| make err-skew | ERR captured by a kit flop whose clock is skewed by -0.3 to +0.3 ns, at ff and ss |
| make store-timing | the store alone at every corner: the latest SO that still gives M_D, M's resolution there, and the latest SO that the ERR and DOUT captures still take (bisections that check their brackets first) |
| make sag | the lowest supply, held over the reads, that keeps zero missed detections at 0.6 of the unsagged fault-free period, at tt, ff and ss at 1.0 V (schematic colcore until the layout is redrawn; SAG_VIEW= for the extracted one) |
| make detect-late-address | detect with A and RE at their latest arrival |
| make sweep CORNER=slow VDD=0.9 PERIODS=3n:12n TRIALS=1000 | the model bench at the corner (slow, typical or fast) and supply, then the model's timing-fault, false-error and missed-detection rates at each period |
| make plot | doc/detect_sweep.png from the last finished signoff run (RUN, by default build/signoff/nowmask) |
| make layout | build/layout/colcore.gds from layout/colcore.py (every signoff target runs it first) |
| make layout-picture | doc/colcore_layout.png from the drawn core |
| make rtl | the replay controller's testbench and reset test in Icarus Verilog |
| make flow | the replay controller (rtl/) through the stock OpenROAD flow, timed at the kit's slow and fast libraries (doc/flow.rst) |
| make cosim | the replay controller's RTL in Icarus (through ngspice's d_cosim) drives the transistor port at ss, 0.9 V, -40 C at 0.7 of the fault-free period over the detection sequence |
| make datasheet RUN=... RUN_NAME=... | doc/datasheet.md and its plots from a finished signoff run, with the waves bench for a caught late read |
| make venv | build/venv from /usr/bin/python3 with numpy, scipy, matplotlib and pytest |

Benches live in benches/ (plain ngspice decks) and nowmask/ (the detection command, which finds the
fault-free period by a bracketed bisection on the slow start and applies the replay protocol, the balance
command, the co-simulation and the waves bench for the datasheet). The read-time model and its bench live in model/
(doc/model.rst). Every bench but power_blocks simulates colcore as extracted from its layout, so the decks
name colcore's inner nets in the extracted, flat form (xdut.xcol.xstore_md) and do not run with
`--schematic`. The detect and sag benches probe whichever form the netlist
brings, so they run with `--schematic` too. The two power decks take the top from spice/nowmask.sp with each block on a supply of its own
(nowmask/supplies.py) and print each block's energy a cycle and its share beside the total. The extracted
colcore has one supply, so power_blocks builds colcore from the schematic blocks of spice/colcore.sp, under
the name colcore_blocks, for the shares of the store, precharge, sense and cells. The replay controller is
SystemVerilog in rtl/, with its testbench, reset test and port model in benches/rtl/ and its notes in
doc/replay_controller.rst; flow/ and nowmask/flow.py take it through the kit's stock OpenROAD flow
(doc/flow.rst). doc/datasheet.md is written by `make datasheet` from a signoff run.
doc/notes.rst keeps the design failures met so far, and doc/design_review.rst the review cases with the
run that covers each. The notes Store timing and crossings, and Supply sag at 0.6 of the fault-free
period, hold the results of `make store-timing`, the store's crossings and `make sag`.
