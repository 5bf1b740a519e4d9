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
     - Preset taps selected by psel, code 0 low, 1 middle, 2 and 3 high as the bias block decodes them, each behind its own resistance to C1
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
   * - Taps and preset path
     - The preset bench's two decks: the bias block, tap buffer, loop filter, idle pump and loaded broadcast, with tune at DC for each tap, and psel stepped from the middle tap to the low and the high tap and back with the sequencer's hold (``PRESET_CYCLES``) and 512-cycle counts. Each step gets the first-order time constant whose average over its count window matches the transistors' (the middle tap's from the distance left at the release), floored at 1 ns. The cold starts' taps take each time constant over C1 as their resistance.
   * - Filter
     - The lpf netlist's admittance at 1 kHz, 1 MHz and 100 MHz with the preset switch open. C2 comes from 100 MHz, R1 and C1 from the 1 MHz point less C2, refined three times. A filter with no series R1 and C1 branch is taken as C2 alone.
   * - Detector
     - Reference to up delay and the up-dn overlap, with the pump behind the detector
   * - Divider
     - Level shifter input to divider output at N = 5
   * - KTRIM
     - The reset value of KTRIM in the control logic (``rtl/abetra_regs.sv``)
   * - Pump boost
     - ``BOOST_CYCLES`` and ``STEP_CYCLES`` of the sequencer (``rtl/abetra_seq.sv``): the trim is doubled, held to 63, for ``BOOST_CYCLES`` reference cycles after a new N inside the band, and then stepped down by one every ``STEP_CYCLES``

Calibration is reproduced from the table: the feedback counts over 512 reference cycles at the low and high taps give dC, and trim = round(KTRIM / dC), held to 1 to 63. Each count is the table's frequency averaged over its window while tune moves along the fitted preset path, from the middle tap to the low tap and from the low count's end to the high tap, so the trim is the one that the transistors' counts would give.

Rows from the model
-------------------

Bandwidth and phase margin come from the linear phase-domain loop at every band and N from 5 to 10 that the band reaches inside the tune window, after trim. Kvco is the table's slope at the lock tune. The loop gain carries the filter, the tune path's lag as a pole, the gain shape, and a delay of half a reference period plus the detector's delay for the detector's sampling. The pump enters at its DC current, so the linear loop leaves out the share of each pulse that the switch nodes take (Pump charge above), which the model decks do carry.

For the N steps, a model with the real-detector XSPICE model, the master ring and one tile locks at N for 0.6 us, steps to N + 1 and runs 2.4 us, then steps back. For each pair N, N + 1 the band is the one calibration keeps (middle of the band nearest the target) if it reaches both. After each change of N the trim follows the sequencer's boost (Pump boost above) until the next change. The settling time runs from the change of the divider's code until every later tile cycle is within 1% of the new frequency. A run that never settles counts as 2.4 us.

The rings of the N-step runs take 25 steps a cycle and 150 near the rising edge. The ring model bounds its step more tightly only from 0.95 to 0.02 of a cycle, so a cycle step must stay shorter than that window, or an edge can be stepped over and reach the divider up to a whole step late. At 10 steps a cycle that jitter kept the tile outside 1% for the whole run.

The tables below give the rows and fits from the model bench of the CI run on a clean clone of commit bb43596, model fitted on the schematic, with the filter of R1 23.4 kOhm, C1 100 pF and C2 0.75 pF, the pump's unit of 0.39 uA, KTRIM 2200, the stepped boost, and acquisition of 384 reference cycles.

