Supply sag at 0.6 of the fault-free period
==========================================

The port guarantees zero missed detections down to 0.6 T_ff for a supply that stays where T_ff was
found. A supply that sags while the clock stays put slows every read, and a read that then ends inside
the capture's setup, or after the window, can escape. `make sag` finds, on transistors, the lowest supply
held over the reads that still keeps zero missed detections at 0.6 T_ff of the unsagged supply. It runs
outside CI at tt (1.2 V, 27 C), ff (1.32 V, 125 C) and ss at 1.0 V and -40 C.

Bench
-----

The sag bench first finds T_ff at the unsagged supply with the detect bench's own search (the slow start,
then the detection sequences). The sagged runs then drive the top's pins at 0.6 T_ff with a cycle with RE
low followed by 1-reads of row 0 around two 0-reads of row 15, the critical row at the far end of RBL and
of its wordline:

    idle, 1-read, 0-read, 1-read, 0-read, 1-read

The supply falls linearly over the first read's low half to the sagged level and stays there to the end of
the run. The port, the kit buffers that drive its inputs and the loads on DOUT and ERR share that supply.
The ideal sources ahead of the buffers keep the unsagged swing, and the buffers set the levels that the
port sees. Each level is run as the controller would run it: the first pass in open loop, then one pass
more for each ERR that the controller registers, with its squashes and its stretched reissue, at most four
passes as in the detect bench. Reads are judged against the sagged level. A missed detection is a wrong
DOUT, or one between 0.2 and 0.8 VDD, that the controller accepts, and ERR counts as high only above
0.8 VDD. A level whose reissued read still raises ERR after the last pass is not counted as clean, because
the count cannot be completed there.

The search runs the unsagged level first, which must be clean, or the bench fails. It then runs 0.9 V, the
bottom of the supply range. If that is clean too, the whole range is clean and nothing is bisected.
Otherwise six bisection steps follow between the two, which leaves 4.7 mV at tt, 6.6 mV at ff and 1.6 mV
at ss.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - tff_ns
     - fault-free period of the unsagged supply
   * - period_ns
     - 0.6 of it, the period of the sagged runs
   * - clean_level_v
     - lowest level run with zero missed detections
   * - largest_sag_pct
     - the sag to clean_level_v, as a share of the unsagged supply
   * - failing_level_v
     - highest level run that was not clean, with failing_missed_detections or failing_replays_stuck
   * - whole_range_clean
     - 1 when 0.9 V is clean

Results
-------

`make sag` on commit d829551 (store of commit df72005, colcore from its schematic, because its layout is
being redrawn) found no clean level at any of the three corners. The unsagged supply already misses
detections at 0.6 T_ff, so the bench stops after its first level.

.. list-table::
   :header-rows: 1

   * - corner
     - T_ff, ns
     - 0.6 T_ff, ns
     - missed, unsagged
     - largest clean sag
     - cause
   * - tt, 1.2 V, 27 C
     - 1.579
     - 0.947
     - 2
     - none
     - ERR late at the controller's edge
   * - ff, 1.32 V, 125 C
     - 1.323
     - 0.794
     - 2
     - none
     - SO pulled low before HOLD opens
   * - ss, 1.0 V, -40 C
     - 3.326
     - 1.996
     - 2
     - none
     - SO pulled low before HOLD opens

At tt the late 0-read sets ERR, but ERR has reached only 0.81 V (0.67 VDD) at the controller's edge,
0.47 ns after the source edge that closes the window and 0.26 ns after the store's own CLK, and it passes
0.8 VDD 31 ps later. The controller takes it as low and accepts the read, whose DOUT 0 is right.
Precharge never ran, so the 1-read after it starts on a discharged RBL, M_D fires and DOUT is 0.81 V at
the controller's edge, which is counted as missed. Both 0-reads of the program do the same.

At ff and ss the late 0-read is caught, but its stretched reissue is not. M_D fires in time, PCB falls
and precharge restores RBL within about 60 ps at ff, while HOLD follows PCB through two gates and crosses
half the supply about 90 ps after it. For that time the sense pull-down is closed with RBL high, and SO
falls from 1.44 V to 0.42 V at ff (to about 0.2 V at ss) before HOLD opens it. The DOUT capture then
takes SO as low and gives DOUT 1 with F set and ERR low, a silent wrong read, on both reissues.

The detect bench on the same schematic (commit d829551) shows the race on every in-time critical 0-read,
at tt as well. At ff it counts 2 missed detections at each step from T_ff down to 0.6 T_ff, 2 at 2 T_ff
where no read faults, and 1 in the power-up run, 21 in all, with output_valid_share 0.023. At tt it
counts 2 at each step from T_ff down to 0.6 T_ff and 2 at 2 T_ff. It then stops, because no 0-read at
0.6 T_ff ends in time, which leaves it no read to time SO's fall on.

Rule for the clock
------------------

With the store of commit df72005 no sag margin can be stated at 0.6 T_ff, because the port misses
detections there without any sag. No clock rule protects it either, since in-time 0-reads are missed at
2 T_ff as well. The store bench drives SO from a source, so it cannot see the HOLD race, and the store's
rows pass at every corner and crossing (Store timing and crossings). The sag rule for integrators must
come from `make sag` run again on a fixed store.
