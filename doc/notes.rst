Design notes
============

Each note is a failure met while designing, with its cause and the fix. Figures come from schematic
simulations in ngspice on the kit's sg13_lv models; the run that made each is named.

Decoder: two wordlines on together at the rising edge
------------------------------------------------------

The first OR driver was an AOI21 (CLK, dec, hold) into an inverter. At ss, 0.9 V, -40 C the old row
dropped 0.95 to 1.27 ns after CLK, about 0.3 ns after the new row was up, so two cells shared RBL at
the start of a read. The cause was the latch delay in series with a slow two-pMOS pull-up and the
inverter. The driver is now NAND(NAND(CLK, dec), holdb), the latch writes holdb directly, and its pull-up
is clocked by CLKB, which the clock buffer takes one stage earlier than CLK. The old row now drops 0.65 ns
after CLK at ss while the new one rises at 0.61 ns (decoder bench).

Store: a decision latch stuck half-way
--------------------------------------

When SO moved while the StrongARM latch was resolving, the input device of the falling side turned off
and left that side floating. One rail then sat at a partial level for the whole low half and neither
rail fired. CLKB-gated nMOS from the internal nodes to the tail now hold both sides statically whatever
SO does after the decision (store bench, 2 ps sweep of the SO edge at ss and ff).

Store: slow regeneration at the slow corner
-------------------------------------------

At ss, 0.9 V, -40 C the supply is close to the sum of the nMOS and pMOS thresholds, so the latch barely
regenerates near its balance point (time constant 0.7 to 1 ns). A 0.25 ps step of the SO edge left both
rails inactive at the rising edge. Resizing moved this by 20 ps only. We added a detector (nf) that
raises ERR for a read whose decision has not resolved by the rising edge. A decision that resolves late
in the low half but before the rising edge is not covered yet (see the design review table, S2).

Sense inverter: trip point near mid-rail
----------------------------------------

The sense inverter's trip cannot be pushed far above mid-rail with one inverter at 0.9 V and -40 C,
because it is capped near VDD - |Vtp|, and a longer nMOS has a lower threshold in this kit. A wide,
long pMOS (1/0.3 um) gives 0.47 to 0.53 VDD. The read still meets its budget (1.47 ns RWL to SO at ss,
column bench).

Whole port: ERR not captured below 0.85 of the fault-free period
----------------------------------------------------------------

In the detect bench at tt (fault-free period 1.248 ns) every 0-read of the critical cell at 0.8 of the
fault-free period and below decided "not discharged" with no ERR, so each fault was missed. The same
held at ss (3.87 ns, from 0.8 down) and ff (1.04 ns, from 0.75 down). The late discharge raised SO 0.1 ns
after the falling edge, but the error latch took another 0.3 ns to set and the ERR flop's master closed
at the rising edge before it flipped. At 0.6 of the fault-free period only about 0.1 of that period lies
between SO and the closing edge, so the detection chain must be much faster than that, or the window
must reach past the rising edge.

The store now keeps the evaluator armed past the rising edge. A six-inverter chain inside the store makes
a delayed clock (clke, clkeb), the sample latch resets only after the capture so mn stays up as the
arm, and the master of the ERR flop closes at the delayed edge. The set path is a two-high stack (SO,
arm) straight onto the master's input, which cut SO to master from 175 ps to 63 ps at tt. The window
closes 52 ps after CLK at ff, well before the next read can move SO (about 0.45 ns). The whole-port cases
at tt now raise ERR on the critical read at 0.6 and 0.8 of the fault-free period and none at 1.0. The
sample latch now resets later in the high half, 0.31 ns after CLK at tt against a 0.375 ns high half at
0.6 of the fault-free period, which leaves little margin.

Store: decisions unresolved at 0.6 of the fault-free period
-----------------------------------------------------------

With the window reaching past the rising edge, detect at every corner caught every fault down to 0.65
of the fault-free period, but at 0.6 (tt and ss) some 1-reads showed neither or both rails just before
the window closed, and at tt the caught fault's ERR was still mid-rail where the controller samples it.
The sample latch reset only after the delayed capture, 0.31 ns into a 0.373 ns high half at tt, so the
next decision started from a half-reset latch. The sample latch now resets at the rising edge again, a
small arm latch set by mn holds the evaluator armed until the delayed edge, nf can rise only in the low
half or after the capture, and the ERR flop is made of clocked inverters (three stages from the error
node to ERR). The store is reset 0.19 ns after CLK at tt and 0.51 ns at ss (store bench), within the
high half at 0.6 of the fault-free period at every corner.

Whole port: DOUT behind the decision at the fault-free period
-------------------------------------------------------------

At the fault-free period at tt the critical 0-read resolved "discharged" so late that DOUT still showed
the previous 1 just before the window closed. DOUT follows the decision through its latch about 0.1 ns
after the rail fires. The benches sample DOUT together with ERR at the falling edge after the window,
which is where the replay controller takes both.

Whole-port runs: operating point and run time
---------------------------------------------

The first whole-port runs spent most of their time in the operating point, which needed gmin and
source stepping at ss, 0.9 V, -40 C (27 s of a 45 s run), and about 9 s for each cycle at 100 MHz
with reltol 1e-4 and a 50 ps step limit. The benches now start with `uic` from states set by `.ic` on
every latch, cell and the store (the first cycle has RE low, as after reset), use reltol 1e-3 with
Gear integration and a 0.5 ns step limit, and save only the nodes they measure. The access time moved by
less than 1 ps, and a cycle now takes about 2 s.