.. list-table:: Model rows
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
   * - bandwidth_low, MHz
     - at least 1
     - 1.174
     - 1.355
     - 1.203
   * - bandwidth_high, MHz
     - at most 3
     - 2.866
     - 2.814
     - 2.750
   * - phase_margin, deg
     - at least 50
     - 63.5
     - 59.7
     - 65.7
   * - n_step_settling, us
     - at most 2
     - 0.302
     - 0.336
     - 0.819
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
     - 0.390
     - 0.339
     - 0.450
   * - R1, C1, C2
     - 23.35 kOhm, 100.1 pF, 0.77 pF
     - 26.18 kOhm, 110.2 pF, 0.84 pF
     - 20.84 kOhm, 90.1 pF, 0.69 pF
   * - lowest and highest tap, V
     - 0.434, 0.676
     - 0.428, 0.663
     - 0.439, 0.686
   * - tune path DC slope
     - 1.001
     - 0.999
     - 1.000
   * - tune path lag, master and tile, ns
     - 13.7, 16.0
     - 19.8, 22.6
     - 12.1, 13.9
   * - detector delay, reset overlap, ps
     - 272, 204
     - 374, 278
     - 205, 156
   * - divider delay, ps
     - 644
     - 794
     - 511
   * - step gain, MHz/V
     - 397
     - 419
     - 446
   * - gain shape: share, time constant
     - 0.53, 2 ns
     - 0.37, 2 ns
     - 0.62, 2 ns
   * - KTRIM
     - 2200
     - 2200
     - 2200

The lowest bandwidth sits at the low end of a band, where the ring's slope is about two thirds of its mean slope between the taps that the trim counts at. The spread over every band and N is 2.1 to 2.4 times, the ring's gain ratio within a band, and KTRIM 2200 centres it between 1 and 3 MHz. The step from N = 5 to 6, a 20% frequency step, is the slowest N step at every corner. Every N locks from reset at every corner, 84.9 to 85.3 us after reset.

On the first filter the tune path's lag took 16 degrees of phase margin at typical. The lag is three times the tunefilt's own 10 ns, because the ring's eight tuned gates load the filter's output.

The filter's zero sits about 22 times below crossover at typical (R1 x C1 is 2.3 us). A 2 ns phase step then swings back by only a few tens of ps, so the loop settles within 100 ps in a few hundred ns, where the first filter's zero, 9.4 times below crossover, swung back by about 300 ps and took 1.7 us. C1 keeps its 100 pF, and R1 and the pump's unit moved by about 2.5 times each, so Icp x R1 and the crossover stayed near the first filter's. R1's thermal noise, 4kT x 23.4 kOhm, reaches the ring through the loop's high-pass, and integrated over all frequencies with Kvco at 380 MHz/V and a crossover near 1.5 MHz it gives about 2.4 ps rms at 500 MHz (an estimate from R1's noise alone, against the 4 ps that the budget gives the pump and R1 together, and 1.5 ps with the first filter's R1). The noise bench that will combine every source is not built yet.

The lower zero makes the integrator slower to follow a frequency step. After an N step the phase error stands at several ns while C1 catches up, and that error decays at R1 x C1 whatever the pump's current. Two things keep the N step within its row. C2 is 0.75 pF, so each reference cycle's pump pulse moves single ring cycles by well under 1%. The boost after an N change is held for 40 reference cycles and then stepped down by one trim step every 3 cycles, because halving the trim while the error still stood near 14 ns cut the pump's share of tune by about 0.12 V and slipped cycles at slow (Design failures, Loop filter with its zero far below crossover). The same boost runs after the preset's release, and the sequencer waits 384 reference cycles before its first lock window, since the loop can take about 10 us to slew from the middle tap at slow.

For the cold start, the control logic runs in Icarus through d_cosim around the same fitted model (``benches/lib/ctrl_loop.tcl``), from reset with N written 200 ns in. The master ring model takes 4 steps a cycle, near its edge too, which is enough for the counters, and the slave is left out, since no figure of the cold start reads it. The reference's ramps are written as a function of time, with one time point just after each crossing of the middle level, because each corner of a pulse source breaks the time step and costs about ten points. cp_en gates the pump's switch drives before the bridge, and the tune copy and the preset taps are SPICE elements with the equations of their Verilog-A models, because ngspice enters an OpenMP region for every Verilog-A device type at every Newton iteration, even with one thread. The cold starts and the N steps run in one batch, the cold starts first, and the N steps integrate with gear. Each run stops when the logic asserts ``locked``. Calibration takes about 36 us, acquisition 384 reference cycles (7.7 us) and lock qualification two windows of 1024 cycles, so every start locks near 85.2 us, and a run still unlocked 88 us after reset counts as a failed start (a later lock would need at least one more lock window of 20.5 us). Each start takes 25 to 39 s of CPU at typical.

