CI budget
=========

A whole CI run may simulate at most 120 CPU-minutes, planted faults included. CI can land on a machine
with two cores whose limit of 120 minutes covers everything else too, so this is a hard budget. The
30-minute wall time is an aim only.

After both configurations, ``make signoff`` prints the CPU time of every bench and of every planted
fault's reruns (``python3 -m nowmask.cputime``). A deck counts with ngspice's own elapsed time, and a
command bench with the CPU time of its ngspice children. The replay controller's flow is printed on a
line of its own and not counted, because placement, routing and timing in OpenROAD are not simulation.

How it is counted
-----------------

Side by side, runs slow each other down. The same deck (detect's float run at 0.70 of the fault-free
period at ss, 12 cycles) took 20.7 CPU-s alone, 22.4 to 23.1 CPU-s with four copies side by side and
31.7 to 36.4 CPU-s with eight on this eight-core machine. ``make signoff`` therefore runs as many benches
at once as the machine has usable cores, at most four (``python3 -m nowmask.cores``, which also reads a
control group's CPU quota), so the count leans high by up to 10% on a machine of four cores or more.
``SIGNOFF_JOBS=2`` counts it as a two-core machine spends it. The run of commit 61531e0, two at once,
took 79 minutes of wall time, over the 30-minute aim (listed).

Most benches simulate the whole port. One cycle of it cost 2.2 CPU-s at tt and 2.6 to 3.0 CPU-s at the
other corners (detect in the CI run below), nearly all of it around the clock edges, where some 25 to 30
accepted steps each carry the decoder's 16 row slices, the store and the column. Nearly all of a step is
the evaluation of the kit's PSP devices, about 5 Newton iterations of 811 devices on the port. On a detect search run the linear solver (KLU against the
default), trapezoidal integration, device bypass, the integration order and the Newton iteration limit
changed this by less than the spread between repeated runs. A looser truncation-error tolerance (trtol 20
in place of 7) saved 30% and was not kept, because it loosens every timing figure. Each bench is
therefore budgeted as its cycles times the cost of a cycle at its corner, and cut in cycles, never in cases: no row lost a
sequence, corner, sample or period step.

Bench by bench
--------------

The last column is the CI run of commit 61531e0 (``bash .ci/run`` on a clean clone beside the locked
limits, two benches at once): 8509 CPU-s, or 141.8 CPU-minutes, in 79 minutes of wall time. The flow
took another 124 CPU-s, printed apart. colcore's own read bench is in the rest (91 CPU-s). A second
clean-clone run, of commit c990b3f with nothing beside it (no lock to compare), simulated 124.6
CPU-minutes in 67 minutes on the same benches: detect 2514 CPU-s, detect_mc 2172, pattern 970, balance
838. Between two runs of the same benches on this machine the CPU time thus moved by up to 15%.

.. list-table::
   :header-rows: 1
   :widths: 14 40 18 12

   * - bench
     - what one corner or sample simulates
     - cycles
     - CPU-s in CI
   * - detect
     - estimate at 10 ns and four search steps on the slow start, the two detection sequences at the
       fault-free period, the power-up run, the two sequences with the replay at 0.95 to 0.60 of it and
       both at twice it, at five corners
     - 5 x 223
     - 2967
   * - detect_mc
     - one sample finds the corner's period without mismatch (about 25 cycles); every sample runs the two
       sequences with the replay at 0.70 of it; 40 samples at ss
     - 40 x 21 + 25
     - 2344
   * - pattern
     - 16 writes, 16 reads, 16 writes, 16 reads at 100 MHz, at five corners
     - 5 x 64
     - 1000
   * - balance
     - colcore with the far cells: estimate with a side decoder, the slow start's search, two ends and
       two bisections of 12 steps, about 36 runs of 4 cycles, at five corners
     - 5 x 144
     - 994
   * - model
     - 21 block runs where a row reads the rates (ss, ff), the blocks, the read and C_rbl alone elsewhere
     - 
     - 195
   * - cosim
     - the slow start's search, then 32 periods with the controller, at ss
     - 37 + 32
     - 251
   * - faults
     - the precharge row at five corners, the model at ss twice (the read-driver and CLKB faults), the
       controller's bench
     - 
     - 169
   * - the rest
     - store, access, precharge, power and its split, leakage, decoder, column, the controller's bench, and
       colcore's own read bench
     - 
     - 589

Cuts
----

