Read-time model
===============

The model (model/, numpy and scipy) predicts the time from the rising edge of CLK at the port's pin to SO
at 50% for the critical 0-read, and from its spread the port's three error rates against the clock
period. Its parameters come from block runs that the model bench makes at the corner being judged.

Equations
---------

The read time is

.. code-block:: text

   t_read = t_clk_to_rwl + C_rbl (VDD - V_trip) / (I_cell - I_keep) + t_sense

The stack current and the keeper current both change as RBL falls, so we average each over the swing
from VDD down to V_trip:

- I_cell is the harmonic mean of the stack current over the swing, which is the constant current that
  discharges a fixed capacitance across it in the same time.
- I_keep is the plain mean of the keeper current over the swing. SO is low until the trip, so the keeper
  is on throughout.

For each trial we draw I_cell and V_trip from normal distributions with their measured sigma (numpy,
seed 20240, 20000 trials in the bench). At a period T a trial counts

- a timing fault where t_read > T/2 - t_setup(M),
- a missed detection where t_read > T - t_setup(close),
- a false error where leakage pulls a floating RBL to V_trip inside a window.

The floating RBL is the detection sequence's run of four 1-reads. RBL starts precharged at the first
rising edge and is pulled by 15 idle cells (each storing 0) against the keeper. The crossing time is
C_rbl times the integral of dV over the net current, which is infinite where the keeper wins above the
trip. A crossing before a read's falling edge less t_setup(M) is a missed detection, because M_D then
fires in time and precharge freezes SO high. A crossing inside the window is a false error, and one too
late for the ERR flop spills into the next 1-read as a missed detection.

