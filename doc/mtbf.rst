Metastability of the error path
===============================

The error path decides three times in a row. F's latch decides on fclk, a delay Δ after CLK falls,
whether md was firm. The ERR capture takes SO against F at the rising edge that closes the window. The
controller registers ERR at the next falling edge and acts on it a period later. A read whose discharge
lands on F's balance can leave each of them between the rails, and the harm is a split decision: an ERR
register still moving when the logic behind it is clocked.

The mtbf bench (``python3 -m nowmask.mtbf``, run by signoff at ss and sf, 0.9 V, -40 C) measures the
regeneration time constant τ and the window T_W of each decision element and computes the mean time
between split decisions (MTBF) for the parked case.

Elements
--------

Every store element is simulated alone, with the device lines of its sections taken from the store's
schematic at run time, so a change of the store changes the bench.

.. list-table::
   :header-rows: 1

   * - element
     - store sections in its testbench
     - input stepped
     - clock
     - outputs
   * - F's latch
     - timing record, record delay with fclk's driver, rails, precharge gate (md's load), ERR capture
       (f's load)
     - md, through the rails' inverter from an sd ramp with the fall time that M gives
     - fclk
     - f, fbn
   * - ERR capture
     - capture input, capture keep clock, ERR capture, ERR hold, with F held low
     - SO, through a kit buffer
     - CLK
     - es, er (and ERR)
   * - DOUT capture
     - capture input, capture keep clock, DOUT capture, DOUT hold
     - SO, through a kit buffer
     - CLK
     - dr, ds
   * - controller's register
     - kit sg13g2_dfrbpq_1 with 2 fF on Q
     - D, through a kit buffer
     - CLK
     - Q

CLK reaches the store through a kit buffer and the port's own clock buffer. Static inputs and M's rails
sd and sn come from sources. F's testbench leaves out the sense hold gates that load the record delay's
second stage, so its fclk may come a little early, but Δ itself is taken from the whole store.

Method
------

Every run uses reltol 1e-6.

- Δ and M's slew come from one 0-read of the whole store, as the store bench measures delta_ns.
- The input edge is bisected in 19 steps from a bracket of 1.2 ns (0.6 ns and md's ramp for F) to about
  2 fs. The resolution time t_r of a step runs from the clock at half supply to the first output at half
  supply. Steps within 8 final half-widths of the balance are left out. A side with fewer than 5 points is
  filled with runs at offsets four times apart.
- Where the deepest step hovers, we hold the regenerating pair with two sources and solve by Newton's
  method for the operating point where neither carries current. This is the metastable point with the
  input arrived (md or SO or D high). A transient then starts from it by .ic with the pair 1 mV apart, in
  both directions, and τ is the slope of t against ln|ΔV| from 10 to 100 mV, where ΔV is the pair's
  difference less its difference at the metastable point. The larger of the two counts.
- Each side of the curve is fitted with t_r = t0 + τ ln(1 + W/|Δt|), which tends to τ ln(T_W/|Δt|) with
  T_W = W e^(t0/τ) near the balance. The element's τ is the larger of the metastable point's and the free
  fits', and each side's T_W is fitted again at that τ. T_W counts from the element's own clock, so it
  holds the clean delay of the latch and its output inverter.

The sense latches have a second equilibrium at mid-rail, with their self-gated loads half off. A
development run of this bench on the same store found it for the ERR capture at ss, with both nodes at
0.44 V and τ of about 1.4 ns. A decision from reset never reaches it, so the bench refuses an operating
point whose common mode is more than 0.05 VDD from where the transient hovered.

Mean time between split decisions
---------------------------------

The critical read is parked on F's balance, one read a cycle. Its arrival is Gaussian with the read
path's cycle-to-cycle jitter σ = 1 ps (not measured), so its density at the balance is
p0 = 1 / (σ √(2π)). A late decision moves the next stage's input edge by the same time, which gives

.. code-block:: text

   P     = p0 · (W_F / τ_F) e^(-t_F/τ_F) · (W_E / τ_E) e^(-t_E/τ_E) · W_R e^(-t_R/τ_R)
   MTBF  = T / P

   t_F   = T/2 − Δ − max(s_E, 0)
   t_E   = T/2 − d_E − max(s_R, 0)
   t_R   = T

W is the sum of both sides' T_W (twice the one side for the register, whose Q moves only when D wins).
s_E and s_R are the setups of the ERR capture and the register at their balance, and d_E is the ERR
latch's delay from es to ERR. We assume the following:

- the read is centred on the balance, which is the worst place to park it
- the exponential law holds past the measured points at the larger τ
- each stage is judged with its own measured input edge (SO for the ERR capture, whose input in the chain
  is F's output)
- the controller's clock has no skew to the port's, and supply noise and kickback are left out

The bench also prints the shortest period at which the MTBF still reaches 1.5e7 years, a 15-year life
times 10^6.

Results
-------

``signoff sim signoff/nowmask.toml mtbf`` at ss and sf in the CI run of commit 7d57321, on the schematic
store whose captures and F split by their inputs before their keep devices join. The periods are 0.6 of
the fault-free periods of the fail-safe store that came before the lean store (6.9 and 5.3 ns), rounded
down. The lean store's own fault-free periods are longer (8.848 ns at ss in the detect bench of the same
run), so these periods give the chain less time than the port has at 0.6 T_ff.

.. list-table::
   :header-rows: 1

   * - element
     - τ at ss (ps)
     - T_W at ss (ps)
     - τ at sf (ps)
     - T_W at sf (ps)
   * - F's latch
     - 80
     - 9.39e4
     - 80
     - 9.46e3
   * - ERR capture
     - 92
     - 2.24e4
     - 82
     - 4.49e3
   * - DOUT capture
     - 91
     - 1.48e4
     - 81
     - 2.54e3
   * - controller's register (kit flop)
     - 3725
     - 4.62
     - 557
     - 30.8

.. list-table::
   :header-rows: 1

   * - figure
     - ss_0p90V_m40C
     - sf_0p90V_m40C
   * - period T
     - 4.1 ns
     - 3.1 ns
   * - Δ
     - 0.691 ns
     - 0.515 ns
   * - t_F, t_E, t_R
     - 1.360, 1.664, 4.1 ns
     - 1.035, 1.241, 3.1 ns
   * - MTBF
     - 1.9e-7 years
     - 7.9e-8 years
   * - shortest period for 1.5e7 years
     - 6.74 ns
     - 5.39 ns
   * - runs, CPU
     - 99, 49 s
     - 102, 47 s

Every decision of the port meets its τ row at both corners. The chain misses the MTBF by 14 orders of
magnitude. The store's elements each keep about 15 to 18 τ of their half periods, and the register adds
almost nothing at ss, where its τ is close to the period, against about 53 τ that the parked case needs
at 0.6 T_ff. The runs that came before are kept as the recorded attempts:

- first lean store (commit df72005): τ 64, 67 and 63 ps at ss, MTBF 1.2e-5 years at ss and 3.6e-8 at sf
- captures taking SO through an inverter, NAND hold latches (commit 2c938ff era): τ of the captures 147
  ps at ss with the input arrived, MTBF 2e-9 and 1.3e-9 years
- keep devices of the captures widened to 0.5, 0.8 and 1.0 um: τ of the ERR capture 115, 103 and 93 ps
  at ss, MTBF 6e-7 years at ss (commit 49f18e8, where the DOUT capture's 101 ps missed its row)
- captures and F split by their inputs, keep devices on kclk and fkclk (the figures above)

One more resolving stage of the port's own latches ahead of the controller, with one more squashed read,
is the fix that the plan foresees. It is not designed yet, and the row stands on the pending list.