- detect_mc timed each sample's critical read in a run of its own at 10 ns (5 of 26 cycles). It now
  takes the read time from the sample's own critical read at 0.70 of the period, whose wordline is held
  through the window.
- The detect sweep's runs at the fault-free period are the confirmation's own programs, so they are
  taken from the confirmation instead of run again (15 cycles a corner).
- The store bench's bisections of M's setup, its resolution and the ERR window (24 of its 25 transients)
  read no row. They moved to ``make store-timing``, outside CI.
- The model bench measures the mismatch spread and both setups (18 of its 21 runs) only at the corners
  where a row reads the rates.
- The co-simulation runs 32 periods in place of 40. With two replays it delivered its last read after
  26.5 periods, and 32 leave room for a third.
- The pattern deck's step limit went from 100 to 200 ps (9% less CPU, doc/notes.rst).

Tried and not kept: a step limit of 1 ns on the column bench's 1 us transient moved its RWL to SO figure
by 1.2%, and a limit of 100 ps in place of 50 ps in the balance runs changed the rails and F of a run at
F's balance by up to 0.57 V, so the bisections would land elsewhere.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 10 50 20

   * - run
     - what changed before it
     - CPU-minutes
   * - 6566c8e
     - the fail-safe store on the extracted colcore, eight benches at once
     - 273
   * - eb6868c
     - the mismatch samples share the corner's search, the pattern deck at the default tolerance with
       shorter steps
     - 164
   * - 6fadeae
     - the co-simulation rows added; the unchanged benches took 5% less to 62% more than in eb6868c
     - 204
   * - 61531e0
     - two benches at once, the cuts above, and the slow start, power-up run and power split added
     - 141.8
   * - c990b3f
     - the same benches, a second run (docs and a cache key changed)
     - 124.6
   * - 7d57321
     - the lean store of the project's own latches; two clean clones (one beside the locked limits)
       side by side, three benches at once each
     - 82.9

Lean store
----------

