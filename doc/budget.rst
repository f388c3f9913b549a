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
31.7 to 36.4 CPU-s with eight on this eight-core machine. A two-core machine runs two at once, so
``make signoff`` does the same (``SIGNOFF_JOBS``, 2 by default). The run then took 79 minutes of wall
time here, over the 30-minute aim (listed).

Most benches simulate the whole port. One cycle of it cost 2.2 CPU-s at tt and 2.6 to 3.0 CPU-s at the
other corners (detect in the CI run below), nearly all of it around the clock edges, where some 25 to 30 accepted steps each carry the decoder's 16 row slices,
the store's kit cells and the column. On a detect search run the linear solver (KLU against the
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

Room for what follows
---------------------

The budget is not met (listed). The locked detect and mismatch rows alone took 88 CPU-minutes, because
each holds about 1,000 cycles of the whole port and a cycle costs 2.2 CPU-s at tt and up to 3.0 at sf.
Within the rule that a run holds at most one fault and its replay, no further cycle of theirs can go
without losing a case: each sequence needs its RE-low cycle from the .ic state, its replay and the cycle
that closes the last window.

The cost of a cycle follows the port's transistor count, about 790: the decoder's 460, colcore's 210
(of which the store's kit cells are about 145) and the array's 128. The lean store replaces those kit
cells with latches and timing elements of the project's own, which should take the cost of a cycle down
by roughly a tenth. The self-test and mtbf benches and the drawn array must then be counted against what
is left, and we do not expect the budget to close without a cheaper cycle or fewer cycles per row than
the present protocol needs.