Whole-port runs: timestep too small
-----------------------------------

In one full CI run, one detect run at sf (0.7 of the fault-free period) and three mismatch samples
stopped with "timestep too small" at the kit buffer that drives CLK (node xbclk.net1). The same decks
ran through with reltol 1e-4. The detection command now runs a deck that stops this way once more with
reltol 1e-4 and keeps both logs; any other error, or a second stop, fails the bench.

The pattern deck, which signoff runs as it is, stopped the same way at tt 532 ns in (CI run of 5cd6c69)
and then ran with reltol 1e-4, at about 530 s a corner. With reltol 1e-3 and steps of at most 100 ps in
place of 500 ps it runs through at all five corners in about 280 s each (signoff sim of the pattern
bench on the extracted colcore, one run a corner, on the deck of commit cf913cd); with reltol 1e-3 and
500 ps steps it stops at tt again (the same run).

The power-up read-first deck had stopped the same way at fs, in the bench's clock buffer during the supply
ramp (commit 7fc0b62). With the same limit of 100 ps on its steps both power-up decks run through at all
five corners (signoff sim on the extracted colcore, commit d86db23).

To cut the pattern deck's CPU time we then tried longer step limits, with reltol 1e-3, on the deck of
commit ab0a1ac (signoff sim of the pattern bench on the extracted colcore, one run a corner). CPU time is
ngspice's own total from rusage, on a machine shared with other runs. At 300 ps the deck stopped at tt in
the same buffer 512 ns in, having spent no fewer iterations per nanosecond than at 200 ps. At 200 ps it
runs through at every corner with no bit error and no ERR, as at 100 ps, so the deck now uses 200 ps. The
saving is small (9% of CPU, 10% of iterations), because most time steps are set by the edges of the
stimulus and the switching of the port and not by the limit.

.. list-table::
   :header-rows: 1

   * - step limit
     - corner
     - result
     - CPU (s)
     - iterations
   * - 100 ps
     - tt_1p20V_27C
     - 0 bit errors, 0 ERR
     - 184.4
     - 37993
   * - 200 ps
     - tt_1p20V_27C
     - 0 bit errors, 0 ERR
     - 165.3
     - 34321
   * - 300 ps
     - tt_1p20V_27C
     - timestep too small at 512 ns (node xbclk.net1)
     - 142.7
     - 27468
   * - 200 ps
     - ss_0p90V_m40C
     - 0 bit errors, 0 ERR
     - 188.9
     - 33503
   * - 200 ps
     - ff_1p32V_125C
     - 0 bit errors, 0 ERR
     - 185.8
     - 32680
   * - 200 ps
     - sf_0p90V_m40C
     - 0 bit errors, 0 ERR
     - 205.3
     - 33905
   * - 200 ps
     - fs_1p32V_125C
     - 0 bit errors, 0 ERR
     - 195.4
     - 33975
   * - 100 ps
     - ss_0p90V_m40C
     - 0 bit errors, 0 ERR
     - 206.5
     - 36655
   * - 100 ps
     - ff_1p32V_125C
     - 0 bit errors, 0 ERR
     - 209.2
     - 37126
   * - 100 ps
     - sf_0p90V_m40C
     - 0 bit errors, 0 ERR
     - 212.0
     - 36528
   * - 100 ps
     - fs_1p32V_125C
     - 0 bit errors, 0 ERR
     - 219.0
     - 38480

Over the five corners the deck took 940.6 s at 200 ps against 1031.1 s at 100 ps.

Sense: SO slow to fall after precharge under mismatch
-----------------------------------------------------

In the mismatch run at ss, 0.9 V, -40 C, three of 40 samples missed one read at 0.7 of their own
fault-free period. In each, the 1-read that follows the stretched reissue of a failed 0-read had neither
rail fired when its window closed. After the reissue's precharge, PCB rises at the start of the next high
half and the sense inverter must pull SO down through its input nMOS and the hold nMOS, both minimum
width. At ss that took most of the short high half, so SO was still near 0.5 VDD at the falling edge
(0.53 V on sample 10) and the store could not resolve. The pull-down is now 0.3 um (input) and 0.8 um
(hold). SO on sample 10 is then 0.32 V at the falling edge and the read resolves "not discharged". RWL to
SO at ss moved from 1.473 to 1.490 ns (column bench), and the trip point stayed at 0.47 VDD.

Store: unresolved decision without ERR at sf
--------------------------------------------

The 2 ps sweep across the fault-free period (make tff-sweep) at sf, 0.9 V, -40 C found 10 missed
detections between 22 and 10 ps below the fault-free period of 3.134 ns. The critical 0-read's SO crossed
the store's threshold at the falling edge, the latch regenerated too slowly to bring either rail to a
clean level before the window closed, and the unresolved-read detector (nf) did not raise ERR from the
half-risen rail. DOUT kept the previous 1 and the next 1-read, with RBL not restored, read 0. The
regeneration at sf and ss is the cause (the latch's time constant is near 1 ns where VDD is close to the
sum of the thresholds). The detect row's 0.05 steps did not land in this window. The store was rebuilt so
that no output waits on the decision (see the notes on the fail-safe store below).

Mismatch row: ERR mid-rail at the window edge
---------------------------------------------

The mismatch row (40 samples at ss, 0.9 V, -40 C, each at 0.7 of its own fault-free period) was run
with each store and sense revision, and these attempts are recorded for it:

1. Store with the evaluator armed past the rising edge: one to three missed reads in a few samples, and
   three samples stopped with "timestep too small".