At typical the whole model bench takes about 880 to 900 s of CPU (user and system). Of that, the ring runs (the band choice runs, eight ramps and the gain-shape run) take most of the fits' 500 to 580 s, the N steps about 60 s and the cold starts about 200 s. Every accepted time step of a cold start passes through d_cosim to Icarus and back, so a cold start costs about as much as the ring's time points, however little the logic does, and its wall time grows with the machine's load while its CPU time does not. The ramps were not shortened, because a 60 ns ramp moves the tune path's lag by 0.7 ns. Under the planted bypassed R1 the bench takes no more CPU than without it, because the N steps run with gear. The charge fit then reads the fault's R1 and gives the pump's switch nodes about 200 pF, on which trap rang and crept.

Closed loop on transistors
--------------------------

The loop bench runs the master loop with its bias, the tune broadcast and one tile (tune filter, regulator, ring, level shifter, clock gate and tile buffer into 200 fF), every block a transistor circuit of the kit. You give it N on the command line (``tclsh benches/loop.tcl 5``, 10 when none is given), and it locks to N times 50 MHz. The configuration runs it twice: bench ``loop`` at N = 10 at every corner, and bench ``loop_low`` at N = 5 at slow alone.

By default the bench runs the settling form. Both the model and the whole transistor loop start from a 2 ns phase step at the same lock point and run until the error has settled and ten reference cycles more. The lock rows, the feedback edge count and the correction's sign come from the transistor run, and the settling time and overshoot of the two runs are compared over the same reference cycles. The two-run form of the earlier cuts is kept as a fallback (see Lock form).

Start-up
~~~~~~~~

1. The fits above, with the lock band's ramp only. The lock tune is where the table gives the target, and trim follows the calibration rule at N. The pump's charge run takes the trim that calibration gives the lock band at the bench's N.
2. The whole loop in one ngspice process in pipe mode, with the reference held low and the pump disabled. It starts at the tune that the gain-shape run's steady frequency before its step, moved by the step's gain, gives for the target, because the ramp tables run about 1.5% off the steady ring at typical. The run pauses at 150 ns. Where the next feedback edge comes less than 5 ns after that pause, it goes on to 0.5 ns past that edge and pauses again, since at a target other than 500 MHz the divider's period puts that edge anywhere after the pause. One reference edge then clears the detector's down flag that the free-running feedback edges have set, and the run pauses again 1.5 ns before the start edge, the next feedback edge less 2 ns. The master ring's frequency over the last three divider periods before this pause is compared with the target. The window spans whole divider periods because the ring's cycle lengths repeat a pattern of about 4 ps every N cycles, which a window of another length reads as up to 0.03% of frequency at slow, and it spans three because each edge is placed within about 2 ps, so that one period of 20 ns read the same ring up to 0.01% apart at windows 4 ns apart. Where the frequency is off by 0.02% or more, the start tune is moved by the step's gain and the run started again, at most twice, the second time by the slope that the two runs measured.
3. The model from the 2 ns step for 110 reference cycles, with its ring started at the frequency that the master ring ran at in step 2, while the transistor run waits. A start that is 0.01% off moves the swing-back by about 20 ps, in the model and the transistors alike, so the model takes the transistors' start rather than the exact target. Its run gives the length of the transistor run (see Run length).
4. Otherwise the same run goes on as the closed loop. The reference is set so that its mid-supply crossing leads the start edge by the start error, and the pump is enabled 0.5 ns before that crossing. The pulse source starts its 100 ps edge 50 ps ahead of the crossing, which earlier cuts left out, so their start errors landed at about 1950 ps instead of 2000 (150 instead of 200 in the lock form).

