Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each case below was worked
by hand through the plan. We keep the failing case, its severity, the fix or the reason for none, and the
run or test that covers it. The result column says what was run and what it gave; a run not made yet
is written so. Figures are from schematic simulations.

Cases R1 to R10 came with the plan. Cases S1 to S3 came from a second reading of the plan and the
specification; nothing had been simulated for them. The results in this first table were made on the
first-cut store, which the fail-safe store has since replaced; the second table below holds the runs on
the present circuits.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - result
   * - R1
     - serious
     - At the fault-free period SO sits near the store's threshold at the falling edge. The store
       decides "discharged" while DOUT, buffered from SO with another threshold, reads 1. A wrong
       value is accepted with no ERR.
     - DOUT is driven from the store's decision (an SR latch set by M_N, reset by M_D).
     - detect at every corner counts a read whose DOUT differs from the stored bit without ERR as a
       missed detection; ``make tff-sweep`` runs 2 ps steps across the fault-free period and counts
       reads whose DOUT differs from the decision.
     - detect: no missed detection at any corner. ``make tff-sweep``: no read whose DOUT differs
       from the decision at any corner.
   * - R2
     - serious
     - With SO mid-rail at the falling edge the store takes long to resolve. Precharge and the
       evaluator act on a half-resolved node, giving a false error at the fault-free period or a
       precharge pulse that masks a late discharge.
     - Dual-rail regenerative store; M_D alone starts precharge, M_N alone arms the evaluator, and
       ERR is also raised for a read with neither rail fired at the rising edge.
     - ``make tff-sweep`` at ss and ff counts ERR on reads without a fault and precharge pulses on
       reads that end as a fault; the store bench sweeps the SO edge in 2 ps steps.
     - ``make tff-sweep`` (31 steps of 2 ps around the fault-free period): no ERR without a fault and
       no precharge pulse on a faulting read at any corner. At sf_0p90V_m40C it found 10 missed
       detections between 22 and 10 ps below the fault-free period (3.134 ns): the critical read's
       decision had not resolved when the window closed, ERR stayed low, and the next 1-read read 0.
       The late-resolving store at sf is open (listed). At ss no read was missed.
   * - R3
     - serious
     - ERR valid only until the next falling edge races the controller's flop through its own clock
       tree at ff.
     - ERR is captured at the rising edge that closes the window and held static for one period.
     - ``make err-skew``: store and seven kit flops at ff and ss, their clocks skewed from -0.3 to
       +0.3 ns in 0.1 ns steps against CLK, at a 4 ns period, nine reads each.
     - ``make err-skew``: no capture error at ff_1p32V_125C or ss_0p90V_m40C.
   * - R4
     - serious
     - At 0.8 of the fault-free period the critical read fails, the next read is squashed, and the
       reissue at the same period fails again forever.
     - The failed read is reissued in a stretched cycle (twice the period), then the squashed read.
     - detect applies the protocol at every period of its sweep at every corner; the rtl bench case
       belongs to the replay controller.
     - detect at every corner: each caught fault's stretched reissue and the squashed read that
       follows it read correctly. ``make rtl``, case R4 (word 9 fails every read at the normal period):
       70 reads at the port, 26 with ERR, every request done within 23 cycles (limit 32), no failed
       check.
   * - R5
     - moderate
     - The controller held one address, which the next request overwrote, so the wrong row was
       replayed.
     - Two-entry address history; replay the failed read, then the squashed one.
     - rtl bench case R5: ERR followed by two other words, a reissue that fails again, ERR on two reads
       in a row; the controller keeps three addresses.
     - ``make rtl``: every read returned the reference data in program order, no failed check.
   * - R6
     - moderate
     - After power-up several hold latches are set, RBL is low and the first 1-read returns 0 with
       no ERR.
     - One cycle with RE low after reset before the first read.
     - ``make powerup``: VDD ramp, four hold latches set and the store at "not discharged" by .ic,
       reads at the first and second rising edges. Every other bench also starts with one RE-low
       cycle. rtl bench case R6 and the Icarus reset test for the controller.
     - ``make powerup`` at all five corners: a 1-read at the first rising edge returns 0 with no
       ERR (the case as found), and after one RE-low cycle the 1-read at the second edge is correct.
       ``make rtl``: the controller's first read is at the second rising edge after the release of reset,
       ERR after cycles with no read is ignored, and no output is unknown after reset.
   * - R7
     - serious
     - A read stack sized for the 4 ns access limit fills the whole 5 ns high half at 100 MHz at ss.
     - The read stack is sized for 2.5 ns RWL to SO.
     - access at ss, 0.9 V, -40 and 125 C; pattern at ss.
     - access: see the results table of the README (about 1.5 ns at -40 C); pattern at ss: no bit
       error.
   * - R8
     - serious
     - A precharge pMOS that outdrives two stacks in saturation leaves RBL near 0.65 VDD at fs, and a
       two-read bench never holds two wordlines during precharge.
     - The pMOS current at abs(Vds) = 0.1 VDD is at least twice one stack's at every corner, and the
       precharge bench starts from two held 0-read rows and RBL at 0 V.
     - precharge at all five corners, printing both RWLs through the low half; the column bench row
       precharge_current_ratio.
     - Column bench: ratio 2.84 at fs, at least 2.8 elsewhere.
   * - R9
     - moderate
     - Qualifying with CLK in the predecoder puts four gates after the clock, over the 0.8 ns budget at
       ss.
     - The address settles in the low half and CLK qualifies each row at its OR driver.
     - decoder bench row decoder_clk_to_rwl at ss, 0.9 V, -40 C.
     - 0.62 ns at ss.
   * - R10
     - serious
     - Forty mismatch samples of bisections over full-length runs would take about three CPU-hours.
     - States by .ic, runs of eight cycles, a bracketed bisection of five steps, only the measured
       nodes saved.
     - CI prints each bench's simulation time.
     - The first whole run took 150 CPU-minutes. Searching on the short sequence with one full
       confirmation, and planning the replay below the fault-free period, brought a mismatch sample
       from 155 to about 90 CPU-seconds and a detect corner from 7 to about 5 CPU-minutes. The last two
       clean-clone CI runs took 14.7 and 14.6 minutes on 8 cores and 111 CPU-minutes each; detect_mc
       spanned 9.9 and 10.6 minutes of them while sharing the cores, so its 10-minute aim is not
       always met (listed). CI prints the times of each bench.
   * - S1
     - serious
     - A write to the word being read, inside its detection window, can erase a timing fault (the
       cell flips, the keeper restores RBL, the wrong 1 is accepted) or make a correct read's replay
       return new data.
     - Writes to a word are stalled from its read's rising edge until its ERR is sampled clear or its
       replay is accepted. The rule belongs to the replay controller.
     - rtl bench case V1 and the random case; the port model makes a read wrong and clears its ERR when
       a write to its word lands in its cycle.
     - ``make rtl``: no write landed while an earlier read of its word waited, no failed check. No
       transistor bench writes during a read (listed).
   * - S2
     - serious
     - A main-sample decision that resolves late leaves DOUT at the previous value for most of the
       low half, and a late M_D leaves too little precharge for the next read, which can then read 0
       with no ERR.
     - ERR for a read with neither rail fired at the rising edge (nf). DOUT and ERR are both taken at
       the falling edge after the window. A check at a fixed time inside the low half is still open.
     - Store bench 2 ps sweep; ``make tff-sweep``.
     - Still open for the late M_D. The store bench found one step at ss with no rail fired at the
       rising edge, which now raises ERR.
   * - S3
     - serious
     - A and RE have no latest arrival time. A late address at short periods keeps the old row
       decoded at the rising edge, and its 0-cell can discharge RBL for the new row's read.
     - The interface gives A and RE a setup time before CLK rises, 0.8 ns at ss, 0.9 V, -40 C from the
       decoder bench, and the decoder is budgeted to it.
     - decoder bench prints a_setup_ns; ``make detect-late-address`` runs detect with A and RE
       changing 0.8 ns before each rising edge (or at the earliest time, where that is later).
     - ``make detect-late-address`` at ss_0p90V_m40C: fault-free period 4.007 ns (4.009 ns with the
       earliest change), no missed detection and no false error, on the first-cut store. On the fail-safe
       store and the extracted colcore (``make detect-late-address``, commit 21bb66f) the fault-free
       periods moved by at most 1.5 ps and the counts equal the detect row's: 6 missed reads at tt, ss, ff
       and sf and 4 at fs, all between 0.60 and 0.70, and no false error. ``make flow`` times the
       controller's A and RE outputs against the decoder's setup, and they meet with 0.059 ns at the
       fast corner and 0.302 ns at the slow one. On the present store (detect_late_address through signoff
       sim at all five corners, commit 46016ba, extracted colcore) the fault-free periods are 2.169 ns at
       tt, 6.767 ns at ss, 1.736 ns at ff, 5.221 ns at sf and 1.973 ns at fs, within the search's
       resolution of the detect row's; from 1.0 down to 0.6 of them every corner has 16 timing faults, all
       detected and replayed, no missed detection and no false error, and DOUT and ERR settle at least
       0.175 T before the controller's edge at 0.6. An earlier attempt stopped at its 30-minute limit at
       every corner while CI ran beside it.