2. Store with the sample latch reset at the rising edge: three samples missed one read each, the 1-read
   after a stretched reissue left unresolved (SO slow to fall after precharge).
3. Stronger sense pull-down: no missed read in 40 samples, with the fault-free period found in four
   steps from a bracket of 0.9 to 1.35 times the estimate.

With the bracket narrowed to 1.0 to 1.2 and three steps, which finds each sample's fault-free period
more closely, sample 1 (3.414 ns) misses one read at 0.7 of it: the last late 0-read's ERR is still
mid-rail at the falling edge where it is sampled. The late discharge lands near the delayed capture edge,
and the ERR capture latch then regenerates slowly at ss, as the sample latch does. This store was then
replaced by the fail-safe store below, and the row now runs every sample at 0.7 of the corner's fault-free
period.

Fail-safe store: the timing record missed clean reads
-----------------------------------------------------

The rebuilt store takes DOUT and ERR from SO at the window's close and keeps a timing record F of a firm
M_D a fixed delay after the falling edge. With F as a kit flop clocked by one or two delay cells, F stayed
low on a read whose SO had settled 3 ns before the falling edge at ss, ff and sf (store alone, 10 ns
period), so every such 0-read raised ERR. md was firm 0.62 ns after the falling edge at ss and the flop
clocked 0.85 ns after it, but the kit flop needs about 0.3 ns of setup at ss, 0.9 V, -40 C. Short delay
cells (sg13g2_dlygate4sd1_1) track M across the corners, where one long cell does not (0.68 ns at ss against
0.31 ns at ff). F now closes three short delay cells after M starts (0.93 ns at ss, 0.31 ns at tt after the
falling edge, store bench).

Fail-safe store: a short window reused the previous read's F
------------------------------------------------------------

The balance bench, run at 0.6 of a fault-free period estimated from colcore alone, found F's clock after
the edge that closes the window at every corner (0.40 ns against a low half of 0.34 ns at tt). The ERR flop
then took the previous read's F, so a late 0-read after an in-time 0-read would raise no ERR. F is now a
kit latch (sg13g2_dllrq_1) that follows md until its delay and is cleared in the high half after the
output flops have closed, so no read can see another read's F.

Fail-safe store: late reads beyond the window and slow outputs
---------------------------------------------------------------

The detect bench at tt with the first fail-safe store missed 14 reads between 0.70 and 0.60 of the
fault-free period. The critical read's SO crossed about 0.1 ns before the closing edge, and the output
flops, with their setup, took it as low. Closing the flops a delay cell later (0.11 ns at tt) caught the
read but left ERR at 0.57 V and DOUT at 0.61 V at the controller's falling edge at 0.75 of the fault-free
period, because the clock buffer and the kit flop's clock-to-output delay already use most of a low half
of 0.5 ns. Three changes followed:

- The flops close on CLK itself. F and SO are kept until a delay cell after CLK, F by clearing it only
  then and SO by a sense hold (HOLD) that stays open until then, so the precharge can end early while
  what the flops take stays put.
- DOUT is taken as NOR(SO, F). A firm F means a 0-read that was complete in time, so DOUT does not depend
  on SO then.
- M runs on CLKB, which leads CLK, so a read must end a little earlier to count as in time, and the
  window behind it is wider by the same amount.

Fail-safe store: DOUT and ERR disagreed on a late SO
----------------------------------------------------

