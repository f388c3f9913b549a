Replay controller
=================

The replay controller (rtl/replay_ctrl.sv) sits between the core and the read port. It takes the core's
reads and writes, launches them to the port, registers DOUT and ERR, and delivers each read's data in
program order once the read is accepted. A read flagged by ERR is replayed in a stretched cycle. The
controller runs on the port's clock CLK and every flop is clocked by its falling edge.

Read pipeline
-------------

Read n evaluates in cycle n, from rise n to rise n+1. Its steps are:

- fall n-2: the core's request is taken into the request register.
- fall n-1: the controller decides the request, and RE and A are launched for cycle n.
- rise n+1: the port captures DOUT and ERR of read n and holds them for one period.
- fall n+1: the controller registers DOUT and ERR of read n. The same edge launches read n+2.
- fall n+2: the controller decides read n. If it is accepted, rd_valid and rd_data are registered at
  this edge and hold for one cycle. If ERR of read n was high, this edge launches the reissue of read
  n for cycle n+3.

A read is accepted unless ERR of its own cycle or of one of the two cycles before it was registered high.
ERR of a cycle without a read is ignored. ERR of a squashed read counts like any other, because the read
after it starts from an unrestored RBL. Note that the detect bench's own acceptance rule ignores ERR of a
squashed read, so the controller is the stricter of the two.

Without errors the controller takes one read a cycle and delivers it four falling edges after it was
taken.

Core requests
-------------

The core is a rising-edge design. It presents a request after a rising edge and holds it until a falling
edge finds core_ready high, and it sees core_ready at its next rising edge. Both sides of that exchange
start at a register of the controller:

- every core input goes straight into the request register (arrived), which follows the core whenever
  core_ready is high;
- core_ready is a register, so it is known before the request arrives and does not depend on it.

Each falling edge decides one request, the queued one if there is one, else the one in the request
register. A request that cannot be taken at that edge (a replay is due, a read of a word with a buffered
write, or a write while the write buffer is busy) moves into the queue, and core_ready falls. The queue
holds one request, because core_ready is low while it is full. core_ready rises again at the edge that
takes the queued request, and the request register is then decided at the next edge, so the controller
still takes one request a cycle.

Replay
------

ERR(n) is registered at fall n+1 and selects the address launched at fall n+2. Reads n+1 and n+2 have
been launched already and are squashed by the acceptance rule. The controller then issues:

- read n again in cycle n+3, with STRETCH asserted, so that the clock source doubles that cycle;
- reads n+1 and n+2 again, at the normal period, from the address history.

The history holds the addresses of the three reads that may still need a reissue, oldest first. Every
registered ERR restarts the issue from the oldest read not yet accepted, so a reissue that fails again is
replayed again, and two errors in a row restart it twice. New reads wait in the queue until the history
has been issued again. A new read is taken only when no replay is due, and at most two
reads then wait for acceptance, so the history never overflows and needs no full flag.

err_count counts every registered ERR of a read and saturates at 255.

Writes
------

A write is taken into a one-entry buffer and leaves it, on WE, waddr and wdata, at a later falling edge.
Reads and writes of one word keep program order:

- the buffered write is launched only when no read of its word waits in the history, so it waits until
  every earlier read of that word is accepted, and a squash keeps it waiting until the reissue is
  accepted;
- a read of a word whose write is in the buffer waits, so it is launched at least one cycle after the
  write.

Back-to-back writes go out at one a cycle while no read of their word waits.

Reset
-----