The CI runs of commit 7d57321 simulated 4973 CPU-s each, or 82.9 CPU-minutes, planted faults included,
in 30 minutes of wall time. Six benches ran at once on the eight cores, so the figures lean to the high
side of a lone run. The flow took another 91 CPU-s, printed apart.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU-s
   * - detect
     - 1584
   * - detect_mc
     - 1415
   * - pattern
     - 604
   * - balance
     - 596
   * - cosim
     - 145
   * - model
     - 113
   * - mtbf
     - 97
   * - column
     - 93
   * - colcore's own read bench
     - 70
   * - the planted faults
     - 109
   * - the rest (decoder, store, precharge, power and its split, access, leakage, the controller's bench)
     - 148

Against 61531e0, detect took 47% less and detect_mc 40% less. The lean store has no kit cell left, and
each of the 40 mismatch samples now settles its replays in one pass. The mtbf bench, new with the lean
store, takes 97 CPU-s at its two corners.

A clean-clone CI run of commit 859f050, whose circuits and benches are those of 7d57321 (the layout script
changed and gives the same GDS; the rest are documents and comments), on another machine of eight cores,
with nothing beside it and two benches at once, simulated 12745 CPU-s, or 212.4 CPU-minutes, in 111
minutes of wall time. Every bench took 2.1 to 2.9 times its time above (detect 4107 CPU-s, detect_mc
3374, balance 1733, pattern 1533), 2.56 times in all. A lone run of the precharge bench at tt on that
machine took 9.9 s of ngspice's elapsed time against 9.2 s inside the CI run, so the two benches at once
did not cause it; the machine's own speed was not measured against the first. On that machine the budget
is missed (listed). ``make signoff`` prints the total against the budget and does not fail on it.

Idle rows merged
----------------

On the machine of the 859f050 run the locked detect and mismatch rows alone took 7481 CPU-s, over the
budget before any other bench. Every step of a port run evaluates its 811 PSP devices about five times,
and 457 of them are the decoder's. The detection programs never select rows 2 to 14, and their far cells
all hold one bit, so these runs use nowmask_idle (nowmask/idle.py), which is built from the design's own
netlists at run time:

- decoder rows 2 to 14 keep their NAND of the predecoded lines, so every predecoded line keeps its four
  loads, and share one hold latch, select and wordline driver whose devices are 13 times as wide, on one
  wordline for the 13 rows
- their far cells and wordline loads merge the same way, except that under mismatch each row keeps its
  own read stack, so the leakage onto RBL keeps its spread, and only the storage loop and write port merge

The port then has 489 devices (513 under mismatch). A run takes it only where the program reads none of
rows 2 to 14, writes all of them or none in a cycle, and starts them with one bit; the co-simulation
checks its testbench's list of rows and its tied-off write instead. The pattern, access, power and
precharge decks and the column bench read or write single rows and keep the whole port. The balance bench
and the model bench's charge and setup runs merge the far cells, which all sit on wordlines that stay
off there, and the model bench's port read runs on nowmask_idle.

Thirteen identical circuits in parallel with the same inputs are one circuit 13 times as wide, so the
merge is exact, but the integration differs. Every run below takes colcore as extracted, with the
decoder, clock buffer and far cells as schematics. At reltol 1e-4 and chgtol 1e-15 the critical read of the
alternate run at 0.6 of 8.8618 ns (ss, 0.9 V, -40 C) took 2.66502 ns on the whole port and 2.66492 ns
merged. At the project's tolerances it took 2.64543 and 2.65465 ns, so each netlist carries its own
integration error of 10 to 20 ps there, and the outputs' lead of that sweep step was 0.189 and 0.177 T.
In the detect bench at ss (signoff sim, one corner) the merged port moved the estimate's read time by
4 ps and with it the search's grid, so the fault-free period came out at 8.8618 ns against 8.8480 ns in
the CI run of efaefdf, with the same 24 timing faults, no missed detection and no false error. The
balance bench at ss gave every figure of that CI run to five digits. The model bench at ss moved its
access time by 13 ps (2.2096 against 2.2230 ns) and the detection margin from 0.357 to 0.356, and the
co-simulation again delivered its 11 reads right with 2 stretched reissues. A merged netlist draws other
mismatch samples for the same seed, because the kit draws per device; four samples of detect_mc had no
missed detection.

These single-corner runs (``signoff sim``, on the machine of the 859f050 run, with up to five runs side
by side) took, against the CI run of efaefdf on the same machine:

.. list-table::
   :header-rows: 1

   * - bench
     - CI run of efaefdf, CPU-s
     - merged, CPU-s
   * - detect at ss
     - 1078
     - 561
   * - balance at ss
     - 446
     - 291
   * - cosim at ss
     - 420
     - 211
   * - model at ss
     - 149
     - 85
   * - detect_mc sample 2's alternate run at 0.7, each alone (other draws)
     - 36.0
     - 19.9
   * - pattern at sf (ngspice's time, two cycles a write pass)
     - 342
     - 173

A clean-clone run of ``bash .ci/run`` on commit 013e6a8, on the same machine with nothing beside it and
four benches at once, simulated 8707 CPU-s, or 145.1 CPU-minutes, planted faults included, in 40 minutes
of wall time, still over the budget (listed). Its flow stopped on a missing Python package (yaml) and
.ci/run now installs it, so that run printed no flow figure; the rest passed or failed as listed.

.. list-table::
   :header-rows: 1

   * - bench
     - CI run of efaefdf (two at once, a second clone beside), CPU-s
     - CI run of 013e6a8 (four at once), CPU-s
   * - detect
     - 4389
     - 2600
   * - detect_mc
     - 3429
     - 2142
   * - balance
     - 1685
     - 1231
   * - pattern
     - 1719
     - 878
   * - cosim
     - 420
     - 243
   * - model
     - 381
     - 221
   * - the planted faults
     - 324
     - 250
   * - mtbf, column, decoder, store, precharge, power and its split, access, leakage, colcore's read bench
     - 1166
     - 1141
   * - in all
     - 13513
     - 8707

Other cuts in the same change:

- The pattern bench writes the checkerboard and its inverse through the write port in two cycles each,
  the even rows and then the odd rows, as the power-up run writes fifteen rows at once, so it runs 36
  cycles in place of 64. At sf it read all 32 words right, in 173 s of ngspice time against 342 s.
- ``make signoff`` runs as many benches at once as the machine has usable cores, at most four, which
  shortens the wall time and raises the count by up to 10% (How it is counted).

Room for what follows
---------------------

On the machine of the 7d57321 runs the budget is met with 37 CPU-minutes to spare. On the machine of the
859f050 run it was missed by 92 CPU-minutes before the idle rows were merged, and by 25 after (CI run of
013e6a8). The self-test bench and the drawn array must fit in it.
The 30-minute aim is not met on two cores, where 83 CPU-minutes of simulation need over 40 minutes of wall
time (listed).