Second round
------------

The first-cut port was read as a designer reads it, and the plan was revised where it failed. Cases D1 to
D5 came from the landed port, V1 to V5 from a reviewer of the revised plan. The store, the sense hold, the
protocol and the benches changed with them. Results name the run that gave them; every figure here is
from the extracted colcore unless it says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - result
   * - D1
     - serious
     - DOUT came from the main sample. At sf the 2 ps sweep missed 10 reads just below the fault-free
       period, and mismatch sample 1 left ERR mid-rail at the controller's edge, because a latch at
       0.9 V and -40 C regenerates with a time constant of 0.5 to 2 ns.
     - The fail-safe store: DOUT = not (SO or F) and ERR = SO and not F, taken by kit flops at the edge
       that closes the window, F a firm M_D within a fixed delay, the precharge gate on md only.
     - balance at every corner; detect; detect_mc; ``make tff-sweep``.
     - balance (CI run, store of the third round): 0 unsafe steps of 35 at every corner. detect (CI run):
       0 missed detections and 0 false errors at every corner. ``make tff-sweep`` (31 steps of 2 ps across
       the fault-free period, commit 21bb66f, the second-round store): no missed detection, no false error
       and no precharge on a faulting read at any corner. On the present store (commit e267386, signoff
       sim at all five corners, extracted colcore), centred on the detection sequences' own boundary
       bisected to about 2 ps (2.134 ns at tt, 6.774 ns at ss, 1.725 ns at ff, 5.206 ns at sf, 1.951 ns at
       fs): 25 to 29 timing faults at each corner, every one detected, and no missed detection, no false
       error and no precharge on a faulting read at any corner. An earlier attempt centred on the detect
       row's coarser period never reached the boundary at ss (design notes).
   * - D2
     - serious
     - The controller's path from ERR at the falling edge to the next address was T/4, 0.19 ns at 0.6
       of the fault-free period at tt.
     - The controller registers DOUT and ERR at the falling edge and acts one period later, squashing two
       reads; the history holds three addresses.
     - detect applies the protocol (two squashed reads, stretched reissue, then the two); the rtl bench
       and the flow belong to the replay controller.
     - detect runs the protocol at every corner (see the missed_detections row below). ``make rtl``,
       case D2: the failed read is reissued stretched in the third cycle after its own, the two reads
       between are squashed and issued again in order, and every case checks STRETCH on exactly those
       cycles; no failed check. ``make flow``: every path through the ERR gate meets the fast
       corner's 0.944 ns period with 0.131 ns to spare (0.257 ns to the address), and the ERR flop drives
       that one gate in the routed netlist.
   * - D3
     - moderate
     - Only devices on RBL and RWL carried junction areas.
     - Every device carries ad, as, pd and ps; the extracted core replaces them in colcore.
     - every bench.
     - Done in every block file; colcore is simulated as extracted in every bench.
   * - D4
     - moderate
     - Precharge with two held wordlines ended at 0.907 VDD at fs, before extraction.
     - A 3 um precharge pMOS, 0.954 VDD on the schematic at fs.
     - precharge at every corner on the extracted colcore.
     - precharge (CI run, extracted colcore): 0.954 VDD at fs, 0.959 to 0.976 VDD at the other corners.
   * - D5
     - moderate
     - The mismatch row ran each sample at 0.7 of its own fault-free period, so read-time spread could not
       fail it.
     - Every sample runs at 0.7 of the corner's fault-free period, found without mismatch in the same
       bench, and prints its own read time. The first sample finds it and records it, keyed by its
       inputs, beside the samples' folders; the others read that record.
     - detect_mc.
     - detect_mc (CI run of eb6868c): the corner's fault-free period 6.796 ns, found by one sample and
       read by the other 39, every sample at 4.757 ns; the
       samples' read times range from 2.25 to 3.23 ns and no sample misses a read. On the second-round
       store 27 of 40 samples missed, which led to the third round.
   * - V1
     - serious
     - A write released by a squashed read's clear ERR lands during the replay.
     - Program order of reads and writes of one word in the controller.
     - rtl bench case V1: a write behind a read squashed by the ERR of the read before it, a read behind a
       pending write.
     - ``make rtl``: the write waited for the reissue, the read for the write, no failed check.
   * - V2
     - serious
     - After a long idle at fs or ff, 125 C, leakage could bring the floating RBL to the sense trip.
     - The keeper holds RBL above the trip for 1 us; the model counts such a crossing as a missed
       detection.
     - column bench row keeper_hold at 1 us at every corner and at the crossings; the model.
     - keeper_hold met at every corner (column bench, schematic) and at the four crossings (``signoff sim
       ... column --at vdd=...``, schematic, commit c51da66). The model bench at every corner: the keeper
       outruns 15 leaking cells within 2 mV of VDD at ff and 1 mV at fs, so no trial reaches the trip on
       leakage, and the model counts no false error and no such missed detection (doc/model.rst).
   * - V3
     - serious
     - As D5.
     - As D5.
     - detect_mc.
     - As D5.
   * - V4
     - moderate
     - The protocol needs about 14 periods a sequence, and a 40-step bisection at five corners is 400 runs.
     - Runs split into two short sequences with one critical read each, from .ic states; each bench prints
       its cycle count and CPU time; balance stops at a fixed count of steps.
     - CI's time lines.
     - CI run on a clean clone (commit eb6868c): 24 minutes on 8 cores and 164 CPU-minutes of simulation
       (detect 3105 CPU-s, detect_mc 3141, pattern 1356, balance 806, store 733), inside the 30-minute aim
       and over the 2 CPU-hour budget (listed). The run of 6566c8e had taken 37 minutes and 273 CPU-minutes;
       since then the mismatch samples share the corner's search and the pattern deck runs at the default
       tolerance with shorter steps. The run of 6fadeae, with the co-simulation rows (cosim 337 CPU-s),
       took 31 minutes and 204 CPU-minutes: its benches, unchanged between the two commits, took from 5%
       less (store) to 62% more (model) CPU time, detect and detect_mc about 20% more (listed).
   * - V5
     - moderate
     - Sweeping the discharge through F's balance can leave ERR mid-rail at the controller's edge.
     - F's latch is cleared only after the output flops close, the restore starts at md, and the
       controller takes ERR through one register.
     - balance at every corner.
     - balance (CI run): F's balance was found at every corner and no step of 35 was unsafe, the
       nominal read at 0.6 of the core's own fault-free period included.