rst_n clears the controller at once and holds RE low. Its release goes through a synchroniser of two
flops on the controller's falling edge (reset_sync), so only these two flops see the timing of rst_n, and
every other register leaves reset at a falling edge. The first edge after that launches a cycle with RE
low while core_ready is still low, and the next takes the first request into the request register, so at
least two full cycles with RE low reach the port before the first read. DOUT and ERR need no reset, because they are read only for cycles that carried a read.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 6 6 50

   * - port
     - dir
     - width
     - meaning
   * - clk
     - in
     - 1
     - the core clock and the port's CLK; the controller acts on its falling edge
   * - rst_n
     - in
     - 1
     - reset, active low, asserted at once and released through the controller's own synchroniser
   * - core_valid, core_write
     - in
     - 1 each
     - a request from the core this cycle, write or read
   * - core_addr
     - in
     - 4
     - word
   * - core_wdata
     - in
     - 16
     - write data
   * - core_ready
     - out
     - 1
     - registered; high means that a request present at the next falling edge is taken, low is a stall
   * - rd_valid, rd_data
     - out
     - 1, 16
     - an accepted read's data, in program order, for one cycle from a falling edge
   * - err_count
     - out
     - 8
     - saturating count of registered ERR events
   * - re, addr
     - out
     - 1, 4
     - the port's RE and A[3:0], launched at the falling edge
   * - stretch
     - out
     - 1
     - asks the clock source to double the cycle that follows
   * - we, waddr, wdata
     - out
     - 1, 4, 16
     - the write port, one word a cycle
   * - dout
     - in
     - 16
     - the port's DOUT
   * - err
     - in
     - 1
     - the port's ERR

No path runs from an input to an output. The core inputs end at the request register and core_ready
starts at a register of its own, so the core's share of the half period binds only those two flops.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 20 8 50

   * - register
     - bits
     - contents
   * - err_register.err_q, dout_q
     - 1, 16
     - ERR and DOUT as registered at the last falling edge, no reset
   * - window_read, sampled_read
     - 2
     - whether the cycles in the window and in the port registers carried a read
   * - err_back1, err_back2
     - 2
     - registered ERR of the two cycles before the sampled one
   * - history, held
     - 12, 3
     - three addresses and their valid bits
   * - head, tail, next_issue
     - 6
     - oldest entry, next free entry, next entry to issue again
   * - reset_sync
     - 2
     - the reset synchroniser
   * - arrived, arrived_write, arrived_addr, arrived_data
     - 22
     - the request register, which follows the core while core_ready is high
   * - queued, queued_write, queued_addr, queued_data
     - 22
     - the queue, one request that waits
   * - pending_write, pending_addr, pending_data
     - 21
     - the write buffer
   * - core_ready, re, addr, stretch, we, waddr, wdata, rd_valid, rd_data, err_count
     - 53
     - registered outputs

Timing
------

ERR and DOUT each go straight into one flop. The port's figures hold only for the load on DOUT and ERR
that its ports table gives (README, Ports and timing), and the wire from the port to these flops is part of
that load. The ERR flop and the AND gate that drops ERR of a cycle without a read form a module of their
own (err_register, marked keep_hierarchy), so the flop drives that one gate and a late or mid-rail ERR
resolves once for every consumer. From that gate to the launched address there is one multiplexer, and a
full period is available.

Yosys 0.69 with read_slang inlines err_register unless it is read with ``--keep-hierarchy`` or
``--best-effort-hierarchy``. With either option ``synth -flatten`` keeps the module and the ERR flop
drives one gate. Without, ABC fanned the flop out to three gates. The stock flow reads the design with
``--keep-hierarchy``, under which the module is named err_register$replay_ctrl.err_register, and the flow
names it in SYNTH_KEEP_MODULES as well. The flow script fails unless the ERR flop drives exactly one gate
in the routed netlist.

A generic ``synth -flatten`` (read with ``--best-effort-hierarchy``) gives 161 flops and 180 gates, because
stretch and err_back1 share one flop.

Testbench
---------

``make rtl`` (``python3 -m nowmask.rtl``, the bench rtl of signoff/nowmask.toml) compiles and runs two
benches in Icarus Verilog 13 with ``-g2012`` and prints ``failures`` and ``unknown_outputs_after_reset``.
It fails on a compile error, a construct that Icarus skips, a crash, a time-out or a missing or garbled
result line.

The port model (benches/rtl/port_model.sv) contains:

