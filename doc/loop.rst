Closed loop on transistors
==========================

The loop bench runs the master loop with its bias, the tune broadcast and one tile (tune filter, regulator, ring, level shifter and tile buffer into 200 fF), every block a transistor circuit of the kit. It starts from the lock point that a short search of the ring alone finds at its corner and runs 110 reference cycles from a 2 ns phase error.

Start-up
--------

The bench makes four runs at each corner.

1. The ring alone, supplied at 0.85 V, at the middle of the tune window in each band from the fastest down, until a band falls below 70% of the target. The band whose middle lies nearest 500 MHz is kept, and secant steps on tune find 500 MHz within 0.2%. The trim is then 17 x 350 MHz/V over the measured gain, rounded and held to 1 to 63, which keeps Icp x Kvco / N at its budget.
2. The ring behind its regulator and the bias block, at the found band and tune, for 1.5 us. The regulator's output, pass gate and amplifier node at the end are the start values of the loop's regulators, because a regulator started at the ring's DC operating point moved the ring by about 6% over the first microsecond. Where no operating point is found with all three held (this happened at the fast corner), only the output is held and the other two are given as a guess, and the bench prints ``regulator_start_held = 0``.
3. The whole loop with the reference low and the pump disabled, for 84 ns, which gives the time of the first feedback edge after 60 ns.
4. The whole loop with the reference running from the start, phased so that one of its edges leads that feedback edge by 2 ns, and the pump enabled 0.5 ns before that edge. Both detector flags start cleared and the reference runs from the start, so the detector is in the state of a reference that leads, and the run then goes 110 reference cycles past that edge.

Every run starts from an operating point in which the divider's flip-flops and the detector's flags have set start values, since their dynamic nodes hold any state at DC. The divider starts at a count of 5 with its flag low, so its first edge comes about 9 ns in, after the reference's first edge. A divider that fired at once put a feedback edge before any reference edge at the fast corner, which left the detector's down flag set and cost the loop a cycle slip at its start.

Figures are taken over the last ten reference cycles: the largest phase error between reference and feedback edges at the detector's inputs, the master's output frequency against 500 MHz, the mean phase error, the tile clock's frequency against the master's, and the mean power from the supply.

Run time
--------

Before the bench was written, 500 ns of the whole loop from its operating point were timed at typical, in a hand run of the bench's own probe deck with ngspice's ``rusage``, on the schematic: 253 s of CPU and 13 799 accepted time points, 55 points in each 2 ns ring cycle. The settling run of 2.26 us then takes 23 to 27 minutes of CPU a corner (1405 to 1644 s of analysis in the runs recorded below, 55 to 57 points a ring cycle), and the bench as a whole up to about 32 minutes at fast while other benches share the machine. The settling run itself stays under the 30 minutes a corner that the specification allows for the direct form, so the loop bench runs the whole transistor loop at every corner and the two-run form is not used. The margin is small, and a slower loop would need the two-run form.

Result at each corner
---------------------

From one ``signoff run signoff/abetra.toml`` in CI, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - band, tune, Kvco, trim
     - 1, 0.590 V, 817 MHz/V, 7
     - 0, 0.546 V, 757 MHz/V, 8
     - 2, 0.543 V, 818 MHz/V, 7
   * - phase error, last ten cycles
     - 136.1 ps
     - 108.0 ps
     - 197.6 ps
   * - frequency error, last ten cycles
     - 0.025%
     - 0.038%
     - 0.047%
   * - mean phase error, last ten cycles
     - 112.5 ps
     - 80.1 ps
     - 153.5 ps
   * - tile against master
     - -0.0006%
     - -0.0012%
     - -0.0205%
   * - power
     - 3.52 mW
     - 2.71 mW
     - 4.47 mW
   * - CPU of the settling run
     - 1500 s
     - 1405 s
     - 1644 s

At typical the phase error falls from 2 ns through zero at about 320 ns and overshoots to about -1.2 ns near 600 ns, then rings with a period of about 1.6 us and an amplitude under 200 ps at the end of the run. The slow and fast corners behave alike. The linear loop at this gain and trim has a phase margin near 60 degrees, which would overshoot far less, so the transistor loop has less margin than its linear model. The cause is not established yet. The comparison of the model with the transistor loop on a phase step (rows ``model_settling`` and ``model_overshoot``) is not built. The mean phase error is taken while the loop still rings, so it is not a static phase error in the strict sense, and at fast it misses the stretch row's 150 ps.