Both regulators start from the state that the gain-shape run had just before its step, at the lock band and near the lock tune. Where no operating point is found with that state held, it is given as a guess, and the bench prints ``regulator_start_held = 0``. Even with the state held, the master ring's drift loads find their running level only over the first 50 to 60 ns, in which the ring at slow speeds up by about 0.3% while vreg and its tune hold, and at typical the ring still moved by 0.04% from 66 to 86 ns, so the first pause comes at 150 ns and the loop starts near 170 ns. The divider starts at a count of 5 with its flag low and both detector flags cleared, since their dynamic nodes hold any state at DC.

Settling and overshoot
~~~~~~~~~~~~~~~~~~~~~~

The phase error is the feedback edge's time less the reference edge's, at each reference crossing of mid-supply, for the transistors and the model alike. Both runs are measured over the same number of reference cycles from their step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - Settled level
     - Mean phase error over the last ten reference cycles of the run
   * - Settling time
     - From the step's reference edge to the edge after the last error that lies more than 100 ps from the settled level. A run with such an error among its last ten cycles has not settled.
   * - Overshoot
     - Largest distance of the error past the pump's static error, on the side opposite to the step
   * - Pump's static error (``pump_static_ps``)
     - The phase error at which the pump's charge per reference cycle is zero, interpolated between the held errors of the pump charge run, on transistors at the loop's trim and lock tune

The settling time is measured against the settled level rather than zero, so that a static phase error does not move it. At slow a static error of 79 ps moved the crossing of a 100 ps line by 60 to 100 ns, 10 to 20% of the settling time.

The overshoot needs another reference. With the zero 23 times below crossover the error reaches its farthest swing-back 0.5 to 0.8 us after the step and stays within a few ps of it for 0.2 to 0.4 us, and the pump's static error, which the loop settles onto, is reached only on the loop's slow pole over several microseconds (the model at typical was still 24 ps short of it after 7.6 us). A run that ends ten cycles after the farthest point therefore has its last ten cycles on the swing-back itself, and the distance past their mean is 1 to 13 ps, which reads the tail's slope and the run's length, not the swing. Measured from zero instead, the pump's static error (-51 to +116 ps in the runs below) hides or doubles the swing, as it hid all of it at slow on the second cut, where the transistors showed no overshoot at all. The bench therefore measures the overshoot from the pump's static error. It is measured once per corner on transistors and serves both runs, so the row compares the depth of the two swing-backs from one base, and a pump offset that the model shares with the transistors cancels. An offset that the model misses still shows, as it should. The bench also prints the distance past each run's own settled level (``swing_ps``, ``model_swing_ps``).

``settle_error_pct`` and ``overshoot_error_pct`` give the model's distance from the transistor figure, in percent of the transistor figure. Where the transistor figure is not above zero, the bench prints no comparison, and the row fails.

Run length
~~~~~~~~~~