The rates are the counts over the trials. The period where a rate passes 0.001 is the shortest period of
a 4000-step grid (0.25 to 1.25 of the model's fault-free period) that lies above every period whose rate
exceeds 0.001. The model's fault-free period is the shortest period with no timing fault in any trial.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - figure
     - definition
     - row
   * - access_error_pct
     - magnitude of C_rbl (VDD - V_trip) / (I_cell - I_keep) + t_sense against the transistors' RWL at
       50% to SO at 50%, in percent
     - model_agreement, at most 10, every corner
   * - md_to_tf_period_ratio
     - period where the missed-detection rate passes 0.001 over the period where the timing-fault rate
       passes 0.001
     - model_detection_margin, at most 0.7, ss
   * - false_error_rate_4x
     - false-error rate at four times the model's fault-free period
     - model_false_error_rate, at most 0.001, ff (stretch)

Parameters
----------

Every run includes signoff's header and netlist, so it uses the corner's models and the drawn colcore as
extracted. The bench makes 20 runs.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - parameter
     - run
   * - V_trip
     - a spare sense with HOLD high and an inverter load, its input ramped from VDD down over 20 ns; RBL
       where SO crosses VDD/2
   * - I_cell
     - a spare cell storing 0 with RWL high, RBL on the same ramp through an ammeter
   * - I_keep
     - a spare precharge block with PCB high and SO low, RBL on the same ramp
   * - leakage
     - ten idle cells storing 0, RBL held at 1.0 to 0.3 VDD, averaged over the last 15 ns
   * - t_clk_to_rwl, t_sense
     - the port (drawn colcore, schematic decoder, clock buffer and far cells) with RE low, a 1-read of
       cell A and the critical 0-read of cell B at 10 ns, as the access bench has it; CLK at the pin to
       the far end of RWL at 50%, and RBL at V_trip to SO at 50%
   * - transistors' access
     - the same run, RWL at 50% to SO at 50%
   * - C_rbl
     - two copies of colcore and the far cells with every wordline off and the store in its high half;
       RBL ramped down, one ramp twice as long as the other, each as steep as the read's discharge.
       The charge down to V_trip is 2 Q_fast - Q_slow, which drops the keeper and leakage currents
   * - sigma of I_cell and V_trip
     - 100 separate cells and senses in one deck, the header's libraries switched to their _mismatch
       sections (seed 1 from signoff's corner header)
   * - t_setup(M)
     - colcore behind the port's clock buffer, RWL0 from a buffer; seven bisection steps of the
       discharge's start at a period of twice the port's CLK to SO time, on F above 0.8 VDD before the
       window closes. Taken against CLKB at colcore, then referred to the pin with the port's own clock
       delay
   * - t_setup(close)
     - the same, eight steps at 1.4 times the CLK to SO time, on ERR above 0.8 VDD at the controller's
       falling edge. Taken against CLK at colcore and referred to the pin in the same way

A negative t_setup(M) means that SO may cross after the pin's falling edge, because M samples on CLKB.
The setup runs leave out the decoder's load on the clock buffer, which is why each setup is taken against
the clock that the store uses and then moved to the pin with the delays from the port's run.

Results at the corners
----------------------

From the model bench of the clean-clone CI run of commit 319b67c, on the store whose main sample takes SO
through a delay cell.

.. list-table::
   :header-rows: 1

   * - corner
     - t_clk_to_rwl (ns)
     - C_rbl (fF)
     - V_trip, sigma (V, mV)
     - I_cell, sigma (uA)
     - I_keep (uA)
     - t_sense (ns)
     - t_setup(M) (ns)
     - t_setup(close) (ns)
     - idle cell (nA)
   * - ss_0p90V_m40C
     - 0.662
     - 23.28
     - 0.387, 3.0
     - 9.48, 0.96
     - 1.71
     - 0.833
     - 0.321
     - 0.893
     - below 1e-4
   * - tt_1p20V_27C
     - 0.221
     - 23.96
     - 0.584, 6.0
     - 34.41, 1.39
     - 3.44
     - 0.298
     - 0.070
     - 0.241
     - 0.00342
   * - ff_1p32V_125C
     - 0.165
     - 24.77
     - 0.619, 6.5
     - 42.94, 1.31
     - 3.64
     - 0.215
     - 0.035
     - 0.153
     - 2.21
   * - sf_0p90V_m40C
     - 0.499
     - 23.43
     - 0.448, 3.3
     - 11.95, 1.07
     - 2.22
     - 0.723
     - 0.254
     - 0.630
     - below 1e-4
   * - fs_1p32V_125C
     - 0.202
     - 24.43
     - 0.593, 6.4
     - 39.48, 1.25
     - 3.24
     - 0.247
     - 0.033
     - 0.186
     - 0.85

.. list-table::
   :header-rows: 1

   * - corner
     - access, model and transistors (ns)
     - access_error_pct
     - timing-fault period (ns)
     - missed-detection period (ns)
     - md_to_tf_period_ratio
     - false_error_rate_4x
     - CPU (s)
   * - ss_0p90V_m40C
     - 2.368, 2.427
     - 2.44
     - 8.497
     - 4.821
     - 0.567
     - 0
     - 102.9
   * - tt_1p20V_27C
     - 0.775, 0.790
     - 1.98
     - 2.283
     - 1.312
     - 0.575
     - 0
     - 92.0
   * - ff_1p32V_125C
     - 0.657, 0.664
     - 1.07
     - 1.816
     - 1.026
     - 0.565
     - 0
     - 86.4
   * - sf_0p90V_m40C
     - 1.812, 1.855
     - 2.32
     - 6.190
     - 3.472
     - 0.561
     - 0
     - 94.8
   * - fs_1p32V_125C
     - 0.737, 0.747
     - 1.38
     - 2.059
     - 1.183
     - 0.574
     - 0
     - 79.4

The model reads 1 to 2.5% faster than the transistors at every corner. We have not separated the parts of
that gap that come from the wordline's finite rise and from averaging the two currents over the swing.

With the nominal current and trip point the model's fault-free period, 2 (t_read + t_setup(M)), is
6.70 ns at ss, 2.13 ns at tt, 1.71 ns at ff, 5.13 ns at sf and 1.94 ns at fs, against
6.87, 2.14, 1.74, 5.23, 1.97 ns from the detect bench of the same run. Its nominal missed-detection period,
t_read + t_setup(close), lies at 0.57 to 0.59 of those fault-free periods, below the detect row's 0.6, and the
detect bench misses no read. The spread of a single cell widens the timing-fault period more than the
missed-detection one, because the timing fault sees the read time twice, so the ratio stays under 0.7 at
every corner. The model's own fault-free period (model_tff_ns) is taken at the slowest of its trials, 4 to
5 sigma out, so it lies above the detect bench's.

The keeper outruns 15 leaking cells within about 2 mV of VDD at ff and 1 mV at fs, and the idle cell
leaks nothing measurable at -40 C. No trial's RBL reaches the trip on leakage at any corner, so both
the false-error rate and the leakage part of the missed detections are zero at every period.

Sweep
-----

``make sweep CORNER=slow VDD=0.9 PERIODS=3n:12n TRIALS=1000`` runs the model bench at ss_0p90V_m40C with
``--at vdd=0.9`` into build/sweep/, then prints the three rates at each period. The corner names slow,
typical and fast stand for ss_0p90V_m40C, tt_1p20V_27C and ff_1p32V_125C. A plain period is in ns, and
START:STOP takes 0.5 ns steps unless a third field gives the step. The arguments, including KIT, are
checked before anything runs. The recorded output at ss and 0.9 V is in doc/sweep_slow_0p9V.txt.

At ss and 0.9 V (commit 319b67c) timing faults appear below 8.5 ns and every trial faults at 5.5 ns and
below. Missed detections appear below 5 ns and reach every trial at 3 ns. No false error was counted at
any period.

Planted fault
-------------

tests/faults/read_driver_width.patch draws the read stack's driver at w=1.5u instead of 0.15u. On the
earlier store the cell current doubled to 19.4 uA at ss, the sigma tripled to 2.9 uA, and the ratio rose
to 0.737, so model_detection_margin failed at ss. Once M takes SO through a delay cell the model's setup
of M grows by that cell, the nominal ratio at ss is 0.567, and the same slip gives 0.526 and an access
error of 6.25%, so no row fails; at the other corners the faulted stack stops the bench. The fault stays
in signoff/nowmask.toml as a listed miss (signoff/pending), and the other slips tried are in the design
notes. Each figure comes from one run of the model bench on a copy of the project with the patch applied.

On the present store the margin is (t_read + t_setup(close)) / 2 (t_read + t_setup(M)) at the slowest
trial, with t_read near 3.9 ns at ss. A faster read cannot lift it past 0.7, because CLK to RWL and
t_sense alone take 1.5 ns; M's setup against the pin must drop by about 0.8 ns instead, which is what a
late sample does. tests/faults/clkb_pullup_width.patch draws the complement clock's pull-up at w=0.5u
instead of 2.4u, as if CLKB drove the store alone and not the sixteen hold latches as well. CLKB then
rises late at the falling edge, M samples late, t_setup(M) goes from 0.321 to -0.802 ns and the margin
to 0.771, so model_detection_margin fails at ss (one model-bench run at ss on a copy with the patch,
extracted colcore). The bench finds colcore's clock edges anywhere up to the pin's next edge, so a slow
clock buffer is timed and not lost.

Not covered
-----------

- Only I_cell and V_trip are drawn. The keeper, t_sense, the setups and the leakage keep their nominal
  values.
- The 15 idle cells leak their nominal current; their own mismatch averages over 15 devices.
- The setups have a resolution of about 10 ps at ss (the final bisection interval).
- The model bench was not run with mismatch samples (it refuses them, because it draws its own).