- a clock source of 10 ns whose cycle doubles when STRETCH was high at the falling edge before it;
- a 16-word memory that starts from known words and is written through the write port in the cycle
  after WE is launched;
- DOUT and ERR of read n shown from rise n+1 for one period, and random DOUT and ERR (or unknown, in the
  reset test) after a cycle with no read;
- ERR on reads chosen by their number at the port, at random with a fixed seed, or on every read of a slow
  word that is not stretched;
- a wrong DOUT on every read with ERR and on the read after it, whose bitline was not restored;
- a write that lands in the cycle of a read of the same word makes that read wrong and clears its ERR.

The testbench (benches/rtl/replay_tb.sv) plays a program of reads, writes and gaps from the core. The
reference is the program order from the known memory, so every read must return the last write before it
in the program. Each case resets the controller, with its first request already waiting.

.. list-table::
   :header-rows: 1
   :widths: 8 60

   * - case
     - program
   * - R6
     - reset released 1 ns before a falling edge, ERR high after every cycle with no read
   * - R4
     - word 9 raises ERR on every read at the normal period and never when stretched, in runs of reads of
       9, mixed with other words and behind writes
   * - R5
     - ERR followed by two other words, a reissue that fails again, ERR on two reads in a row, ERR on the
       last read
   * - V1
     - a write behind a read that is squashed by the ERR of the read before it, a read behind a pending
       write, writes and reads of one word back to back with ERR in between
   * - D2
     - ERR on the second of seven reads of different words
   * - random
     - 3000 requests (50% reads, 30% writes, 20% gaps), about 60% of them on words 0 to 3, ERR on 20%
       of the reads, fixed seed

Every case checks:

- each delivered read against the reference, in order, with no read missing or delivered twice;
- each landed write against the program, in order, and that no earlier read of its word is still waiting;
- STRETCH on exactly the cycles three after a read with ERR (D2 timing);
- err_count against the port's count of ERR on reads;
- that every output but core_ready is known at every rising edge, and core_ready at every falling edge
  where a request waits;
- at least one rising edge with RE low between the release of reset and the first read;
- every request completes within 32 cycles of its first presentation, stalls included;
- at the end, the memory against the reference.

D2 also checks the replay itself: the two reads after the ERR are plain reads, the third cycle reissues
the failed word stretched, and the two after it reissue the squashed words in order.

The reset test (benches/rtl/reset_tb.sv) starts with rst_n, every core input, DOUT and ERR unknown, then
asserts reset for three cycles. After the release core_valid is known, and the other core inputs stay
unknown wherever core_valid or core_write makes them unused. DOUT and ERR are unknown after every cycle
without a read. It plays three reads, a write and a read of the written word, one read raising ERR, and
samples every output 1 ns after each edge from the start of reset to 40 cycles after the release. It
counts the outputs that were ever unknown or floating.

Results
-------

``make rtl`` on the present RTL:

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12

   * - case
     - reads at the port
     - with ERR
     - longest request (cycles)
     - failed checks
   * - R6
     - 4
     - 0
     - 8
     - 0
   * - R4
     - 70
     - 26
     - 29
     - 0
   * - R5
     - 26
     - 6
     - 11
     - 0
   * - V1
     - 15
     - 3
     - 13
     - 0
   * - D2
     - 10
     - 1
     - 8
     - 0
   * - random
     - 2483
     - 512
     - 25
     - 0

A request's time counts from its first presentation, so a request that the core presents while the one
before it waits in the queue counts the wait too.

The reset test took 84 samples and found no unknown output. ``signoff sim signoff/nowmask.toml rtl``
met the rows logic_bench and logic_reset.

The planted fault tests/faults/replay_squash_one.patch makes the acceptance look back over one earlier
ERR instead of two. Applied to a copy of the present RTL, it gave 40 failed checks (in R4, R5, V1, D2 and
random, where cases that hang are stopped early), and ``signoff sim signoff/nowmask.toml rtl`` missed the
row logic_bench. The flow's results are in "Replay controller through the stock flow", Runs.