The transistor run lasts as many reference cycles as the model needs to settle, times 1.3, plus 13, or as many as the model needs to come within 5% of its farthest swing-back plus ten, whichever is more, and at least 25. The model's figures for this come from its own 110-cycle run. The swing-back is flat near its farthest point, so waiting for the point itself would add about 15 cycles. Where the transistor loop has not settled before its last ten cycles, the same run goes on by ten cycles at a time while the CPU bound allows. The transistor loop cost 0.49 to 1.10 s of ngspice's analysis time a simulated ns in the runs below, the spread coming from the machine's load. The bench reads the open run's CPU rate at the pause before the enable (ngspice's transient analysis time over the simulated time) and prints the whole run's estimate as ``loop_cpu_estimate_s``.

Lock figures
~~~~~~~~~~~~

The lock figures come from the last ten reference cycles of the transistor run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``phase_error_ps``
     - Largest phase error over the last ten cycles
   * - ``freq_error_pct``
     - Master ring against the target over the last ten cycles
   * - ``static_phase_ps``
     - Mean phase error over the last ten cycles
   * - ``slave_error_pct``
     - Tile ring against the master ring
   * - ``power_mw``
     - Mean power from the supply over the last ten cycles
   * - ``count_error``
     - Feedback edges within half a cycle of the last ten reference edges, against ten
   * - ``correction_sign_errors``
     - Checks that fail over the first five cycles after the step: the tune just before the sixth reference edge must lie above the tune just before the pump is enabled (the table's slope is positive), and the fifth phase error must lie below the first
   * - ``start_error_ps``
     - The first phase error, 2000 ps when the start lands as meant
   * - ``loop_cpu_s``
     - ngspice's analysis time of the whole transistor run, open part included
   * - ``bench_cpu_s``
     - CPU seconds of the bench and every ngspice run it waited for, fits included
   * - ``settle_form``
     - 1 where the settling form ran, 0 where the corner fell back to the lock form

The sign check takes the tune in the quiet nanosecond before the reference edge, where C2 has settled onto C1. A mean over a whole cycle would also hold R1's drop during that cycle's pulse, which follows the last error against the pump's own offset (Design failures, Closed loop). The rows ``lock_typ_phase``, ``lock_phase``, ``lock_typ_frequency``, ``lock_frequency``, ``static_phase_error`` and ``power`` read these figures, the project's own rows ``lock_edge_count`` and ``lock_correction_sign`` read ``count_error`` and ``correction_sign_errors`` (at most 0 each), and ``model_settling``, ``model_overshoot``, ``model_settling_low`` and ``model_overshoot_low`` read ``settle_error_pct`` and ``overshoot_error_pct`` of the two benches.

Lock form
~~~~~~~~~

A corner whose settling run would pass 30 CPU-minutes keeps the lock form there alone. The bench prints the estimate and says so. You can also ask for the lock form with ``ABETRA_LOOP_FORM=lock``. In the lock form the transistor loop runs ten reference cycles from a 200 ps step, the lock figures and the sign check read those ten cycles, and the model is not compared with the transistors, so ``settle_error_pct`` and ``overshoot_error_pct`` are not printed and their rows fail at that corner.

To run one corner by hand, as CI runs it::

   make loop-settle CORNER=typ
   make loop-settle CORNER=slow LOOP_BENCH=loop_low

Results
~~~~~~~

The tables give the two benches from the spec group of a CI run on a clean clone (``bash .ci/run``, commit bb43596), on the schematic with KTRIM 2200, the loop filter of R1 23.4 kOhm, C1 100 pF and C2 0.75 pF, the pump's unit of 0.39 uA, and the pump's switch nodes fitted below 0.5 ns.

.. list-table:: Loop bench, N = 10
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow
     - fast
   * - lock point: band, table tune, Kvco, trim
     -
     - 2, 0.6572 V, 384 MHz/V, 23
     - 1, 0.6388 V, 394 MHz/V, 25
     - 3, 0.4795 V, 432 MHz/V, 19
   * - start tune, master ring open loop
     -
     - 0.6546 V, +0.0018%
     - 0.6526 V, -0.0354%
     - 0.4902 V, +0.0487%
   * - pump's static error (``pump_static_ps``)
     -
     - 81.5 ps
     - 119.2 ps
     - -27.7 ps
   * - reference cycles of the run
     -
     - 37
     - 31
     - 37
   * - start error (``start_error_ps``)
     -
     - 1999 ps
     - 2000 ps
     - 1999 ps
   * - settling time, transistors and model
     -
     - 320, 340 ns
     - 360, 280 ns
     - 300, 340 ns
   * - overshoot, transistors and model
     -
     - 116.3, 106.7 ps
     - 145.3, 92.9 ps
     - 122.3, 118.4 ps
   * - settled level, transistors and model
     -
     - -32.2, -24.2 ps
     - -9.3, +27.5 ps
     - -137.6, -144.8 ps
   * - settle_error_pct (model_settling)
     - at most 20
     - 6.2
     - 22.2 (missed)
     - 13.3
   * - overshoot_error_pct (model_overshoot)
     - at most 20
     - 8.3
     - 36.0 (missed)
     - 3.2
   * - phase_error_ps (lock_typ_phase, lock_phase)
     - at most 400
     - 34.8
     - 26.0
     - 144.2
   * - freq_error_pct (lock_typ_frequency, lock_frequency)
     - at most 0.1
     - 0.0027
     - 0.0247
     - 0.0031
   * - static_phase_ps (static_phase_error, stretch)
     - at most 150
     - 32.2
     - 9.3
     - 137.6
   * - power_mw (power)
     - at most 16
     - 8.259
     - 6.490
     - 10.431
   * - count_error (lock_edge_count)
     - 0
     - 0
     - 0
     - 0
   * - correction_sign_errors (lock_correction_sign)
     - 0
     - 0
     - 0
     - 0
   * - phase error at the fifth edge, tune moved by then
     -
     - 1318 ps, +8.56 mV
     - 1471 ps, +9.61 mV
     - 1129 ps, +7.44 mV
   * - slave_error_pct
     -
     - -0.0006
     - -0.0071
     - -0.0059
   * - loop_cpu_s, transistor run
     -
     - 605
     - 454
     - 592
   * - bench_cpu_s, whole bench
     -
     - 745
     - 730
     - 938

.. list-table:: Loop bench, N = 5 at slow (bench loop_low)
   :header-rows: 1

   * - Figure
     - Limit
     - slow
   * - lock point: band, table tune, Kvco, trim
     -
     - 3, 0.3775 V, 180 MHz/V, 18
   * - start tune, master ring open loop
     -
     - 0.3931 V, +0.0003%
   * - pump's static error
     -
     - -57.3 ps
   * - reference cycles of the run
     -
     - 47
   * - settling time, transistors and model
     -
     - 400, 440 ns
   * - overshoot, transistors and model
     -
     - 157.8, 110.2 ps
   * - settled level, transistors and model
     -
     - -214.3, -165.1 ps
   * - settle_error_pct (model_settling_low)
     - at most 20
     - 10.0
   * - overshoot_error_pct (model_overshoot_low)
     - at most 20
     - 30.2 (missed)
   * - loop_cpu_s, transistor run
     -
     - 517
   * - bench_cpu_s, whole bench
     -
     - 738

On the tree of an earlier CI run, the same benches run singly gave the same figures, except ``loop_cpu_s`` and ``bench_cpu_s``, which move with the machine's load (0.49 to 1.10 s of CPU a simulated ns). Asked for with ``ABETRA_LOOP_FORM=lock`` at typical, on the filter with C2 at 0.2 pF, the lock form landed its start at 203 ps, met the lock rows with 203.0 ps, 0.0782% and a mean of 124.2 ps over its ten cycles, and took 363 s of CPU. Its frequency error is larger than the earlier cuts' 0.04 to 0.06% because the correction now starts from the full 200 ps, not 150 ps. No corner came near the 30-minute bound, and none fell back to the lock form.

The swing-back comes out at about 115 to 160 ps past the pump's static error, not the 30 to 55 ps of a linear loop, because the pump's charge at zero error sets a static error of -57 to +119 ps that the loop reaches only on its slow pole. Both the model and the transistors follow it. At fast the last ten cycles still lie on the swing-back, about 110 ps below the pump's static error, so static_phase_ps reads the swing-back there rather than the static error. At typical and fast the model agrees with the transistors within 14%. At slow, at both N, the transistors' error sinks about 45 ps below the model's after 0.4 to 0.6 us, and at N = 10 the model settles in 280 ns against 360 ns on transistors. Design failures, Loop settling run, lists the attempts.

CI time
~~~~~~~

One ``bash .ci/run`` on a clean clone of commit bb43596 took 1465 s on 8 cores with no other simulation running: 1090 s for the spec group and 367 s for the four planted faults, which signoff runs after it, and 10,196 s of CPU in all. CI printed these CPU seconds for the closed-loop runs:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Transistor run, s
     - Whole bench, s
   * - loop, typ
     - 605
     - 745
   * - loop, slow
     - 454
     - 730
   * - loop, fast
     - 592
     - 938
   * - loop_low, slow
     - 517
     - 738

The loop benches run longest and start first, so the spec group ends with the loop bench at fast. Under the planted bypassed R1 the model bench takes no more CPU than without it.

