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

The sag bench on the extracted core, commit c72b955, one corner after the other (`signoff sim
signoff/nowmask.toml sag`, the ss run with `--at vdd=1.0`):

.. list-table::
   :header-rows: 1

   * - corner
     - T_ff, ns
     - 0.6 T_ff, ns
     - lowest clean level
     - largest clean sag
     - first level not clean
   * - tt, 1.2 V, 27 C
     - 2.673
     - 1.604
     - 1.1016 V
     - 8.2%
     - 1.0969 V
   * - ff, 1.32 V, 125 C
     - 2.065
     - 1.239
     - 1.1756 V
     - 10.9%
     - 1.1691 V
   * - ss, 1.0 V, -40 C
     - 5.752
     - 3.451
     - 0.9531 V
     - 4.7%
     - 0.9516 V

Every level down to the clean one ran to the end of its replays with no missed detection. At every lower
level that was run (the bisection's and 0.9 V) the sag made the program's reads late enough that an ERR
was still not replayed after the bench's four passes. No missed detection was seen in the passes that
ran, but the count was not completed there, so those levels are not counted as clean. The earlier store
gave silent wrong reads from 1.02 V at tt and 0.96 V at ss, 1.0 V (design review, E8).

Rule for the clock
------------------

At 0.6 T_ff of the unsagged supply the port keeps zero missed detections for a supply held at most 4.7%
low at ss, 1.0 V, and at least 8% low at tt and ff. An integrator who runs the clock near 0.6 T_ff must
keep the supply within 4.7% of the level where T_ff was found, or take T_ff at the lowest level that the
supply can sag to. Between those levels and 0.9 V we have no completed count, so no statement is made
there.