At ff, 0.65 of the fault-free period, the critical read gave DOUT 0 and ERR 0 (detect bench). Its SO rose
just before the close. The DOUT flop's input (one NOR gate) saw it, but the ERR flop's input (a nor2b, with
its inverter) did not. The read was accepted, the next 1-read started from a discharged RBL and returned
0. ERR's input is now NOR(not SO, F) and DOUT's is NOR(ERR's input, F), one gate later, so a late SO that
the DOUT flop takes as high reaches the ERR flop first.

Sense: port name shorted the hold device
-----------------------------------------

When the sense inverter's hold gate became its own port (HOLD), the inner node between the input nMOS
and the hold nMOS was still called hold. SPICE names are not case-sensitive, so the port and the node were
one net, the hold nMOS shorted HOLD to ground and SO stayed near 0.8 V on a 1-read at tt (detect bench
estimate run). The inner node is now foot.

Precharge bench: RBL read after the wordlines dropped
-----------------------------------------------------

The precharge bench read RBL where PCB crossed VDD/2 on its way up. With the new store PCB releases 0.2 ns
after CLK at fs, after the held wordlines have dropped, and the release couples RBL up to 1.36 V, above
VDD. The bench now reads RBL at the rising edge that ends the low half, where both wordlines are still
held. The precharge pMOS went from 2 to 3 um, which gives 0.954 VDD at fs (precharge bench, schematic).

Layout: wiring on the sample latch slowed F
-------------------------------------------

The first drawn core routed the latch through wide channels and left about 11 fF on sd and sn and 10 fF on
md. At tt, F then missed md on a clean 0-read and ERR was raised. On the schematic 3 fF on each of sd, sn,
md and mn passed and 6 fF failed. The latch is now drawn as compact inverter columns (about 2.5 fF on sd
and sn, 6.4 fF on md, extracted).

Sense: SO slow to fall after a precharge at ss (extracted core)
----------------------------------------------------------------

With the extracted colcore at ss (first full run on it), the 1-read behind a stretched reissue fired M_D
and returned 0 at 0.95 down to 0.80 of the fault-free period. SO carries 16 fF of extracted wiring, the
sense hold closes only a delay cell after CLK, and the 0.3 um input nMOS then took about 1.5 ns to bring
SO from VDD to 0.28 V, which was still above what M reads as low at the next falling edge. The sense
pull-down is now 0.8 um (input) and 1.6 um (hold). The trip stayed at 0.48 VDD and RWL to SO at ss moved
from 1.585 to 1.581 ns (column bench, schematic). The misses between 0.80 and 0.95 are gone on the next
full detect run (signoff sim signoff/nowmask.toml detect, commit 2227c02).

Extracted core: a slower read and a longer fault-free period
------------------------------------------------------------

The drawn colcore is 63 um tall, so RBL and SO run the whole core and carry 7.9 fF and 16 fF of wiring,
and CLKB 20 fF. Against the schematic the critical read from CLK to SO grew from 0.63 to 0.93 ns at tt
(balance bench estimate runs), and the fault-free period from 1.43 to 1.84 ns at tt and from 4.36 to
5.83 ns at ss (detect). Read access at ss stays under its limit (2.52 ns at -40 C, access bench).

Whole port: the critical read finishes after the window at 0.60 to 0.70
------------------------------------------------------------------------

The fault-free period is set by F, which needs SO across M's threshold at about the falling edge, so it
came out at about 2.1 times the CLK to SO time. At 0.6 of it the window closed only about 0.25 times the
read time after the read's SO edge, and SO's slow final rise, the inverter and NOR in front of the ERR flop
and that flop's setup used more than that on the extracted core. The read was then taken as a 1 with ERR
low (detect: 4 to 6 misses between 0.60 and 0.70 at every corner). At tt, 0.6 of the fault-free period,
SO crossed 0.947 ns after CLK, the ERR flop's input rose 0.19 ns later and the window closed 0.156 ns after
SO, while the kit flop needs about 0.15 ns of setup for an input edge that slow. Four attempts:

- Closing the flops a delay cell late caught the read, but left ERR at 0.57 V at the controller's edge at
  0.75 of the fault-free period.
- Closing them on CLK with M on a delayed clock, and then M on CLKB with a stronger sense pull-up, moved
  the misses by a few percent of the period.
- Closing the flops two delay cells late, with DOUT and ERR formed after them, put DOUT at 0.894 V at the
  controller's edge at the fault-free period (0.33 ns to the clock, 0.21 ns clock to output and a slow gate
  after it). Pulsed latches instead gave a 35 ps pulse at tt and the same setup for a slow edge. At ss the
  hold of SO, which now ran two delay cells into the next high half (1.85 ns), kept SO high through the
  1-read after a replay, and M fired on it (missed at 0.80).
- M now takes SO through one delay cell (sg13g2_dlygate4sd1_1, 0.18 ns at tt, 0.6 ns at ss), and the
  output flops still take SO itself at CLK. A read must end a delay cell earlier to count as in time, so
  the fault-free period grows by two delay cells (tt 1.84 to 2.14 ns, ff 1.57 to 1.74, ss 5.83 to 6.80),
  and at 0.6 of it the ERR flop's input settles 0.20 ns before the close at tt. Delay cells track the read
  across the corners, as they do for F. The sense hold now ends a kit buffer after CLK, so SO falls early in
  the next high half. SO also lost the load of M's input pair and sob, and the read got 4% faster.

Balance bench: no CLK edge found at ss
--------------------------------------

Once the balance bench drove colcore through the port's clock buffer, CLK at colcore lagged its ideal
source by more than the 0.3 ns that the bench searched at ss and sf, and the bench stopped after its first
run. It now searches 0.8 ns behind each source edge.

Model fault: the read-driver slip no longer moves the detection margin past its limit
---------------------------------------------------------------------------------------

The planted slip (tests/faults/read_driver_width.patch: the read stack's driver drawn at w=1.5u) moved the
model's detection margin at ss from 0.651 to 0.737 on the earlier store. Once M takes SO through a delay
cell, the model's setup of M grows by that cell and the margin falls to 0.567 (model bench at ss), and the
same slip gives 0.526 (access error 6.25%), so no row fails. The same slip stops the model bench at tt, ff,
sf and fs, where the faulted stack's current is not positive across the whole swing. Other slips tried at
ss, each one run of the model bench: the keeper at l=0.13u (no read at all, the bench stops), the keeper at
l=0.5u (access error 4.16%, margin 0.554), the sense pull-up at l=0.13u (2.65%, 0.571), the sense pull-down
at w=8u (1.93%, 0.544), the wordline driver's pull-up at w=0.3u (8.01% at ss, 5.88% at tt) and at w=0.15u
(8.36% at ss). The fault stays in signoff/nowmask.toml as a listed miss until a slip is found
that moves a model figure past its limit.

Model fault: a late complement clock
------------------------------------

More slips, each from one run of the model bench at ss (signoff sim, extracted colcore) on a copy with
the slip: M's tail at l=1.3u (t_setup(M) 0.201 ns, margin 0.584), one input device of M at w=8u (0.269 ns,
0.574), one cross-coupled nMOS of M at l=1.3u (the layout script stops, because its gate no longer lines
up with the pMOS above it), the read access device at w=1.5u (margin 0.561 to 0.579 and access error at
most 2.27% at ss, tt and ff), and CLKB's pull-down at l=1.3u or w=0.15u (access error at most 2.73%).
The model takes every one of them in its stride, because each parameter is measured on the same circuit
at the same corner. The margin moves only when M samples later against the pin while the window still
closes on CLK, so the next slips were on CLKB's pull-up in the clock buffer:

