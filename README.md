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
| DOUT | out | not SO, taken at the rising edge that closes the window and static for one period; settled at least 0.15 T before the next falling edge at 0.6 of the fault-free period, where the controller registers it |
| ERR | out | SO and not F, taken and held as DOUT |

After reset, one cycle with RE low must come before the first read. The controller registers DOUT and
ERR of read n at the falling edge of cycle n+1. After ERR(n) it squashes reads n+1 and n+2, reissues
read n in a stretched cycle of twice the period, then n+1 and n+2. A read is accepted unless ERR of it or
of one of the two reads before it is above 0.8 VDD at the controller's edge.

## Results

colcore is drawn (layout/colcore.py, 56.11 by 101.35 um) and passes the kit's DRC and an LVS match in
`signoff run signoff/colcore.toml`. Every bench of signoff/nowmask.toml that simulates the port takes
colcore as extracted by Magic from that layout, with the decoder, clock buffer and far cells as schematics
with estimated wire loads; the block benches (decoder, column, store), the leakage bench and power_blocks,
which builds colcore from its schematic blocks to split its energy, are schematics.
All figures below come from one run of `bash .ci/run` on a clean clone of commit 61531e0 beside the locked
limits, in ngspice 45 with the kit's sg13_lv models, unless another run is named. It took 79 minutes on 8
cores with two benches at once and exit 0; its spec check passed every row (29 of 29), colcore ended in
`SIGNOFF PASS`, and nowmask ended in `SIGNOFF OPEN` with exit 0: three of its four planted faults were
caught, and the fourth stands in signoff/pending as a listed miss. Every figure of the specification's rows
equals that of the earlier runs of commits 6fadeae, 6566c8e and eb6868c. doc/datasheet.md gives every row
at every corner from the same run.

![drawn column core](doc/colcore_layout.png)

Rows of the specification (limits locked in signoff/nowmask.limits.toml):

| row | limit | result | worst at | source | status |
|---|---|---|---|---|---|
| pattern at 100 MHz, typical | 0 bit errors | 0 | tt_1p20V_27C | extracted | met |
| pattern at 100 MHz, every corner | 0 bit errors | 0 at all five corners | | extracted | met |
| read access, RWL to SO | at most 4 ns | 2.427 ns | ss_0p90V_m40C, -40 C (2.152 ns at 125 C) | extracted | met |
| missed detections, 1.0 to 0.6 of the fault-free period | 0 | 0 at all five corners | | extracted | met |
| false errors at 1 and 2 times the fault-free period | 0 | 0 at all five corners | | extracted | met |
| precharge with two wordlines held | at least 0.9 VDD | 0.954 VDD | fs_1p32V_125C | extracted | met |
| missed detections at 0.7 of the corner's fault-free period, 40 samples | 0 | 0 in every sample | ss_0p90V_m40C | extracted | met |
| read power, 100 MHz, alternating reads | at most 0.1 mW | 0.0961 mW | tt_1p20V_27C | extracted | met |
| array leakage (stretch) | at most 10 uA | 2.36 uA | ff_1p32V_125C | schematic | met |
| model: missed-detection period over timing-fault period, each at a rate of 0.001 | at most 0.7 at ss | 0.567 | ss_0p90V_m40C | model | met |
| model against transistors on read access | at most 10% | 2.44% (1.08% to 2.44% over the corners) | ss_0p90V_m40C | model | met |
| model: false-error rate at four times its fault-free period (stretch) | at most 0.001 | 0 | ff_1p32V_125C | model | met |
| replay controller: failed checks of its testbench | 0 | 0 | | logic (Icarus) | met |
| replay controller: outputs unknown after reset | 0 | 0 | | logic (Icarus) | met |
| replay controller through the stock flow: route and DRC violations | 0 | 0 | | logic (OpenROAD) | met |
| replay controller: setup slack, 5% derate | at least 0 ns | 0.037 ns; slow library 0.085 ns | fast library (1.32 V, -40 C) | logic (OpenROAD) | met |
| replay controller: hold slack, 5% derate | at least 0 ns | 0.055 ns | fast library | logic (OpenROAD) | met |