Third round: the late read at 0.6 of the fault-free period
----------------------------------------------------------

The second round left the detect row with 4 to 6 missed reads between 0.60 and 0.70 of the fault-free
period at every corner on the extracted colcore. We traced it to the timing of the window's close and
changed the store. The plan's blocks, ports and protocol stay as they were; the fault-free period grows.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - result
   * - L1
     - serious
     - At 0.6 of the fault-free period the window closes only 0.156 ns after the critical read's SO at
       tt, while SO's slow edge, the inverter and NOR in front of the ERR flop and the flop's setup for
       that slow edge need about 0.34 ns. The read is taken as a 1 with ERR low.
     - M takes SO through one delay cell, the output flops take SO itself at CLK, so a read must end a
       delay cell earlier to count as in time. The sense hold ends a kit buffer after CLK.
     - detect, balance and detect_mc at their corners.
     - ``signoff sim ... detect`` at all five corners (commit 7fc0b62, extracted colcore): 0 missed
       detections and 0 false errors from 1.0 down to 0.6 of the fault-free period and at twice it;
       fault-free periods 2.135 ns (tt), 6.796 (ss), 1.736 (ff), 5.278 (sf), 1.973 (fs). balance at tt
       and ss: 0 unsafe steps of 35. The CI run's figures are in the README.
   * - L2
     - moderate
     - The plan's interface gives DOUT and ERR 0.1 T before the controller's falling edge, 94 ps at the
       fast corner's 0.944 ns, less than a kit flop's setup and the 5% derate on both clock paths; the
       routed controller missed setup by 0.011 ns.
     - The port promises 0.15 T, which detect measures at 0.6 of the fault-free period at every corner
       (row output_valid), and the flow's constraints take DOUT and ERR there.
     - detect (output_valid) and the flow bench.
     - See the README for the CI run: output_valid 0.159 T at ss, the least of the five corners; flow
       setup slack 0.037 ns at the fast library.

