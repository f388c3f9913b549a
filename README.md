# nowmask

nowmask is a 16-word by 16-bit register-file read port for IHP SG13G2 (sg13_lv devices, one supply of
0.9 to 1.32 V, -40 to 125 C) that flags its own late reads in the manner of Razor. A controller core
can run it near its real delay and replay a failed read instead of guard-banding the clock. Its main
figure is zero missed timing faults.

The read bitline (RBL) evaluates in the high half of CLK and is sampled at the falling edge by a
dual-rail store. The low half is both the precharge phase and the detection window. Precharge starts
only when the store decided "discharged" (M_D). When it decided "not discharged" (M_N), precharge stays
off, a half-cycle hold latch ORed into the wordline driver keeps the read's wordline on, and a late
discharge reaches the sense output inside the window, where the error evaluator raises ERR. ERR is
captured at the rising edge that closes the window and held for one period. DOUT is driven from the same
decision, so data, precharge and ERR cannot disagree.

## Block diagram

```
            CLK ──► clkbuf ──► clk, clkb ─────────────────────────────┐
                                 │                                    │
   RE, A[3:0] ──► decoder: address buffers, 2-to-4 predecoders,       │
                  row NAND, hold latch ─► RWL = CLK·dec + hold        │
                                 │ RWL[15:0]                          │
                                 ▼                                    ▼
   WWL[15:0], ──► array: 14 cells (rows 2..15)   colcore: 2 cells (rows 0, 1),
   WBL, WBLB      + 15-column RWL loads  ─RBL─►  precharge + keeper, sense, store ──► DOUT, ERR
```

| block | file | contents |
|---|---|---|
| cell8t | spice/cell8t.sp | 6T storage, write port, two-device read stack |
| array | spice/array.sp | rows 2 to 15 of the critical column, RWL loads of the other 15 columns, wire loads |
| decoder | spice/decoder.sp | static NAND decoder, per-row hold latch and NAND-NAND OR driver |
| clkbuf | spice/clkbuf.sp | local clock buffer, CLK and an early CLKB |
| precharge | spice/precharge.sp | precharge pMOS on the gated PCB and a keeper gated by SO |
| sense | spice/sense.sp | dynamic sense inverter with its hold nMOS |
| store | spice/store.sp | dual-rail main-sample store, precharge gate, DOUT latch, error evaluator and ERR flop |
| colcore | spice/colcore.sp | the column core that will be drawn: two cells, precharge, sense, store |
| nowmask | spice/nowmask.sp | the top: clock buffer, decoder, colcore and array |

The array block holds the 14 far cells and the loads of all 16 wordlines, because the two cells next to
the periphery belong to the drawn column core.

## Ports and timing

| port | direction | timing |
|---|---|---|
| CLK | in | 50% duty, through the port's own buffer |
| RE, A[3:0] | in | change at the earliest 0.1 ns after the falling edge of the previous read; latest 0.8 ns before the rising edge at ss, 0.9 V, -40 C (decoder bench) |
| WWL[15:0], WBL, WBLB | in | write port, driven by the bench |
| DOUT | out | the main-sample decision; sampled with ERR at the falling edge after the window |
| ERR | out | static from at most T/4 after the window-closing rising edge until the next rising edge |

After reset, one cycle with RE low must come before the first read. After ERR the next read is
squashed, the failed read is reissued in a stretched cycle of twice the period, then the squashed read.

## Results

All figures are from schematic simulations (no layout is drawn yet) in ngspice 45 with the kit's
sg13_lv models, made by `signoff run signoff/nowmask.toml` in CI unless another run is named.

RESULTS_TABLE

The model, the replay controller and the layout of colcore are not built yet; their rows stand in
signoff/pending with every row not met, each with its reason.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
  means that everything that failed is on the pending list.
- ngspice (45 or later) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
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

Benches live in benches/ (plain ngspice decks) and nowmask/ (the detection command, which finds the
fault-free period by a bracketed bisection and applies the replay protocol). doc/notes.rst keeps the
design failures met so far, and doc/design_review.rst the review cases with the run that covers each.
