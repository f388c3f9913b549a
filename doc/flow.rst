Replay controller through the stock flow
========================================

The replay controller (top module replay_ctrl, SystemVerilog in rtl/) goes through the kit's stock
OpenROAD-flow-scripts for ihp-sg13g2 to a routed layout, which is then timed with OpenSTA at the kit's slow
and fast libraries. One script does both::

    python3 -m nowmask.flow [WORK]     # or make flow, which runs it through signoff

It works in WORK, or in $SIGNOFF_DIR when signoff runs it as the bench flow, and writes nothing into
$FLOW_HOME or the repository. It prints the three figures that the specification's rows read, a line for
each corner with its own slacks, and the CPU time of its tools:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - route_violations
     - violations that the detailed router left (its DRC and antenna checks) plus KLayout's DRC markers on
       the final GDS, density rules aside
   * - setup_slack_ns
     - worst setup, recovery and output slack of the two corners
   * - hold_slack_ns
     - worst hold, removal and output hold slack of the two corners

The script exits non-zero when a tool fails or times out, a report is missing, a figure cannot be read,
the timer warns (check_setup finds an unconstrained port or endpoint, for example), or the ERR flop does
not drive exactly one gate in the routed netlist.

Steps
-----

- The stock flow runs to the routed design (``make finish``) with flow/config.mk, in WORK/orfs through
  WORK_HOME, on one thread. Eight threads took more than three times the CPU time on a block this small.
- ``make drc`` runs the platform's KLayout deck (sg13g2_minimal) on the final GDS.
- The script finds the flop in err_register in the routed netlist (6_final.v) and counts the gates on its
  output, which must be exactly one ("Replay controller", Timing).
- For each corner, ``sta`` reads the routed netlist, the flow's own OpenRCX extraction, the corner's library
  and the corner's constraints (flow/timing.tcl), and reports the worst slacks.

Corners
-------

Each corner is timed on its own library with its own SDC. Both SDCs hold a 5% derate (late 1.05, early
0.95) on cells and wires. Each period is 0.6 of an earlier store's fault-free period, as the table gives.
The present fault-free periods in the datasheet are longer, so these periods lie below 0.6 of them, where the
datasheet shows no missed-detection figure, and the port is not to be clocked at them. The controller has not
been timed at 0.6 of the present fault-free periods.

.. list-table::
   :header-rows: 1

   * - corner
     - library
     - period
     - decoder setup
     - from
   * - slow
     - sg13g2_stdcell_slow_1p08V_125C
     - 3.500 ns
     - 0.800 ns
     - 0.6 of 5.833 ns, an earlier store's fault-free period at ss, 0.9 V, -40 C (detect bench), and 0.40
       of the present one in the datasheet; decoder bench at ss_0p90V_m40C
   * - fast
     - sg13g2_stdcell_fast_1p32V_m40C
     - 0.944 ns
     - 0.214 ns
     - 0.6 of 1.573 ns, an earlier store's fault-free period at ff, 1.32 V, 125 C (detect bench), and 0.44
       of the present one in the datasheet; decoder bench at ff_1p32V_125C

The kit has no standard-cell library at 0.9 V, so the slow library (1.08 V) stands for the port's slow
corner. Note that the libraries' temperatures are the opposite of the port's corners (125 C against -40 C
at slow, -40 C against 125 C at fast).

Constraints
-----------

The port's CLK and the core are taken to be clocked from the tree that feeds the controller's registers,
so every budget counts from the falling edge as it reaches the register nearest their mean arrival. This is
signoff's at_mean_arrival measurement. That helper refuses registers that take an inverted clock, and the
kit has no falling-edge flop, so flow/replay_ctrl.sdc picks the register itself and names it as the
reference pin. The reference is right at each corner, and the derate applies to its clock path as well.