Fourth round: the port driven from power-up, and the cost of CI
---------------------------------------------------------------

The port with every row met was driven as a black box from power-up, with every word written through the
write port, and its CI run was timed bench by bench. These cases change the benches and the set-up, not
the circuits.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - result
   * - E1
     - serious
     - From power-up, with the words written through the write port, the first 0-read after a 1-read
       raised ERR at the datasheet's fault-free period at tt, ff and sf. Every search started its critical
       read from an RBL that an earlier precharge had left about 7% of VDD low, so it found a period about
       1% short (tt 2.135 ns).
     - The slow start (RBL settled at VDD on the keeper, the other 14 cells holding 1, two RE-low cycles
       before the critical read) is what every search bisects, and the detection sequences confirm its
       result. The false-error row runs at the period that it gives. detect then runs a power-up run at
       that period: every word written through the write port, a 1-word and a 0-word read, and any ERR
       above 0.2 VDD counts as a false error.
     - detect, detect_mc, balance and cosim at their corners; tests of the search, the slow start's
       deck and the power-up run's count.
     - CI run of commit 61531e0 (extracted colcore): the slow start put the fault-free period at
       2.170 ns at tt (2.135 before), 6.945 at ss (6.865), 1.756 at ff (1.736), 5.322 at sf (5.226)
       and 2.002 at fs (1.973). At every corner the power-up run read both words right with ERR low,
       and detect had 0 missed detections and 0 false errors. At the earlier 2.1355 ns the power-up run
       raised no ERR either, because its 0-read follows a 1-read whose wordline couples RBL down, while
       the slow start faulted there (design notes).
   * - E3
     - serious
     - CI simulated 191 to 204 CPU-minutes on a clean clone, over the 120 CPU-minutes that a two-core
       machine has for the whole run.
     - Cycles cut, never cases, and rows 2 to 14 merged into one row of 13-fold devices in the runs
       that never select them (doc/budget.rst). CI prints every bench's and every planted fault's CPU
       time with the total.
     - CI's time lines.
     - CI run of commit 61531e0: 141.8 CPU-minutes of simulation (detect 2967 CPU-s, detect_mc 2344,
       pattern 1000, balance 994), 79 minutes on 8 cores with two benches at once. Still over the budget
       (listed): the locked detect and mismatch rows alone took 88 CPU-minutes (doc/budget.rst). A second
       clean-clone run (commit c990b3f, nothing beside it) took 124.6 CPU-minutes and 67 minutes. On a
       slower machine the run of commit 859f050 took 212.4 CPU-minutes, and with the idle rows merged the
       run of 013e6a8 took 145.1 there (listed).
   * - E4
     - moderate
     - .ci/run installed its packages with pip into the first python3, which a distribution's python3
       refuses. make plot and make datasheet imported matplotlib, which nothing installed.
     - A virtual environment under build/, made from the distribution's python3 by make or .ci/run, with
       numpy, scipy, matplotlib and pytest; every Python step of CI and the Makefile runs in it. make plot
       and make datasheet stop with one line when no finished signoff run exists.
     - .ci/run on a clean clone with an empty HOME.
     - ``bash .ci/run`` on a clean clone of commit 61531e0 beside the locked limits, with an empty HOME
       and CI=true: build/venv made from /usr/bin/python3 (3.13.5), 408 tests passed, exit 0. make typ
       (32 reads, 0 wrong) ran on a clean clone of the set-up's commit b1303e2; make plot and make
       datasheet ran on the CI run's folder.
   * - W4
     - serious
     - The self-test and mtbf benches, the slow start in every search and the drawn array in every cycle
       would take CI from 191 to about 250 CPU-minutes.
     - Every bench is counted as cycles times the cost of a cycle before it goes in, and new measurements
       ride on runs that exist. The slow start replaced the short sequence in the searches at the same
       cost, and the power-up run adds 5 cycles a corner to detect.
     - CI's time lines; doc/budget.rst.
     - CI run of commit 61531e0: each search step on the slow start is 4 cycles, as on the short sequence,
       plus an operating point of about a fifth of a step's iterations, and the power-up run adds 5 cycles
       a corner. The self-test and mtbf benches and the drawn array are not in yet, and the budget is
       already over (E3).