- w=0.24u and l=1.3u: the bench stopped, because it looked for colcore's CLKB within 0.8 ns of the pin's
  edge. It now looks up to the pin's next edge. At w=0.24u CLKB then takes about 3 ns to rise at ss, M
  resolves only near the end of the low half, and no offset of the bisection sets F before the window
  closes, so the bench still stops.
- w=0.4u: M resolves about 1.8 ns after the pin's falling edge and F is not firm at the close even with
  SO 1.2 ns ahead of CLKB, so the bench stops.
- w=0.6u: t_setup(M) -0.557 ns, margin 0.714.
- w=0.5u: t_setup(M) -0.802 ns, margin 0.771. This one is planted (tests/faults/clkb_pullup_width.patch),
  as a driver sized for the store's share of CLKB's load alone. The read-driver slip stays in the run as
  a listed miss.

Faults: two layout builds at once
---------------------------------

In the CI run of commit 6566c8e the precharge fault's build stopped in `make layout`: the kit's PCell
library, on loading, writes and deletes fixed files in /tmp (ptap1_code_pre.py), and signoff built the
precharge and read-driver faults side by side, so one build deleted the other's file. The run before had
passed by chance. `make layout` now takes a lock (flock) around the layout script, so builds take turns.

tff-sweep: the 2 ps sweep did not reach the boundary at ss
-----------------------------------------------------------

`make tff-sweep` on commit 46016ba (signoff sim, extracted colcore) took the fault-free period from the
detect row's search, whose four bisection steps end about 0.1 ns apart at ss and 34 ps apart at tt. The
sweep's 15 steps of 2 ps on either side then held timing faults at tt (26), ff (14) and sf (9) but none at
ss: the boundary lay more than 30 ps below the period that the search returned, so the sweep never crossed
it there (fs was stopped before it finished). No step at any corner had a missed detection, a false error
or precharge on a faulting read.

