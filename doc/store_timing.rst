Store timing and crossings
==========================

The store samples SO three times. M, a StrongARM on CLKB, takes SO through a look-back delay of soc and
a stacked stage at the falling edge. The DOUT and ERR captures are sense latches on CLK that take SO itself at the
rising edge that closes the window through one inverter (soc), each followed by a NAND hold latch. Every
figure here comes from the schematic store of the commit named with it, in its block fixture, where SO is driven from a PWL source through a kit buffer and CLK comes through the port's clock
buffer.

Setup and resolution
--------------------

`make store-timing` runs the store timing bench at the five corners, outside CI. Each figure is a lead
of SO over a CLK edge, both taken at half the supply at the store's pins, so a positive lead means that
SO must cross before the edge and a negative one that it may cross after it.

.. list-table::
   :header-rows: 1

   * - figure
     - search
     - outcome judged
   * - m_setup_ps
     - latest SO rise before the falling edge that still gives M_D
     - M_D above 0.8 VDD at the end of the low half
   * - m_resolve_aperture_ps
     - falling edge to M's first rail at half the supply, at both ends of the final bracket of m_setup_ps,
       the slower one taken; a rail that never gets there counts as the whole low half
     -
   * - err_capture_setup_ps
     - latest SO rise before the closing rising edge that still sets ERR, after M decided M_N
     - ERR above 0.8 VDD at the fixture's next falling edge
   * - dout_capture_setup_ps
     - the same SO rise, for DOUT going to 0
     - DOUT under 0.2 VDD at the same edge

Each search is a bisection with 14 steps after two runs at its bracket ends (-500 to 2500 ps for M,
-1000 to 1000 ps for the captures), which leaves 0.18 and 0.12 ps between the last two steps. The early
end must pass and the late end fail. Otherwise the search prints no figure and `make store-timing` fails,
so a boundary outside the bracket is never reported as one. The reported lead is the one simulated at the
last passing step.

Results of `make store-timing` (commit 49f18e8):

.. list-table::
   :header-rows: 1

   * - corner
     - m_setup_ps
     - m_resolve_aperture_ps
     - err_capture_setup_ps
     - dout_capture_setup_ps
   * - tt_1p20V_27C
     - 162.9
     - 194.4
     - -27.6
     - -24.5
   * - ss_0p90V_m40C
     - 544.4
     - 4549
     - -70.3
     - -54.4
   * - ff_1p32V_125C
     - 107.3
     - 108.0
     - -19.5
     - -19.0
   * - sf_0p90V_m40C
     - 324.0
     - 2377
     - -59.4
     - -50.0
   * - fs_1p32V_125C
     - 140.6
     - 137.5
     - -23.3
     - -20.9

The ERR capture still sees an SO that crosses 20 to 70 ps after the closing edge, so its setup costs the
read nothing at any corner, and it takes a later SO than the DOUT capture at every corner. An SO that
arrives between the two gives ERR with DOUT 1, and the read is replayed. M's setup includes soc and the
look-back stage. Within 0.2 ps of M's balance, M takes 4.55 ns to decide at ss and 2.38 ns at sf. A read
there leaves F low, which is the fail-safe outcome that the architecture relies on.

Crossings
---------

The store bench was run once at each crossing that the supply and temperature ranges allow, with
`signoff sim signoff/nowmask.toml store --corner CORNER --at vdd=VDD` (commit 6de7328). Every row of the
store holds at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - store_late_discharge
     - store_no_false_error
     - store_no_precharge_on_not_discharged
     - delta_ns
     - err_late_delay_ns
     - err_valid_ps
   * - ss at 1.32 V, -40 C
     - pass
     - 0
     - 0
     - 0.257
     - 0.169
     - 238
   * - ff at 0.9 V, 125 C
     - pass
     - 0
     - 0
     - 0.413
     - 0.314
     - 427
   * - fs at 0.9 V, 125 C
     - pass
     - 0
     - 0
     - 0.534
     - 0.393
     - 530
   * - sf at 1.32 V, -40 C
     - pass
     - 0
     - 0
     - 0.223
     - 0.145
     - 201

An earlier state of the lean store failed at fs, 0.9 V, 125 C: its ERR capture kept ERR high on an in-time
0-read (design notes, Lean store: a hold latch that favoured its last state). The fixture drives SO from
a source, so these runs do not see how HOLD interacts with the sense and precharge devices; the port's
benches do.