The plan's interface gave DOUT and ERR 0.1 T before the controller's falling edge (94 ps at 0.944 ns),
less than the kit flop's setup and the derated clock paths need, and the flow missed setup by 0.011 ns.
The port settles both 0.189 T (tt, ss) to 0.230 T (sf) before that edge at 0.6 of the fault-free period, so
it promises 0.15 T, guarded by its own row output_valid at every corner, and the flow takes them there
(doc/flow.rst).

The fault-free period is the shortest at which neither the detection sequence nor the slow start has a
timing fault. The slow start is the critical 0-read as late as it can be: RBL settled at VDD on the keeper,
from an operating point, and the other 14 cells holding 1. Every search bisects on it (detect, detect_mc,
balance, the co-simulation) and confirms the result on the detection sequence. Found by the detect bench:
2.170 ns at tt, 6.945 ns at ss, 1.756 ns at ff, 5.322 ns at sf and 2.002 ns at fs, 1 to 2% longer than
the earlier searches gave from a drooped RBL (2.135, 6.865, 1.736, 5.226 and 1.973 ns, commit 6fadeae). At that period detect also
runs the port from power-up, writes every word through the write port and reads a 1-word and then a
0-word: both reads were right with ERR low at every corner, and an ERR there would count as a false
error. The main sample takes SO through a delay cell, which puts the critical read at 0.6 of the period
well inside the window (design notes). At 0.6 of the fault-free period DOUT and ERR settle at least 0.189 T
before the controller's edge at every corner, and SO after an in-time 0-read is at 0 V at the next falling
edge (detect). In the mismatch row every sample runs at 0.7 of 6.875 ns (ss, found without mismatch once
in the same bench); the samples' own read times, from their critical read at that period, range from 2.26
to 3.25 ns, and no sample misses.

![detection rates](doc/datasheet_rates.png)

The detect sweep at every corner is in doc/detect_sweep.png (`make plot`, from the same run).

Rows of this design, from the block benches (schematic) and the balance bench (extracted colcore):

| row | limit | result | worst at |
|---|---|---|---|
| CLK to the far end of RWL | at most 0.8 ns at ss | 0.619 ns | ss_0p90V_m40C |
| hold latch keeps the old row through the low half | pass | pass at all five corners | |
| RE low raises no wordline and clears the latches | pass | pass at all five corners | |
| precharge pMOS current over one read stack's at 0.1 VDD | at least 2 | 4.21 | fs_1p32V_125C |
| keeper holds a floating RBL for 1 us | pass | pass at all five corners | |
| write of 1 then 0 through the write port | pass | pass at all five corners | |
| store: late discharge raises ERR, none after the edge, no precharge on M_N | pass | pass at all five corners | |
| balance: unsafe steps through M's and F's balance | 0 | 0 of 36 at every corner | |
| DOUT and ERR settled before the controller's edge at 0.6 of the fault-free period (extracted) | at least 0.15 T | 0.189 T | tt_1p20V_27C, ss_0p90V_m40C |
| read power with colcore built from its schematic blocks, each block on a supply of its own (schematic) | at most 0.1 mW | 0.0790 mW | tt_1p20V_27C |
| colcore alone: RWL to SO, and read errors | at most 4 ns, 0 | 1.692 ns at ss, 0 errors at every corner (signoff/colcore.toml, extracted) | ss_0p90V_m40C |
| the controller's RTL (Icarus, d_cosim) drives the port over the detection sequence at 0.7 of the fault-free period: wrong reads delivered (extracted, with the RTL) | 0 | 0 of 11 reads, after 2 ERR events | ss_0p90V_m40C |
| the same run: stretched reissues made by the controller (extracted, with the RTL) | at least 1 | 2 | ss_0p90V_m40C |

Read energy by block at tt, 100 MHz, alternating 0- and 1-reads, each block on a supply of its own in the
same run (power bench on the extracted colcore, power_blocks with colcore built from its schematic blocks):