A second attempt (commit 7ccfb3c) let the search itself run nine steps. At tt and ff it stopped: the
bisection runs the short sequence, whose boundary lies a few ps below that of the detection sequences (the
float run still faulted at the short sequence's boundary), and the confirmation's two steps of about 1 ps
up could not reach it. The sweep now keeps the detect row's search and then bisects the detection sequences
themselves, six steps between the search's faulting and fault-free periods, to about 2 ps at ss.

Slow start: RBL above VDD from the initial conditions
-----------------------------------------------------

The slow start first ran, as every other program, with `uic` from `.ic` states: RBL at VDD, SO low and
the store decided "not discharged", with precharge off. At tt the first time step put RBL at 1.57 V, and
it was still 1.208 V, 8 mV above the supply, when the critical read began two cycles later (commit
514dda0, one run at 2.1355 ns outside signoff). Every node without a state starts at 0 V under `uic`, and
the charge that settles them in the first picoseconds reaches RBL through the coupling of the precharge
and keeper devices. With precharge off only the weak keeper pulls RBL back, which takes far longer than
the run. A read from there is slower than any read that the port can meet, so the search on it returned
a fault-free period that was too long.

The slow start now runs from an operating point with its `.ic` states held (no `uic`), so every node starts
consistent with them. RBL then stays at 1.200 V through both RE-low cycles. The operating point needs gmin
stepping at every corner and adds about 19% to the iterations of a search run at ss (316 of 1997).

Power-up run: the critical read starts below VDD
------------------------------------------------

At the fault-free period of the earlier searches (2.1355 ns at tt) the power-up run, every word written
through the write port and a 1-word read before the 0-word, raised no ERR, while the slow start from its
operating point faulted at 2.12, 2.13 and 2.14 ns (runs outside signoff on the tt run's header and
netlist, commit 514dda0 with the operating point of the note above). The 1-read's wordline couples RBL
down, so the 0-read after it starts 8 mV below VDD (1.192 V) and is faster than the slow start's. The
power-up run therefore does not reproduce the ERR that the review saw at that period. It stays in detect
as a check at the period that the slow start gives, where it holds at all five corners, and the slow
start, with RE low ahead of the critical read, stays the case that sets the period.

Store timing bench: bisections at their bracket ends
----------------------------------------------------

When the store bench was split, its setup, resolution and ERR-window bisections went to `make
store-timing`. Its first run there (ss, commit abd5211, schematic store) ended both bisections at an end
of their brackets: store_setup_ps = 200, the late end, and err_window_ps = -200, the early end. These
figures therefore located no boundary. The M bracket reached only 200 ps ahead of the falling edge, while
M's setup at ss is near 400 ps on the present store, and nothing checked that a bracket held a change.

The bench was rewritten for the store of commit df72005. Each search now runs both ends of its bracket
first and prints no figure unless the early end passes and the late end fails, and `make store-timing`
fails when a figure is missing. The brackets are wider (-500 to 2500 ps for M, -1000 to 1000 ps for the
captures). Every search found its boundary at all five corners (Store timing and crossings).

Balance bench: RBL above the supply from the initial conditions
---------------------------------------------------------------

The balance bench starts every run as the slow start first did, from `.ic` states under `uic` with
precharge off. In one of its M-bisection runs at ss (commit 69798c4, the deck rerun outside signoff) RBL
stood at 1.17 V after the first step against a 0.9 V supply and at 1.03 V at the first edge, so its critical
read discharges from above the supply and ends later than the port's would. The same fix as the slow start's (an operating point with the
states held) applies, and the balance runs now take it: at tt (commit of the lean store, schematic
colcore) the bench ran its 36 steps from the operating point with no unsafe step in 102 CPU-s.

Lean store: a sense latch offset lost to drain load
---------------------------------------------------

The first ERR capture of the lean store put SO on one side of a sense latch and an offset device with F
on the other, and it raised ERR on every read (store bench, ss). A sense latch is decided by the side whose
drain node falls first, and that node's capacitance grows with the width of every device on it, so F's
wide device slowed its own side about as much as it added current. Each side now carries the same drain
width, with dummy devices (gate on VSS) where one side has less, and the widths set the trip.

Lean store: a sense latch that did not decide
---------------------------------------------

With SO near the ERR capture's trip, its input device was barely on and its high output resistance
degenerated the regenerating pair. The balance then became stable, and a first F latch stepped to 1 mV
off balance had not decided after 4 ns (ss, bisection deck on the store's devices). Clocked keep devices
from each drain node to the tail, of a third to a half of the input width, now give both sides a low
resistance to the tail whatever the input does. The capture's time constant fell from 122 to 70 ps at ss.

Lean store: a slow time constant at sf
--------------------------------------

At sf the fast pMOS loads of the sense latches, at minimum length, set a common mode of 0.76 V where
their conductance takes most of the pair's gain, and the time constants were 146 ps (F) and 133 ps (ERR
capture), against 74 and 72 ps at ss. Loads of 0.25 um length give 71 ps at sf and 75 and 72 ps at ss
(bisection deck, reltol 1e-6). Longer loads (0.4 um) save 6 fJ a cycle but lose 8 to 10 ps at ss.

Lean store: SO discharged under precharge before HOLD fell
----------------------------------------------------------

The first own sense hold took HOLD from an inverter on PCB. PCB falls slowly under the 3 um precharge
device, so at tt RBL was restored 150 ps before HOLD fell, and in an in-time 0-read SO dropped to 0.33 V
before the window closed. DOUT then read 1 with ERR low, two missed detections at the fault-free period
(detect at tt, schematic colcore). md and CLKB now pull HOLD down through a stack of their own, as the
precharge gate does, so HOLD falls with PCB, and SO stays at the rail.

Lean store: kickback of the captures on a held SO
-------------------------------------------------

After an in-time 0-read SO is held only dynamically, with its pull-down open and its pull-up off. The
tails of the DOUT and ERR captures, switching on at the rising edge, pulled it from 1.32 to 0.88 V at tt
through their input devices' gate capacitance (same run). The captures now take SO through one inverter
(soc), which costs an inverter delay in the capture setup and leaves SO at 1.27 V through the edge.


Whole-port runs on colcore's schematic: flat probe names
--------------------------------------------------------

`signoff sim ... --schematic` gives the command benches a netlist that holds colcore's schematic, which
keeps its hierarchy (xstore.md). The benches took every netlist that defines colcore as the extracted
core and probed the flat names (xstore_md), so the first run of each whole-port bench on the schematic
stopped with "no such vector" (the sag bench at tt, commit df72005). A netlist's colcore now counts as
drawn only when it does not instance the store.

Whole port: ERR late at the controller's edge at tt
---------------------------------------------------

At tt, 1.2 V, on the same schematic, the fault-free period falls to 1.579 ns, so 0.6 T_ff leaves 0.47 ns
from the source edge that closes the window to the controller's edge. The store's CLK rises 0.21 ns after
the source edge, and ERR of a late 0-read passes 0.8 VDD 0.30 ns after that, 31 ps after the controller's
edge, where it stands at 0.81 V. The controller takes it as low, precharge never runs, and the 1-read
after it returns a mid-rail DOUT that is accepted. The detect bench's output_valid_share is 0.069 at
0.6 T_ff there, against 0.15.

Lean store: a hold latch that favoured its last state
-----------------------------------------------------

The first NAND hold latches took their set and reset straight from the sense nodes (ea, eb) on the device
next to the output. That device's channel forms only when the latch's other input holds the lower device
on, so the sense node that had set the latch last carried more gate capacitance, and the capture leaned
towards its previous decision. At fs, 0.9 V, 125 C the ERR capture then kept ERR high on an in-time 0-read
whose F was set (store bench at that crossing). Each NAND now has its sense node on the bottom device,
whose source is at VSS in either state. The crossing runs of the final store are clean (Store timing and
crossings).

Lean store: the drawn sense latches five to ten times slower
------------------------------------------------------------

The first drawing of the lean store put each sense latch in a 56 um row with Metal2 tracks across it and
its hold latch in another row. Extraction gave 30 to 32 fF on ea, eb, da and db and 19 to 20 fF on fa and
fb, against 2 to 4 fF of devices, and at ss the captures took about 3 ns to decide, so the colcore read
bench missed DOUT at ss (signoff run of colcore). The latches are now drawn as columns like M's latch,
each capture with its hold latch beside it, and the same nodes carry 2.4 to 4.7 fF.

Lean store: a long SO
---------------------

With the captures' inverter in the capture block and the look-back stage in M's input row, SO ran over
the core and carried 19.6 fF. The extracted read was then 50% slower than the schematic (CLK to SO 0.98 ns
against 0.64 ns at tt, detect bench). The inverter (soc) now sits beside the sense devices, drives both
captures and the look-back stage, and SO carries 5.8 fF (RWL to SO at tt from 0.64 to 0.52 ns, colcore
read bench).

Lean store: capture time constants with the input arrived
---------------------------------------------------------

Held at its balance with the input level also at balance, the ERR capture regenerated with τ of 63 to 79
ps at ss and sf. The mtbf bench steps the input edge through the balance, and there the latch hovers
with the input already at its rail, the soc device off and its side reaching the tail only through its
keep device. That side is then degenerated, and τ was 147 ps at ss with keep devices of 0.15 um. Wider
keep devices lower it (115 ps at 0.5 um, 103 ps at 0.8 um) but take a common current that dilutes the
offset, and at 0.8 um the late discharge at ss was no longer caught (store bench). With keep devices of
1.0 um (ERR) and 0.8 um (DOUT) and offsets of 0.3 um, τ is 93 and 90 ps at ss and 77 and 81 ps at sf, and
every store row holds at five corners and four crossings. The store's energy rose from 0.148 to 0.155 pJ
a cycle with it (listed).

Lean store: a longer fault-free period
--------------------------------------

On the extracted core the lean store's fault-free period is 2.808 ns at tt and 8.971 ns at ss (detect
bench, commit a4008ff), against 2.170 and 6.945 ns for the fail-safe store, and above the plan's 7 ns at ss. F now takes md only when it is near the rail (balance at 0.89 VDD) where the
kit latch took it at its own trip near mid-rail, so the critical read must give M more time, and M's
setup behind soc and the look-back stage is 163 ps at tt and 544 ps at ss on the schematic (store timing
bench), more on the drawn core (below). 100 MHz still keeps a margin of 10% at ss, and the pattern bench
read its 32 words at ss without error (commit e22312a). Listed against the plan's budget.