Fifth round: the lean store
---------------------------

The fourth round's review of the port also found that every decision after the main sample was a kit
cell that barely regenerates at ss, that the store took more energy than the rest of the column, and
that a supply that sags while the clock stays put gives silent wrong reads. The store was redesigned
with timing elements and latches of its own (design notes, Lean store). The results below come from
single-bench runs of the lean store's last commit before CI (schematic store unless written otherwise);
the CI run's figures are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - result
   * - E2
     - serious
     - Read power 0.0961 mW against 0.1 mW on the extracted core. On separate supplies the store took
       0.36 pJ of 0.79 pJ a cycle, and its kit delay cells and flops alone about 0.21 pJ.
     - A store of its own devices only: stacked-gate delay stages, sense latches for F and the captures,
       an own precharge gate and a sense hold that does not switch on a 1-read.
     - power (extracted, row read_power_budget at 0.08 mW beside the locked 0.1 mW); power_blocks
       (store_energy at 0.15 pJ).
     - power at tt on the extracted core: 0.0798 mW (commit c610df2) with the first lean store, then
       0.0841 mW (CI run of commit 7d57321) once its captures and F split by their inputs, with the clock
       buffer's CLK driver cut to 4.0/1.8 um (design notes, Read power after the mismatch fix). Both own
       rows miss and are listed: read_power_budget by 5%, and the store (0.203 pJ in power_blocks of the
       same run) its 0.15 pJ by 36%. The locked 0.1 mW is met.
   * - E7
     - serious
     - F was a kit latch and DOUT and ERR kit flops, with τ of about 2.5 ns at ss; a read parked on F's
       balance left ERR moving at the controller's edge, and no row saw it.
     - F and both captures are sense latches precharged high whose loads stay on while a node is high,
       so the nMOS regenerate at a common mode near VDD. F judges md against mn with an offset device, so
       an unresolved M gives F low. Their keep devices join two gates after the clock (kclk, fkclk), so
       the inputs alone split each latch first, and ERR and DOUT take complementary inputs (soc against
       sop, and sop with F's complement in series against soc or F).
     - mtbf at ss and sf (rows mtbf_tau_f, mtbf_tau_err, mtbf_tau_dout and mtbf_years); the mismatch row
       (mc_missed_detections).
     - τ at ss: F 80 ps, ERR capture 92 ps and DOUT capture 91 ps (CI run of commit 7d57321, the method
       of Metastability of the error path), against 3.7 ns for the kit flop; 80, 82 and 81 ps at sf. The
       MTBF misses 1.5e7 years by many orders (listed with its attempts). The first lean captures, with
       their keep devices on from the edge, lost 11 of the 40 mismatch samples to the pair's mismatch
       (design notes, Captures and F split by mismatch); the same CI run has 0 missed detections and 0
       false errors in all 40.
   * - E8
     - serious
     - A sagging supply left reads whose SO crossed half the supply 0.06 to 0.12 ns before the window's
       close uncaught, because the capture's setup (an inverter, a gate and a kit flop) took most of the
       0.3 ns that a read at 0.6 T_ff keeps at ss.
     - The captures take SO through one inverter into a sense latch on CLK.
     - make store-timing at five corners; make sag at tt, ff and ss 1.0 V.
     - Capture setup from -70 ps (ss) to -19 ps (ff): an SO that crosses half the supply up to that long
       after the closing edge is still seen (make store-timing, commit 49f18e8). make sag on the extracted core (commit c72b955):
       zero missed detections at 0.6 T_ff down to a supply held 4.7% low at ss 1.0 V, 8.2% at tt and 10.9%
       at ff; below that the count ends on a replay limit and is listed.
   * - W3
     - serious
     - With τ of nanoseconds, a rate for uniform arrival over the period is both unreachable and wrong when
       a clock tuned by error counts parks the read on F's balance.
     - The rate is computed at the controller's register for the parked case, with the read path's
       jitter, from τ and T_W of every decision.
     - mtbf at ss and sf.
     - The bench and its formula stand (Metastability of the error path). The chain reaches 6.0e-7 years
       at ss and 2.4e-7 at sf at 0.6 of the earlier fault-free periods, short by about 26 time constants: one more resolving stage of the
       port's own latches ahead of the controller is needed and is not designed yet.
   * - W5
     - serious
     - The store's kit cells alone took about 0.21 pJ a cycle, so a 0.15 pJ store could not keep them.
     - As E2.
     - power_blocks.
     - As E2.