| block | extracted colcore, pJ a cycle | share | schematic colcore, pJ a cycle | share |
|---|---|---|---|---|
| clock buffer | 0.238 | 24.7% | 0.183 | 23.1% |
| decoder and wordline drivers | 0.118 | 12.3% | 0.118 | 14.9% |
| colcore | 0.605 | 63.0% | 0.489 | 61.9% |
| of which the store | | | 0.361 | 45.6% |
| of which precharge | | | 0.121 | 15.3% |
| of which the sense | | | 0.008 | 1.0% |
| far cells (array) | 0.000002 | 0% | 0.000001 | 0% |
| the port | 0.961 | | 0.790 | |

The extracted colcore is one flat block with one supply, so its split comes from the schematic run only.
The clock buffer takes more with the extracted colcore, most likely for the drawn core's clock wiring,
which the schematic lacks.

Planted faults, each caught in the runs of eb6868c, 6fadeae and 61531e0: the precharge pMOS drawn at 0.3 um fails the precharge
row, the RBL via left out of the layout fails LVS (signoff/colcore.toml), a squash count of one in the
controller fails its testbench, and the complement clock's pull-up drawn at 0.5 um makes M sample late and
moves the model's detection margin at ss to 0.771 against its limit of 0.7. The read stack's driver drawn
at 1.5 um, which failed the model's detection margin on the earlier store, no longer moves a model figure
past its limit (0.526 against 0.7 at ss); it stays in the run as a listed miss, with the other slips tried
in the design notes.

Outside CI:

- The store bench at the crossings that the ranges allow (ss at 1.32 V and -40 C, ff and fs at 0.9 V and
  125 C, sf at 1.32 V and -40 C; `signoff sim ... store --at vdd=...`, schematic, store of commit df72005):
  every row holds (Store timing and crossings). The decoder and column benches were run at the crossings on commit c51da66 and have not
  changed since. The only passives are the estimated wire capacitors, so the passive-against-transistor
  crossing has no kit passive to move.
- `make err-skew` gave 0 capture errors at ff and ss (commit 7fc0b62). `make powerup`, its decks with steps
  of at most 100 ps (commit d86db23, extracted colcore): the RE-low deck reads
  right at the second edge at all five corners, and the read-first deck returns 0 with ERR low at the first
  edge and reads right at the second at all five corners, the case that the RE-low cycle after reset exists
  for. With 500 ps steps the read-first deck had stopped at fs with 'timestep too small'.
- `make detect-late-address` (commit 46016ba, all five corners, extracted colcore): from 1.0 down to 0.6 of
  the fault-free period, 16 timing faults at every corner, all detected, no missed detection and no false
  error; outputs settled at least 0.175 T before the controller's edge at 0.6.
- `make tff-sweep` (commit e267386, all five corners, extracted colcore): 31 steps of 2 ps centred on the
  detection sequences' boundary, bisected to about 2 ps (2.134 ns at tt, 6.774 ns at ss, 1.725 ns at ff,
  5.206 ns at sf, 1.951 ns at fs): 25 to 29 timing faults at each corner, all detected, and no missed
  detection, no false error and no precharge on a faulting read.
- `make store-timing` (commit d829551, schematic store of commit df72005): every search found its boundary
  at all five corners. The ERR capture takes an SO that crosses 11 to 62 ps after the closing edge, and M
  needs SO 92 ps (ff) to 395 ps (ss) ahead of the falling edge (Store timing and crossings).
- `make sag` (commit d829551, schematic colcore): no clean level at tt, ff or ss at 1.0 V, because the
  unsagged supply already misses two detections at 0.6 T_ff at each (listed; Supply sag at 0.6 of the
  fault-free period).
- `make sweep CORNER=slow VDD=0.9 PERIODS=3n:12n TRIALS=1000` is recorded in doc/sweep_slow_0p9V.txt
  (commit eea1ad0, the present store; model, from block runs on the extracted colcore).

The CI run simulated 141.8 CPU-minutes, planted faults included, over the budget of 120, and took 79
minutes, over the 30-minute aim (both listed). A second clean-clone run, of commit c990b3f with nothing
beside it, passed the same checks and simulated 124.6 CPU-minutes in 67 minutes. doc/budget.rst has the count bench by bench. The pending
list (signoff/pending) holds every row not met and every part not built, with its reason.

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