How the look-back delay and Δ track the read
--------------------------------------------

Both delays are gate stages of the same kind as the sense and the decoder, so they follow the read across
the corners. Store bench on the schematic store (commit c610df2) and the detect bench's estimate on the
extracted core (commit e22312a):

.. list-table::
   :header-rows: 1

   * - corner
     - look-back, SO to sod (ns)
     - Δ, falling edge to fclk (ns)
     - CLK to SO of the critical read (ns)
     - look-back over read
   * - tt_1p20V_27C
     - 0.169
     - 0.287
     - 0.828
     - 0.20
   * - ss_0p90V_m40C
     - 0.527
     - 0.696
     - 2.573
     - 0.20
   * - ff_1p32V_125C
     - 0.124
     - 0.241
     - 0.694
     - 0.18
   * - sf_0p90V_m40C
     - 0.372
     - 0.519
     - not run
     -
   * - fs_1p32V_125C
     - 0.152
     - 0.282
     - not run
     -

On the schematic the look-back delay stays at 18 to 20% of the read where both were measured, and Δ stays
2.3 to 2.5 times the 0.8 VDD point of md for a clean SO. On the drawn core the wires of soc, lb1, sob and
sod stretch the look-back to about 1.8 ns at ss (SO to sod in the model bench's setup run, commit c610df2),
which lengthens the fault-free period. At the crossings Δ is 0.22 to 0.53 ns (Store timing and
crossings).

Lean store: the look-back stage on a long wire
----------------------------------------------

When the look-back stage took soc and drove sod itself, the stacked stage charged M's input and the wire
to it, and on the drawn core sod rose 1.2 to 1.5 ns after soc at ss. The model bench's setup search then
found F unset with SO even 1.6 ns ahead of CLKB (ss, commit e22312a). The stacked stage now drives one
inverter beside it, which drives sob, and a second inverter drives sod. SO to sod is still about 1.8 ns
at ss on the drawn core, because every stage there drives 4 to 19 fF of wire at 0.9 V and -40 C, so the
model bench's bracket for M's setup now reaches 3 ns ahead of CLKB. Shorter wires in the store's input
row are the way to a shorter fault-free period.

Clock buffer: a cut for the read power budget
---------------------------------------------

With the captures' keep devices widened for their time constant, the extracted port drew 0.0800 mW at tt
against its own budget of 0.08 mW (power bench, commit 49f18e8), and 0.0810 mW once the look-back gained
its inverter. The store's lighter clock load lets the CLK driver of the clock buffer shrink from 7/3 um to
5.5/2.4 um, which saves about 0.011 pJ a cycle and brings the port to 0.0798 mW (power bench, commit c610df2),
with CLK to RWL at 0.614 ns at ss against 0.8 ns (decoder bench).

Benches: brackets set for the fail-safe store
---------------------------------------------

The first CI run of the lean store (commit c72b955) stopped in three benches whose searches were bracketed
for the fail-safe store's shorter fault-free period and look-back. The balance bench's fault-free search
ran from 1.7 to 2.8 times the read's CLK to SO time, while the lean store's period lies at 3.0 to 3.5
times it, and its early end for M's balance put SO a quarter period after the read's edge, too late for M
behind the drawn look-back; both are now wider (1.7 to 4.5 times, and 0.05 of the period). The model
bench's setup searches took M's setup at twice the read time and the window's setup up to 0.3 ns past the
closing edge; they now run at 3.5 times the read time, up to 3 ns ahead of CLKB and up to 0.8 ns past
the closing edge. In the mismatch row two slow samples at 0.7 of the corner's period faulted on every
critical 0-read of the alternate sequence, and their replays needed more than the four passes that the
protocol allowed, so the row had no value for them; the protocol now allows eight. At ff the balance
bench then found F still rising at the window's close at 0.6 of the period, because F's output inverter,
skewed by a minimum pMOS, took most of the 0.27 ns left after Δ on the drawn core; its pMOS is now 0.3 um
(balance at five corners, commit 2958d87, 0 unsafe steps of 36 each).

Benches: the fault-free search bracket
--------------------------------------

The second CI run of the lean store (commit 2958d87) stopped in the mismatch row: the corner's search
without mismatch, run by the first samples, ran out of its bracket and its two widenings just below the
fault-free period (between 8.631 and 9.757 ns at ss, where detect had found 8.642 ns). Both searches were
bracketed at 1.05 to 1.35 (detect) and 1.15 to 1.3 (the mismatch row) times twice the read time, where the
fail-safe store's period lay (1.16 to 1.23); the lean store's lies at 1.49 (ff) to 1.66 (ss). The brackets
are now 1.35 to 1.8 and 1.55 to 1.75. The CI run was stopped there, and the new brackets were run only as
written below, not through a whole CI run.

Mismatch row: replays of a slow sample
--------------------------------------

With the brackets mended, 4 of the 40 mismatch samples at 0.7 of the corner's fault-free period still give
no value (CI of commit 0a4cf5c). In these slow samples every critical 0-read of the alternate sequence
faults, and a reissue changes the history ahead of a later read, so that an ERR that a pass answered does
not come again in the next pass, or a new one comes after the last pass. Running such a pass again in open
loop (commit cef607a) did not settle them within eight passes. The protocol was not the cause: these
samples set ERR after every read (Captures and F split by mismatch).

Captures and F split by mismatch
--------------------------------

The CI run of commit cef607a failed the mismatch row in 11 of its 40 samples at 0.7 of the corner's
fault-free period, not only in the 4 that gave no value. In those 4 (samples 3, 11, 12 and 27) ERR was set
after every read, at 0.7, 1.0 and 2.0 times the period alike, so the replays never ended. In 7 others
(samples 9, 21, 24, 26, 29, 32 and 38) ERR never rose: the late critical 0-read went unflagged, the
precharge gate stayed off after it because md was not firm, and the 1-read behind it found RBL low, took
it as an in-time 0-read with F set, and gave a wrong DOUT without ERR.

The cause was the keep devices, held on from the clock edge on both sides of each sense latch. They added
the same current to both sides, so the ERR capture compared 1.3 against 1.6 um of conducting nMOS, DOUT
1.1 against 0.8 and F 0.9 against 0.6, while the pair's own mismatch near threshold at ss, 0.9 V and
-40 C moves the split by more than that. A deck of the capture devices alone, with the kit's mismatch
models (run by hand and not kept), put the ERR capture wrong on a settled input in 14 of 40 seeds, DOUT
in 6 and F in 1.

The fix gives each latch a first phase in which the inputs alone split it. The keep devices now join on
kclk and fkclk, CLK and fclk two gates later, and then carry the pair, so τ stays as short as before. DOUT
takes soc against sop (soc through one more inverter), and ERR takes sop in series with F's complement
against soc or F, so once SO and F have settled only one side of either capture conducts. The same deck
then found no seed wrong in 400 at ss (captures and F, one F seed without an operating point in the
deck) and none in 100 each at tt, ff, sf and fs. On the schematic, the mtbf bench at ss gives τ of 75 ps
(F), 92 ps (ERR) and 95 ps (DOUT), and the mismatch bench at ss gives samples 3, 9, 11 and 21 no missed
detection and no false error, each replayed in one pass (the corner's fault-free period 5.109 ns on the
schematic, commit 244468f).

Read power after the mismatch fix
---------------------------------

The captures and F that split by their inputs cost energy every cycle. On the schematic store at tt
(power_blocks with the store's supply split by section), the store went from 0.164 to 0.203 pJ a cycle:
the captures' keep clock takes 0.019 pJ, F's keep clock and its keep gates 0.007 pJ, sop 0.005 pJ and
the two captures 0.009 pJ more. The drawn core adds kclk (8.8 fF), sop (7.1 fF) and fkclk (4.1 fF), and
read power on the extracted core rose from 0.0798 to 0.0851 mW, over the port's own 0.08 mW.

The keep devices no longer load CLK (19.5 to 16.8 fF extracted), so the clock buffer's CLK driver was cut
from 5.5/2.4 to 4.0/1.8 um and its pre-driver from 2.0/1.0 to 1.4/0.7 um. CLK to RWL at ss is 0.665 ns
against 0.8 ns (decoder bench on the schematic), and read power is 0.0840 mW (power bench, commit
432e044). Putting F's keep devices on F's own outputs and the captures' keep devices at 0.8 um saved
0.021 pJ more on the schematic store, but the mtbf bench then fitted F's late side at 125 ps and found no
fit for DOUT's resolution curve, whose points near the balance were no longer monotonic, so that change
was undone. The row stays open in the pending list.

F still rising at the window's close
------------------------------------

The CI run of commit f1d9b61, the first with the captures split by their inputs, had every row met or
listed except the balance bench at tt and fs, which found F low at the earliest read of its bracket at 0.6
of the fault-free period. There F crossed half the supply 0.81 ns after the falling edge at tt, 40 ps
before the closing edge. Its load had grown with the drawn ERR capture (f from 6.0 to 8.5 fF extracted,
and fbar's inverter on it), and its inverter was still the 0.3/0.4 um one. F's inverter is now 0.45/0.6
um, with the same low trip. F is then at 0.87 V 50 ps before the close at tt, the balance bench has no
unsafe step at tt, ff and fs on the extracted core, and τ of F's latch is 80 ps at ss (mtbf, schematic
store, from 75 ps).

