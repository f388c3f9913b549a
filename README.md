# nowmask

nowmask is a 16-word by 16-bit register-file read port for IHP SG13G2 (sg13_lv devices, one supply of
0.9 to 1.32 V, -40 to 125 C) that flags its own late reads in the manner of Razor. A controller core
can run it near its real delay and replay a failed read instead of guard-banding the clock. Its main
figure is zero missed timing faults.

The read bitline (RBL) evaluates in the high half of CLK. At the falling edge a dual-rail main sample M
takes the sense output (SO), and a firm M_D starts precharge. The low half is both the precharge phase
and the detection window. When M fires M_N, or has not resolved, precharge stays off, a half-cycle hold
latch ORed into the wordline driver keeps the read's wordline on, and a late discharge still raises SO
inside the window. A timing record F is set only if M_D was firm within a fixed delay after the falling
edge. At the rising edge that closes the window, kit flops take ERR = SO and not F, and DOUT = not (SO or
F), and hold both for one period. No output waits on M's own resolution, which can take nanoseconds at
0.9 V and -40 C, so a hovering M gives ERR with the right DOUT.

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
| store | spice/store.sp | dual-rail main sample M on CLKB, precharge gate, sense hold, timing record F (kit latch after three delay cells), DOUT and ERR kit flops on CLK |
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
| DOUT | out | not (SO or F), taken at the rising edge that closes the window and static for one period; the controller registers it at the next falling edge |
| ERR | out | SO and not F, taken and held as DOUT |

After reset, one cycle with RE low must come before the first read. The controller registers DOUT and
ERR of read n at the falling edge of cycle n+1. After ERR(n) it squashes reads n+1 and n+2, reissues
read n in a stretched cycle of twice the period, then n+1 and n+2. A read is accepted unless ERR of it or
of one of the two reads before it is above 0.8 VDD at the controller's edge.

## Results

All figures are from schematic simulations (no layout is drawn yet) in ngspice 45 with the kit's
sg13_lv models, made by `signoff run signoff/nowmask.toml` in CI unless another run is named.

Rows of the specification (limits locked in signoff/nowmask.limits.toml):

| row | limit | result | worst at | source |
|---|---|---|---|---|
| pattern at 100 MHz, typical | 0 bit errors | 0 | tt_1p20V_27C | schematic |
| pattern at 100 MHz, every corner | 0 bit errors | 0 at all five corners | | schematic |
| read access, RWL to SO | at most 4 ns | 1.538 ns | ss_0p90V_m40C, -40 C (1.377 ns at 125 C) | schematic |
| missed detections, 1.0 to 0.6 of the fault-free period | 0 | 0 at all five corners | | schematic |
| false errors at 1 and 2 times the fault-free period | 0 | 0 at all five corners | | schematic |
| precharge with two wordlines held | at least 0.9 VDD | 0.907 VDD | fs_1p32V_125C | schematic |
| missed detections at 0.7 of each sample's fault-free period, 40 samples | 0 | 1 (sample 1), not met | ss_0p90V_m40C | schematic |
| read power, 100 MHz, alternating reads | at most 0.1 mW | 0.0477 mW | tt_1p20V_27C | schematic |
| array leakage (stretch) | at most 10 uA | 2.36 uA | ff_1p32V_125C | schematic |
| model: detection margin, agreement, false-error rate | | not built | | |
| replay controller: bench, reset test, flow | | not built | | |

Fault-free periods found by the detect bench (schematic): 1.27 ns at tt, 4.03 ns at ss, 1.05 ns at ff,
3.13 ns at sf and 1.18 ns at fs. Over the 40 mismatch samples at ss it ranged from 3.41 to 5.30 ns.

The detect sweep is plotted in doc/detect_sweep.png, which `make plot` writes from the same run's detect
logs (`python3 -m nowmask.plots`).

![detection sweep](doc/detect_sweep.png)

Rows of this design, from the block benches (schematic):

| row | limit | result | worst at |
|---|---|---|---|
| CLK to the far end of RWL | at most 0.8 ns at ss | 0.619 ns | ss_0p90V_m40C |
| hold latch keeps the old row through the low half | pass | pass at all five corners | |
| RE low raises no wordline and clears the latches | pass | pass at all five corners | |
| precharge pMOS current over one read stack's at 0.1 VDD | at least 2 | 2.84 | fs_1p32V_125C |
| keeper holds a floating RBL for 80 ns | pass | pass at all five corners | |
| write of 1 then 0 through the write port | pass | pass at all five corners | |
| store: late discharge raises ERR, none after the edge, no precharge on M_N | pass | pass at all five corners | |

All figures above come from one run of `bash .ci/run` (`signoff run signoff/nowmask.toml`) on a clean
clone. Its last line is `SIGNOFF OPEN`: the mismatch row is missed by one read and stands on the pending
list, and the model, the replay controller and their rows are not built. It took 14.6 minutes on 8 cores
and 111 CPU-minutes; the mismatch bench spanned 10.6 minutes of it, over its aim of 10 minutes (listed).

The model, the replay controller and the layout of colcore are not built yet; their rows stand in
signoff/pending with every row not met, each with its reason.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
  means that everything that failed is on the pending list.
- ngspice (45 or later) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout's Python with the klayout.db module, named by `$PYTHON_EXE`, for `make layout`; signoff brings
  Magic and netgen for the layout checks and the extraction.
- Python 3 with numpy, scipy and pytest (`.ci/run` installs the packages), and GNU make.

## Use

    make typ     # checkerboard and inverse written and read at 1.2 V and 27 C
    make test    # the whole CI check: decks, pytest, signoff on each configuration, pending, run times

Other targets:

| target | what it runs |
|---|---|
| make corners | every row of signoff/nowmask.toml at every corner |
| make mc VDD=0.9 | the mismatch row: 40 samples at ss, 0.9 V, -40 C |
| make sim BENCH=detect CORNER=ss_0p90V_m40C | one bench at one corner |
| make decks | writes the generated decks (pattern, access, power, precharge, power-up) |
| make tff-sweep | 2 ps steps across the fault-free period at every corner (long) |
| make powerup | the power-up transient with and without the RE-low cycle |
| make err-skew | ERR captured by a kit flop whose clock is skewed by -0.3 to +0.3 ns, at ff and ss |
| make detect-late-address | detect with A and RE at their latest arrival |
| make plot | doc/detect_sweep.png from the last signoff run |
| make layout | build/layout/colcore.gds from layout/colcore.py (every signoff target runs it first) |
| make layout-picture | doc/colcore_layout.png from the drawn core |

Benches live in benches/ (plain ngspice decks) and nowmask/ (the detection command, which finds the
fault-free period by a bracketed bisection and applies the replay protocol, and the balance command).
Every bench simulates colcore as extracted from its layout, so the decks name colcore's inner nets in the
extracted, flat form (xdut.xcol.xstore_md) and do not run with `--schematic`. doc/notes.rst keeps the
design failures met so far, and doc/design_review.rst the review cases with the run that covers each.
