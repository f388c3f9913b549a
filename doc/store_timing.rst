Store timing and crossings
==========================

The store samples SO three times. M, a StrongARM on CLKB, takes SO through a look-back delay of soc and
a stacked stage at the falling edge. The DOUT and ERR captures are sense latches on CLK that take SO at the
rising edge that closes the window, as soc and its complement sop, each followed by a NAND hold latch. Every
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

Results of `make store-timing` (commit 244468f):

.. list-table::
   :header-rows: 1

   * - corner
     - m_setup_ps
     - m_resolve_aperture_ps
     - err_capture_setup_ps
     - dout_capture_setup_ps
   * - tt_1p20V_27C
     - 169.3
     - 205.6
     - -11.6
     - -9.2
   * - ss_0p90V_m40C
     - 533.6
     - 4693
     - -33.2
     - -23.0
   * - ff_1p32V_125C
     - 114.0
     - 114.8
     - -6.8
     - -5.3
   * - sf_0p90V_m40C
     - 363.2
     - 1998
     - -22.1
     - -17.5
   * - fs_1p32V_125C
     - 145.9
     - 145.2
     - -9.2
     - -6.8

The ERR capture still sees an SO that crosses 7 to 33 ps after the closing edge, so its setup costs the
read nothing at any corner, and it takes a later SO than the DOUT capture at every corner, by 1.5 ps (ff)
to 10 ps (ss). An SO that arrives between the two gives ERR with DOUT 1, and the read is replayed. The
captures' margins are smaller than with the earlier captures (20 to 70 ps), whose keep devices were on
from the edge: now the inputs alone move each latch until kclk, and an SO that has not crossed by then
has lost (design notes, Captures and F split by mismatch). M's setup includes soc and the look-back stage.
Within 0.2 ps of M's balance, M takes 4.69 ns to decide at ss and 2.00 ns at sf. A read there leaves F
low, which is the fail-safe outcome that the architecture relies on.

Crossings
---------

The store bench was run once at each crossing that the supply and temperature ranges allow, with
`signoff sim signoff/nowmask.toml store --corner CORNER --at vdd=VDD` (commit 432e044, the captures
split by their inputs). Every row of the store holds at every crossing.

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
     - 0.259
     - 0.172
     - 239
   * - ff at 0.9 V, 125 C
     - pass
     - 0
     - 0
     - 0.417
     - 0.275
     - 367
   * - fs at 0.9 V, 125 C
     - pass
     - 0
     - 0
     - 0.539
     - 0.358
     - 491
   * - sf at 1.32 V, -40 C
     - pass
     - 0
     - 0
     - 0.226
     - 0.145
     - 201

An earlier state of the lean store failed at fs, 0.9 V, 125 C: its ERR capture kept ERR high on an in-time
0-read (design notes, Lean store: a hold latch that favoured its last state). The fixture drives SO from
a source, so these runs do not see how HOLD interacts with the sense and precharge devices; the port's
benches do.