.. list-table::
   :header-rows: 1

   * - ports
     - launched
     - taken
     - controller's share
     - reason
   * - re, addr, we, waddr, wdata
     - falling edge
     - decoder, next rising edge
     - T/2 less the decoder setup, and no change before 0.1 ns after the falling edge
     - the decoder needs A and RE a setup time before the rising edge, and its hold latch closes at the
       falling edge
   * - stretch
     - falling edge
     - clock source, next rising edge
     - as the address
     - the clock source is not designed yet
   * - dout, err
     - port flops, rising edge
     - falling edge
     - 0.15 T
     - settled 0.15 T before the falling edge at 0.6 of the fault-free period, the port's own row
       output_valid at every corner (the plan's interface asks for 0.1 T), and they change at the rising
       edge at the earliest
   * - core_valid, core_write, core_addr, core_wdata, rst_n
     - core, rising edge
     - falling edge
     - 0.3 T
     - the core is taken to be a rising-edge design whose flops and wiring use 0.2 T
   * - core_ready, rd_valid, rd_data, err_count
     - falling edge
     - core, next rising edge
     - 0.3 T
     - as the core inputs

We time rst_n as a core input. It reaches only the two flops of the controller's reset synchroniser, whose
output releases the other registers a full period later. Every input is driven by a sg13g2_buf_4, and
every output carries 10 fF (a kit inverter and about 40 um of wire).

No path runs from an input to an output, because the controller takes every core input into a register
and drives core_ready from one. Both ends of the core's exchange thus fit the budgets above as they stand.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - SDC_FILE, CORNERS, FAST_LIB_FILES
     - flow/fast.sdc, fast, the fast library
     - the flow repairs at the corner that binds; see below
   * - ABC_CLOCK_PERIOD_IN_PS
     - 944
     - the fast corner's period
   * - SYNTH_KEEP_MODULES
     - err_register$replay_ctrl.err_register
     - the ERR flop must drive its one gate (slang names a kept module after its instance)
   * - PRE_GLOBAL_PLACE_TCL
     - flow/port_inputs.tcl
     - DOUT and ERR are marked dont_touch, so that no input buffer is placed on them; see Runs
   * - HOLD_SLACK_MARGIN
     - 0.03 ns
     - the flow's estimate before routing differs from the routed timing
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - the budgets count from the tree, so the constraints are read again once it is built, then timing is
       repaired and the cells legalised
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the library's fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS
     - flow/tracks.tcl
     - tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 lie on the cells' grid, which the
       platform's tracks miss
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - layer adjustment 0.3 on Metal2 to Metal5, to go with the tracks above
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - the platform's fill list without its decap cells, as signoff's notes on this kit advise (``signoff
       help closing``)
   * - SYNTH_HDL_FRONTEND
     - slang
     - the controller is SystemVerilog

The flow repairs one set of constraints at every library that it loads. The fast corner binds every
budget that scales with the period, because its period is 3.7 times shorter while the fast library is
only 2.4 to 2.7 times faster. It binds hold as well, with the faster cells and the shorter half period on
the inputs. The flow therefore loads the fast library alone and repairs to the fast corner's constraints,
and the slow corner is judged only by the timing after the flow. With the slow corner's constraints at both
libraries, the fast corner's register-to-register paths missed by 0.28 ns.

KLayout's global density and 800 um coverage rules (AFil, GFil, M1 to M5 j/k and Fil h/k, TM1 and TM2 c/d)
fail on a block of this size, whatever its layout, because the chip's fill sets them. The script prints
their markers and does not count them in route_violations.

Runs
----

With DOUT and ERR at 0.15 T, the flow bench of the clean-clone CI run gave route_violations = 0 and setup
and hold met at both corners (the README names the run and its figures; a run of
``signoff sim signoff/nowmask.toml flow`` on the same files gave setup slack 0.0366 ns and hold slack
0.0551 ns at the fast corner). The figures below come from the run before that change, with DOUT and ERR
at the plan's 0.1 T: route_violations = 0 (detailed routing, antenna and KLayout DRC all 0, with 15 density
markers not counted), the ERR flop driving one gate, the AND gate of err_register, in 3.2 CPU-minutes
(cpu_s = 191.3).

.. list-table::
   :header-rows: 1

   * - corner
     - setup slack
     - hold slack
   * - slow
     - 0.085 ns (DOUT)
     - 0.265 ns
   * - fast
     - -0.011 ns (DOUT)
     - 0.055 ns (WE)

At the fast corner every DOUT bit and ERR misses, by 5 to 11 ps (ERR by 7.5 ps). Every other group meets
there: register to register by 0.054 ns, the core inputs by 0.058 ns, the core outputs by 0.057 ns, the
port outputs by 0.052 ns and the release of rst_n by 0.106 ns.

DOUT and ERR could not be met with the plan's 0.1 T. Their 0.1 T is 94.4 ps at the fast corner, and the
worst path (DOUT[14] to its flop) spends it as follows:

.. list-table::
   :header-rows: 1

   * - part
     - time
   * - setup of sg13g2_dfrbpq_1
     - 75.8 ps
   * - reference register's late clock arrival (252.1 ps) against the flop's early one (227.1 ps)
     - 25.0 ps
   * - wire from the pin to the flop
     - 5.1 ps
   * - slack
     - -11.4 ps

Nearly all of the 25.0 ps is the 5% derate on the two clock paths. OpenSTA gives no reconvergence credit
between a reference pin and the capturing flop, so 8.9 ps of it lies on the clock port and the root
buffer, which both paths share. The flow already leaves the two inputs without a buffer, which moved the
worst of them from -0.049 to -0.011 ns, and places their flops next to their pins. No kit flop has a shorter setup (sg13g2_dfrbpq_2
is 2.4 ps shorter), and skewing the clock of these flops is not allowed, so the valid time at the
interface or the controller's capture had to change; the port's valid time changed (below).

The setup slack took four attempts, each a run of the flow bench on the controller:

- As first written, the controller answered core_ready in the same cycle from the request and the ERR
  gate, and rst_n reached every flop: -2.553 ns at slow and -0.857 ns at fast.
- Core requests taken into registers with a one-entry queue, a reset synchroniser, and repair at the fast
  corner's constraints: every group met except DOUT and ERR, worst -0.049 ns at fast.
- DOUT and ERR left without an input buffer and their flops placed next to their pins: -0.011 ns.
- The port promises DOUT and ERR 0.15 T before the falling edge, which it meets with 0.159 T at ss and
  more elsewhere (detect at 0.6 of the fault-free period), guarded by the row output_valid: 0.037 ns.
