Loop model and closed loop
==========================

The loop's dynamics are judged on a behavioural model whose every parameter is measured from the transistor blocks at the corner being run. The model bench (``benches/model.tcl``) fits the blocks and then prints the bandwidth, phase margin and N-step rows. The loop bench (``benches/loop.tcl``) makes the same fits for its N and lets both the model and the whole transistor loop settle from a 2 ns phase step. The fits live in ``benches/lib/fit.tcl``, which both benches source, so the two never read each other's results.

Model
-----

The model is Verilog-A compiled by OpenVAF (``make models`` builds every ``model/*.va`` into ``build/osdi/`` once) and XSPICE digital models.

.. list-table::
   :header-rows: 1

   * - Model
     - File
     - Function
   * - ``ring_vco``
     - ``model/ring.va``
     - Frequency table of 8 bands at tune 0.30, 0.425, 0.55, 0.675 and 0.80 V, linear between the points and beyond the ends, with the gain shape of the ring behind its regulator (``share``, ``treg``). Phase is kept on an integrator node.
   * - ``cp_model``
     - ``model/cp.va``
     - Icp = ``unit`` x trim while ``en`` is high, with compliance edges
   * - ``lpf_model``
     - ``model/lpf.va``
     - R1 in series with C1, C2 across, preset switch
   * - ``taps_model``
     - ``model/taps.va``
     - Preset taps selected by psel, code 0 low, 1 middle, 2 and 3 high as the bias block decodes them
   * - ``tunebuf_ideal``, ``tunefilt_ideal``
     - ``model/tunebuf.va``, ``model/tunefilt.va``
     - Unity gain with the tune path's measured lag
   * - ``pfd_model``
     - ``model/pfd.sp``
     - Tri-state detector with its clock-to-output and reset delays
   * - ``div_prog``, ``div_model``
     - ``model/div.sp``
     - Divider by the code on n0..n3, which can change while it runs, and the older fixed divider

The programmable divider counts down and reloads its code when it reaches 1, so a new N takes effect at the next output edge.

Fits
----

Every fit runs on the schematic at the bench's corner, with each block fed by its real neighbour. The bench keeps two ngspice processes running, and more while the machine has idle cores, and starts the next deck as soon as one ends. ``ABETRA_JOBS`` caps the number of processes (``ABETRA_JOBS=1`` runs one deck at a time). Bands 0 to 3 first run for 50 ns each at 0.55 V, and the band nearest the target over the last 20 ns is the lock band, as calibration picks it at the middle tap. The target is 500 MHz unless the bench sets another before it sources the fits (the loop bench sets N times 50 MHz). Band 4 runs below 430 MHz at 0.55 V at every corner, so a target from 430 MHz up is always among bands 0 to 3, and a lower target runs all eight bands, bands 4 to 7 for 80 ns each with the frequency read from 30 ns, since 20 ns holds only four cycles below 200 MHz. The lock band is ramped first, and the gain-shape run starts as soon as that ramp has ended, beside the ramps of the other bands. The model bench ramps every band and checks the pick against their tables (it repeats the gain-shape run on a nearer band if one turns up), and the loop bench ramps the lock band alone.

.. list-table::
   :header-rows: 1

   * - Parameter
     - How it is measured
   * - Regulator start
     - The 50 ns run of band 1 at tune 0.55 V behind its regulator and the bias block, from the band choice above. Every other ring run starts its regulator from the average state over the last 20 ns of it, except the reference divider and its filter (``tap`` and ``vref``), which are left to the operating point because they follow iref at DC.
   * - Frequency table
     - One run for each band, the ring behind its regulator and bias with tune through tunebuf and tunefilt, tune ramped from 0.28 to 0.82 V in 90 ns. Each cycle's frequency is paired with the loop tune that the tune path's DC map gives for the ring's tune at that cycle, so the tune filter's lag drops out. The ring's own lag behind its tune is then taken out with the fitted gain shape, and the five table points are interpolated from the pairs.
   * - Tune path gain and lag
     - A DC sweep of tunebuf and its three tunefilts gives the map. On the ramp, the distance of each output behind the mapped loop tune, divided by the ramp rate, is its lag. The tile's lag is the master's plus the difference that its 1 mm wire (150 fF) makes. The tunebuf's other 14 outputs end in tile legs (a tunefilt and 150 fF of wire each), so the fit carries the full broadcast's load.
   * - Gain shape
     - A 20 mV tune step on the lock band at the tune that its table gives for the target, after 120 ns at the lock tune in which the regulator settles from band 1's load. The frequency change is fitted as gain x (share x Δtune + (1 - share) x lag(Δtune)) with a first-order lag of time constant ``treg``, Δtune being the loop tune that the ring's tune shows.
   * - Pump
     - Up and dn currents at DC at trims 1, 2, 4, 8, 16, 32 and 63 from the bias block's icp, out held at 0.55 V. ``unit`` is the line through zero.
   * - Pump charge
     - Detector, pump, filter and tunebuf with its tunefilts at the gain-shape run's tune and at the trim that calibration gives that band at the bench's N (N = 10 in the model bench), beside the gain-shape run. The feedback edge lags the reference by 2, 0.5, 0, -0.5 and -2 ns for three cycles each, and the last cycle of each gives the pump's charge into the filter. A pulse that moves tune also charges the closed switch's own node, whose charge never reaches the filter, so each switch gets the node capacitance (``cup``, ``cdn``) that takes the measured share of its DC charge between zero and 0.5 ns of error, with the pulse widths lengthened by the detector's overlap. The loop settles on pulses below 0.5 ns, and the share of the wider pulses from 0.5 to 2 ns, which is lower (68% against 87% for up at typical with the 23.4 kOhm R1), is printed beside it but not fitted. The charge at zero error flows while both switches are closed for the detector's overlap (``ioverlap``). The run uses gear with trtol=1 and steps of up to 200 ps, which reads each cycle's charge within 0.8% of trap at 10 ps steps at a third of trap's CPU time.
   * - Taps
     - vpreset at DC for each psel code. The trim counts use the lowest and highest.
   * - Filter
     - The lpf netlist's admittance at 1 kHz, 1 MHz and 100 MHz with the preset switch open. C2 comes from 100 MHz, R1 and C1 from the 1 MHz point less C2, refined three times. A filter with no series R1 and C1 branch is taken as C2 alone.
   * - Detector
     - Reference to up delay and the up-dn overlap, with the pump behind the detector
   * - Divider
     - Level shifter input to divider output at N = 5
   * - KTRIM
     - The reset value of KTRIM in the control logic (``rtl/abetra_regs.sv``)
   * - Pump boost
     - ``BOOST_CYCLES`` of the sequencer (``rtl/abetra_seq.sv``), the reference cycles for which the trim is doubled after a new N inside the band

Calibration is reproduced from the table: the feedback counts over 512 reference cycles at the low and high taps give dC, and trim = round(KTRIM / dC), held to 1 to 63.

Rows from the model
-------------------

Bandwidth and phase margin come from the linear phase-domain loop at every band and N from 5 to 10 that the band reaches inside the tune window, after trim. Kvco is the table's slope at the lock tune. The loop gain carries the filter, the tune path's lag as a pole, the gain shape, and a delay of half a reference period plus the detector's delay for the detector's sampling. The pump enters at its DC current, so the linear loop leaves out the share of each pulse that the switch nodes take (Pump charge above), which the model decks do carry.

For the N steps, a model with the real-detector XSPICE model, the master ring and one tile locks at N for 0.6 us, steps to N + 1 and runs 2.4 us, then steps back. For each pair N, N + 1 the band is the one calibration keeps (middle of the band nearest the target) if it reaches both. After each change of N the trim is doubled, held to 63, for ``BOOST_CYCLES`` reference cycles, as the sequencer does when it applies a new N inside the band. The settling time runs from the change of the divider's code until every later tile cycle is within 1% of the new frequency. A run that never settles counts as 2.4 us.

The rings of the N-step runs take 25 steps a cycle and 150 near the rising edge. The ring model bounds its step more tightly only from 0.95 to 0.02 of a cycle, so a cycle step must stay shorter than that window, or an edge can be stepped over and reach the divider up to a whole step late. At 10 steps a cycle that jitter kept the tile outside 1% for the whole run.

The tables below give the rows and fits from the model bench of the CI run on a clean clone (``signoff run signoff/abetra.toml``), which gave the same figures as single ``signoff sim`` runs at each corner, model fitted on the schematic, with the second-cut ring, regulator, tune path and filter, KTRIM 2200, the pump boost, and the reference-loss watch armed at the first lock window. The fitted parameters are the same as in the CI run before KTRIM changed, since no block has changed since.

.. list-table:: Model rows
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
   * - bandwidth_low, MHz
     - at least 1
     - 1.176
     - 1.388
     - 1.069
   * - bandwidth_high, MHz
     - at most 3
     - 2.700
     - 2.757
     - 2.666
   * - phase_margin, deg
     - at least 50
     - 64.9
     - 62.5
     - 67.2
   * - n_step_settling, us
     - at most 2
     - 1.558
     - 1.680
     - 1.834
   * - cold_start, failed N
     - 0
     - 0
     - 0
     - 0

.. list-table:: Fitted parameters, same run
   :header-rows: 1

   * - Parameter
     - typ
     - slow
     - fast
   * - pump unit, uA
     - 1.048
     - 0.911
     - 1.206
   * - R1, C1, C2
     - 9.38 kOhm, 100.1 pF, 0.52 pF
     - 10.50 kOhm, 110.1 pF, 0.57 pF
     - 8.39 kOhm, 90.1 pF, 0.47 pF
   * - lowest and highest tap, V
     - 0.427, 0.679
     - 0.421, 0.667
     - 0.432, 0.687
   * - tune path DC slope
     - 0.998
     - 0.995
     - 0.999
   * - tune path lag, master and tile, ns
     - 16.3, 18.4
     - 22.0, 24.7
     - 11.4, 13.1
   * - detector delay, reset overlap, ps
     - 272, 204
     - 374, 278
     - 205, 156
   * - divider delay, ps
     - 440
     - 577
     - 330
   * - step gain, MHz/V
     - 317
     - 425
     - 437
   * - gain shape: share, time constant
     - 0.12, 2 ns
     - no lag found (0 with 2 ns)
     - 0.90, 3 ns
   * - KTRIM
     - 2200
     - 2200
     - 2200

The lowest bandwidth sits at the low end of a band, where the ring's slope is about two thirds of its mean slope between the taps that the trim counts at. The spread over every band and N is 2.0 to 2.5 times, the ring's gain ratio within a band, and KTRIM 2200 centres it between 1 and 3 MHz. The step from N = 5 to 6, a 20% frequency step, is the slowest N step at every corner. Without the pump boost it is limited by the pump's slew into C1, and at fast it took 2.174 us. Every N locks from reset at every corner, about 80 us after reset. The fitted gain shape has no slow part at any corner (its time constant is 2 to 3 ns), which agrees with the regulator's output impedance staying flat to 10 MHz.

On the first filter the tune path's lag took 16 degrees of phase margin at typical. The lag is three times the tunefilt's own 10 ns, because the ring's eight tuned gates load the filter's output.

For the cold start, the control logic runs in Icarus through d_cosim around the same fitted model (``benches/lib/ctrl_loop.tcl``), from reset with N written 200 ns in. The master ring model takes 4 steps a cycle, near its edge too, which is enough for the counters, and the slave is left out, since no figure of the cold start reads it. The reference's ramps are written as a function of time, with one time point just after each crossing of the middle level, because each corner of a pulse source breaks the time step and costs about ten points. cp_en gates the pump's switch drives before the bridge, and the tune copy and the preset taps are SPICE elements with the equations of their Verilog-A models, because ngspice enters an OpenMP region for every Verilog-A device type at every Newton iteration, even with one thread. The cold starts and the N steps run in one batch, the cold starts first, and the N steps integrate with gear. Each run stops when the logic asserts ``locked``. Calibration takes about 36 us and lock qualification another 44 us, so every start locks between 79.8 and 80.2 us, and a run still unlocked 82 us after reset counts as a failed start (a later lock would need at least one more lock window of 20.5 us). Each start takes 25 to 39 s of CPU at typical.

At typical the whole model bench takes about 880 to 900 s of CPU (user and system). Of that, the ring runs (the band choice runs, eight ramps and the gain-shape run) take most of the fits' 500 to 580 s, the N steps about 60 s and the cold starts about 200 s. Every accepted time step of a cold start passes through d_cosim to Icarus and back, so a cold start costs about as much as the ring's time points, however little the logic does, and its wall time grows with the machine's load while its CPU time does not. The ramps were not shortened, because a 60 ns ramp moves the tune path's lag by 0.7 ns. Under the planted bypassed R1 the bench takes no more CPU than without it, because the N steps run with gear. The charge fit then reads the fault's R1 and gives the pump's switch nodes about 200 pF, on which trap rang and crept.

Closed loop on transistors
--------------------------

The loop bench runs the master loop with its bias, the tune broadcast and one tile (tune filter, regulator, ring, level shifter, clock gate and tile buffer into 200 fF), every block a transistor circuit of the kit. The whole loop costs 1.0 to 1.3 s of CPU for each simulated ns, so a settling run of 2.2 us takes close to an hour a corner. The bench therefore runs the two-run form by default:

* Settling run on the model fitted at the corner, from a 2 ns phase step. It gives the settling time and overshoot.
* Ten reference cycles (200 ns) of the whole transistor loop, started in lock with the feedback edge 200 ps late. It gives the lock figures, the feedback edge count and the sign of the correction.

Each figure names its run in the tables below. The direct form, in which the whole transistor loop settles from the 2 ns step, is kept for runs outside CI (see Direct settling run).

Start-up
~~~~~~~~

1. The fits above, with the lock band's ramp only. The lock tune is where the table gives 500 MHz, and trim follows the calibration rule.
2. The model from the 2 ns step (below), beside the transistor run.
3. The whole loop in one ngspice process in pipe mode, with the reference held low and the pump disabled. It starts at the tune that the gain-shape run's steady frequency before its step, moved by the step's gain, gives for 500 MHz, because the ramp tables run about 1.5% off the steady ring at typical. The run pauses at 72 ns, where one reference edge clears the detector's down flag that the free-running feedback edges have set, and again 1.5 ns before the start edge, the first feedback edge after that less the start error. The master ring's frequency over the last divider period before the second pause is compared with 500 MHz. The window spans a whole divider period because the ring's cycle lengths repeat a pattern of about 4 ps every ten cycles, which a window of another length reads as up to 0.03% of frequency at slow. Where the frequency is off by 0.02% or more, the start tune is moved by the step's gain and the run started again, at most twice, the second time by the slope that the two runs measured.
4. Otherwise the same run goes on as the closed loop. The reference is set so that one of its edges leads the start edge by the start error, and the pump is enabled 0.5 ns before that edge.

Both regulators start from the state that the gain-shape run had just before its step, at the lock band and near the lock tune. Where no operating point is found with that state held, it is given as a guess, and the bench prints ``regulator_start_held = 0``. Even with the state held, the master ring's drift loads find their running level only over the first 50 to 60 ns, in which the ring at slow speeds up by about 0.3% while vreg and its tune hold, so the first pause comes at 72 ns and the loop starts near 89 ns. The tolerance of 0.02% is tight because that much frequency error moves the feedback edge by 40 ps over the ten cycles, a fifth of the start error. The divider starts at a count of 5 with its flag low and both detector flags cleared, since their dynamic nodes hold any state at DC.

Ten cycles from lock
~~~~~~~~~~~~~~~~~~~~

The start error is 200 ps, the reference leading, so the detector must pump up and the tune must rise. The figures are taken over the ten reference edges from the start edge on:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``phase_error_ps``
     - Largest phase error between reference and feedback edges, including the start error
   * - ``freq_error_pct``
     - Master ring against 500 MHz over the ten cycles
   * - ``static_phase_ps``
     - Mean phase error over the ten edges
   * - ``slave_error_pct``
     - Tile ring against the master ring
   * - ``power_mw``
     - Mean power from the supply over the ten cycles
   * - ``count_error``
     - Feedback edges within half a cycle of the ten reference edges, against ten
   * - ``correction_sign_errors``
     - Checks that fail: the tune over the tenth cycle must lie above the tune just before the pump is enabled (the table's slope is positive), and the tenth phase error must lie below the first
   * - ``tune_start_v``, ``probe_freq_error_pct``
     - Start tune after correction and the master ring's error at it, open loop

Note that ten cycles are short against the loop's time constant (about 2 us to settle within 100 ps), so the phase error and its mean hold most of the start error and of the remaining frequency error of the start. The rows ``lock_typ_phase``, ``lock_phase``, ``lock_typ_frequency``, ``lock_frequency``, ``static_phase_error`` and ``power`` read these figures, and the project's own rows ``lock_edge_count`` and ``lock_correction_sign`` read ``count_error`` and ``correction_sign_errors`` (at most 0 each).

Settling on the model
~~~~~~~~~~~~~~~~~~~~~

The model run has its reference's first edge at 5 ns, the first feedback edge 2 ns later and the pump enabled at 4.5 ns, for 110 reference cycles. The settling time runs from the first reference edge until the phase error stays within 100 ps, and the overshoot is the largest phase error of the sign opposite to the start. The bench prints them as ``model_settle_ns`` and ``model_overshoot_ps``.

Results
~~~~~~~

The table gives the loop bench of the CI run on a clean clone (``signoff run signoff/abetra.toml``), on the schematic with KTRIM 2200 and the start described above.

.. list-table:: Loop bench, two-run form
   :header-rows: 1

   * - Figure
     - Run
     - Limit
     - typ
     - slow
     - fast
   * - lock point: band, table tune, Kvco, trim
     - fits
     -
     - 1, 0.3649 V, 317 MHz/V, 18
     - 1, 0.6491 V, 406 MHz/V, 23
     - 3, 0.5336 V, 409 MHz/V, 18
   * - start tune, master ring open loop
     - schematic
     -
     - 0.3854 V, -0.002%
     - 0.6748 V, +0.001%
     - 0.5339 V, +0.019%
   * - model_settle_ns
     - model
     -
     - 1700
     - 320
     - 1240
   * - model_overshoot_ps
     - model
     -
     - 260
     - 81
     - 222
   * - phase_error_ps (lock_typ_phase, lock_phase)
     - schematic
     - at most 400
     - 153.1
     - 157.9
     - 150.2
   * - freq_error_pct (lock_typ_frequency, lock_frequency)
     - schematic
     - at most 0.1
     - 0.0587
     - 0.0089
     - 0.0533
   * - static_phase_ps (static_phase_error, stretch)
     - schematic
     - at most 150
     - 96.1
     - 151.5 (missed)
     - 93.7
   * - power_mw (power)
     - schematic
     - at most 16
     - 5.035
     - 4.487
     - 7.375
   * - count_error (lock_edge_count)
     - schematic
     - 0
     - 0
     - 0
     - 0
   * - correction_sign_errors (lock_correction_sign)
     - schematic
     - 0
     - 0
     - 0
     - 0
   * - phase error at the first and tenth edge, ps
     - schematic
     -
     - 153, 43
     - 153, 140
     - 150, 49
   * - settled tune change over the ten cycles, mV
     - schematic
     -
     - +0.25
     - +0.25
     - +0.20
   * - slave_error_pct
     - schematic
     -
     - -0.0047
     - 0.0000
     - +0.0016

The start error came out near 150 ps, not 200 ps, because the feedback edge in the closed loop falls about 50 ps later than the free-running edges before the pause predict. The frequency error over the ten cycles is mostly the loop's own correction of the start error, which speeds the ring up, plus what is left of the start's frequency error. The sign check compares the tune just before the pump is enabled with the tune in the quiet nanosecond before the reference edge that ends the tenth cycle, where C2 has settled onto C1. A mean over the tenth cycle would also hold R1's drop during that cycle's pulse, and at slow, where the pump's own offset takes about 160 ps of static phase error, that drop pulled the mean below the start (Design failures, Closed loop). At slow the loop's own offset also holds the mean phase error near 150 ps, so the tenth error (140 ps) lies only 13 ps below the first and the stretch row static_phase_error reads 151.5 ps.

Direct settling run
~~~~~~~~~~~~~~~~~~~

The rows ``model_settling`` and ``model_overshoot`` compare the model with the whole transistor loop settling from the same 2 ns step. You run it with::

   make loop-settle CORNER=typ

which sets ``ABETRA_LOOP_FORM=settle`` and runs the bench from a copy of the sign-off configuration that allows the loop bench 150 minutes. It is never run in CI. The transistor run lasts 1.5 times the model's settling time plus 15 cycles, at least 40 and at most 110 reference cycles, and fails where the phase error is still outside 100 ps in the last ten. ``settle_error_pct`` and ``overshoot_error_pct`` are the model's distance from the transistor figure, in percent of the transistor figure. The run is close to an hour a corner, so when you have run it, enter its figures here.

At typical it was last run on the schematic with KTRIM 2200 and the final model, in one run (band 1, trim 18, start tune 0.3857 V, 0.008% fast open loop). The model settled within 100 ps after 1700 ns, so the transistor run lasted 110 reference cycles (2.25 us). Both start from a reference edge 2 ns ahead of the feedback edge (1952 ps at the detector in the transistor run).

.. list-table:: Direct settling run, typical
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
     - Difference
     - Limit
   * - Settling time to 100 ps, ns
     - 1720
     - 1700
     - 1.2%
     - at most 20%
   * - Overshoot, ps
     - 307
     - 261
     - 14.9%
     - at most 20%
   * - Phase error over the last ten cycles, ps
     - 80.5
     -
     -
     - at most 400
   * - Mean phase error over the last ten cycles, ps
     - 76.6
     -
     -
     - at most 150
   * - Frequency error over the last ten cycles
     - 0.0037%
     -
     -
     - at most 0.1%
   * - Tile against master
     - -0.0018%
     -
     -
     -
   * - Power, mW
     - 5.027
     -
     -
     - at most 16

The transistor run took 2980 s of CPU. An earlier run at typical, before the changes below, gave 1640 ns and 231 ps on the transistors against 1660 ns and 246 ps on the model.

The slow and fast corners were then run the same way, from the same tree (``make loop-settle CORNER=slow`` and ``CORNER=fast``, schematic, KTRIM 2200). In those first runs the transistor loop settled in 800 ns at slow and 920 ns at fast, with 107 and 147 ps of overshoot, while the model took 1120 and 1300 ns with 148 and 229 ps. Two causes were found (Design failures, Model). The regulators of every ring run and of the loop started with their reference nodes held at values from a run in which they had not settled, so the transistor ring drifted during the step, which the model does not have. The pump also gives a pulse only part of its DC charge when tune moves under it, and at slow it drains about 2 fC a cycle at zero error. The reference nodes are now left to the operating point, the model's pump carries its switch nodes and overlap current from a pump charge run, and the model's edges reach its detector on exact time points. The transistor runs below are from after the first change, and the model figures from the final model on the same fits.

.. list-table:: Direct settling run, slow and fast
   :header-rows: 1

   * - Figure
     - Slow, transistors
     - Slow, model
     - Fast, transistors
     - Fast, model
   * - Lock point: band, trim, Kvco
     - 1, 23, 408 MHz/V
     -
     - 3, 18, 407 MHz/V
     -
   * - Settling time to 100 ps, ns
     - 340
     - 320 (5.9%)
     - 1060
     - 1240 (17.0%)
   * - Overshoot, ps
     - 91
     - 80 (12.1%)
     - 193
     - 221 (14.5%)
   * - Phase error over the last ten cycles, ps
     - 21.2
     -
     - 11.0
     -
   * - Frequency error over the last ten cycles
     - 0.0027%
     -
     - 0.0029%
     -
   * - Power, mW
     - 4.484
     -
     - 7.371
     -

The transistor loop lasted 2373 s of CPU at slow and 3061 s at fast. At slow the overshoot stays under 100 ps on both, so the settling time ends with the first approach. It is very sensitive to the overshoot there: a model run whose reference edges still came up to 40 ps late reached 102 ps and settled only after 680 ns. The model figures come from the loop bench in lock form with the final model. Its fits and its transistor decks match those of the settling runs: the same start tune, trim and start state, and a loop deck that differs only in the start error of the form and in its stop. With the final model at slow the transistor run would last 40 reference cycles instead of 102, which still covers the settling and ten cycles after it.

Run time
~~~~~~~~

The bench's CPU time is the fits, the open run of the whole loop up to the enable and the ten cycles from lock. The whole loop costs 1.0 to 1.3 s of CPU for each simulated ns on a shared machine, 55 to 61 time points in each ring cycle. One run of the bench took 643 s of CPU (user and system) at typical, 616 s at slow and 734 s at fast on a shared machine, of which the fits took about 300, 255 and 370 s. The ten cycles from lock cannot be shorter, so they and the fits are most of the bench's time.

A larger time step does not help. With the largest step raised from 40 ps to 80 ps, the ten cycles from lock took the same CPU (6982 time points with 2367 rejected, against 7361 with 1296), and the phase errors moved by 20 to 40 ps, so the step stays at 40 ps.

CI time
~~~~~~~

One ``bash .ci/run`` on a clean clone took 27.9 minutes on 8 cores with no other simulation running: 1132 s for the spec group and 520 s for the three planted faults, which signoff runs after it, and about 11,700 s of CPU in all. The model bench took 650 to 790 s of wall time a corner and the loop bench 800 to 850 s, with eight benches at once on the 8 cores. Under the planted bypassed R1 the model bench takes no more CPU than without it. A machine with 2 cores needs at least 98 minutes for that CPU time, against the 100 minutes that CI allows there, and a run held to 2 cores took 99.8 minutes.

