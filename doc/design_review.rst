Design review
=============

Before design work the plan was reviewed by reading, against only the specification, the plan and its limits. Each finding below was worked as a concrete case against the plan's own numbers, and the plan was fixed before any circuit was drawn. No limit was eased. A second review by reading, of the fixed plan, added the cases R13 to R18. A third review read the first transistor cut netlist by netlist and took its loop apart with short simulations at typical; it added the cases from R19 on.

The last column names the bench or run that covers the finding today. Where nothing covers it yet, it says so, and the part that will cover it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A three-step band search keeps one fixed side, so a cold start at N = 8 picks a band whose middle tap cannot reach 400 MHz, and N = 10 sits on band 0's floor.
     - high
     - After the search, count the neighbouring band too and keep the count nearest the target, then check reach with the trim's tap counts and step one band if needed.
     - Logic bench: a fine sweep of ring speed from 0.75 to 1.3 of typical at every N, asserting locked tune within 0.35 to 0.75 V. Model bench, row ``cold_start`` (from reset at every N with the logic in d_cosim).
   * - R2
     - A regulator reference made as I x R from a constant-gm current goes as 1/(mu R), so vref moves from 0.90 V to about 1.15 V at slow and 0.7 V at fast.
     - high
     - An npn13G2 bandgap makes the reference currents as vbg/R, and each regulator makes its vref locally as iref x R.
     - Bias bench at typ, slow and fast, printing vbg, the reference currents, vref and the taps.
   * - R3
     - 650 MHz is exactly 500 x 1.3, so at a 30% slower corner band 0 tops out near 455 MHz, and cap_cmim moving 10% at wcs cuts the top overlap to 3.5%.
     - high
     - The bands span 180 to 750 MHz at typical on the schematic with at least 40% tuning each and 10% designed overlap.
     - Ring bench at typ, slow and fast (``range_low``, ``range_high``, ``band_overlap``).
   * - R4
     - The trim sees only Kvco/N while Icp x R1 from a constant-gm current rises 1.3 to 2 times at 125 C, so the bandwidth leaves 3 MHz at slow.
     - high
     - The pump's unit current is vbg over an rppd matched to R1, the nominal closed-loop bandwidth is 1.7 MHz, and the trim counts over 512-cycle windows with taps 0.25 V apart.
     - Pump bench prints Icp at each corner from the bias block. Model bench, rows ``bandwidth_low`` and ``bandwidth_high`` over every band and N after trim, with Icp, R1 and C1 measured at the corner.
   * - R5
     - With 240 mV of headroom the pass device sits in triode and rejects a 20 MHz supply ripple by only 7 to 12 dB.
     - high
     - vreg is 0.85 V so a long-channel pass device stays saturated, with an output capacitor of 30 pF or more.
     - Regulator bench, rows ``regulator_rejection_5mhz``, ``_20mhz`` and ``_50mhz`` with the running ring as load. The ripple row needs the drawn slave, which is not built yet (pending ``supply_ripple``).
   * - R6
     - A tile whose ground sits 10 mV above the master's gets 10 mV less supply and tune, which moves its frequency 0.8 to 1.8%.
     - high
     - Tune and the regulator reference travel as currents and are turned into voltages by rppd against each tile's own ground.
     - Tune bench, row ``tile_ground_offset`` (a tile's ground 10 mV above and below the master's, missed at slow and pending). The mismatch bench is not built yet (pending ``slave_error``).
   * - R7
     - Sixteen tile filters and the broadcast wire sit across C2 and take the phase margin down to 44 to 50 degrees.
     - medium
     - The tune buffer drives the tiles, so the loop filter sees only a gate.
     - Built into the loop bench (tunebuf between filter and rings). The model bench measures the tune path's lag with a 150 fF wire per tile, with all 17 outputs of the tunebuf loaded, and the tune step bench prints the lag to the master ring and to a tile.
   * - R8
     - With the reference lost, the detector holds DN, tune rails within about 1 us, and every slave follows.
     - high
     - clk_fb detects two fb edges with no reference edge between them and disables the pump, and the registers run on clk_bus.
     - Logic bench, reference-stop cases in Icarus and around the model: pump off, every slave within 2%, ``ref_lost`` read on clk_bus.
   * - R9
     - A count within 1 of 64 accepts a loop 1.56% off.
     - medium
     - Lock after two 1024-cycle windows within one count, loss of lock on a 256-cycle window off by two.
     - Logic bench, cases with the model held 1.4% and 0.5% off, which must never show locked.
   * - R10
     - The loop bench's figure names did not match the limits' rows.
     - medium
     - The loop bench prints ``freq_error_pct`` as the rows read it.
     - ``signoff run`` lists every row with its figure or a pending row.
   * - R11
     - At slow, R1 x C1 grows to 590 ns, and a start from the middle tap leaves 300 to 500 ps of phase error after 2 us.
     - medium
     - The loop bench presets band, trim and tune to the lock point that a short transistor ring search finds at its corner, and starts with a 2 ns phase error.
     - Loop bench: ring search at the corner, regulator settling, then the closed loop from a 2 ns phase error.
   * - R12
     - Two rings with unaligned edges give about 150 accepted steps a cycle, so 2 us of the whole loop could take 75 to 100 minutes a corner.
     - medium
     - Time 200 ns of the whole loop first, and use the two-run form if the full run would pass 30 minutes.
     - Timing runs of the whole loop, recorded in Loop model and closed loop. The second cut's whole loop costs about 1.3 s of CPU a simulated nanosecond at typical, and its settling run did not finish in 60 minutes, so CI runs the two-run form and the direct run is a make target.
   * - R13
     - In lock, ref and fb edges coincide within jitter, so the order ref, fb, fb, ref happens and a detector of two fb edges with no ref edge trips in normal lock.
     - high
     - Sample a divided reference on the fb edge opposite the one the detector aligns, declare loss only after two samples without a change, and ignore the detector during calibration.
     - Logic bench, cases with reference jitter of 150 ps each way in lock at N = 5 and 10: no loss of lock and no false ``ref_lost``.
   * - R14
     - Four inverting stages crossed at the wrap have a latched DC state, (0,0), (1,1), (0,0), (1,1), which the cross-coupled pairs alone must break.
     - high
     - The cross-coupled pairs are sized so that the latched state is unstable at every tune and corner.
     - Ring bench, row ``ring_latch_start`` of the project's own: the ring started from the latched state at both ends of tuning, at every corner. Run once by hand at slow and cold and at fast and hot with 1.14 V too, with no failure.
   * - R15
     - Band and tune are broadcast, so a recalibration at the fast corner clocks every running tile at about 613 MHz for 2.56 us.
     - high
     - A glitch-free clock gate in each slave, closed by the sequencer before calibration moves band or tune.
     - Tile clock gate (``clkgate``) in each slave, opened by the logic after lock. Tune bench, rows ``clock_gate_glitch`` and ``clock_gate_pass``. Logic bench, the check that no tile clock is enabled while a ring runs above 510 MHz.
   * - R16
     - The trim's taps span half of the tune window, so a target in the gap between two bands' tap ranges fails calibration although both bands reach it.
     - high
     - Judge reach over the whole window by extending the two tap counts by dC/2 at each end, and sweep ring speed finely in the logic bench.
     - Logic bench: reach judged over the whole window, with the fine sweep of ring speed at every N.
   * - R17
     - Calibrated at -40 C with the target midway between band centres, the loop has about 5% of tuning left for drift up to 125 C.
     - medium
     - Measure each band's drift over temperature and add it to the designed overlap, and run model cases that calibrate at one temperature end and hold lock at the other.
     - Ring bench, row ``ring_drift`` (missed, pending). Logic bench, cases that calibrate at one end of the drift and hold lock at the other, using the row's 4%.
   * - R18
     - The slave error budget omits the mismatch of the iref mirrors, which moves vreg directly and brings the total to about 4.8% at 3 sigma.
     - medium
     - Add the mirror to the budget, and drive master and slave from the real bias and tunebuf outputs in the mismatch bench.
     - Not covered yet: the mismatch bench is not built (pending ``slave_error``).
   * - R19
     - A 10 mV tune step moved the first-cut ring only 52% of its settled change within 50 ns, because vreg sagged 2.7 mV and recovered in 280 ns, so the loop's phase margin fell to about 28 degrees.
     - high
     - The regulator's output impedance stays under a tenth of the ring's incremental supply resistance from 0.1 to 10 MHz, and Kvco is measured behind the real regulator.
     - Regulator bench (output impedance and rejection rows, with the running ring as load), tune-step bench (row ``tune_step_share``), and the model bench's gain-shape fit behind the regulator.
   * - R20
     - The first cut's variable resistor sat in the stage foot, where its PMOS half conducts only once the foot passes the PMOS threshold, so the stage was an NMOS-starved inverter.
     - high
     - A transmission gate between the pull-up device and the output, NMOS gate on tune and PMOS gate on vss, with the tune that the ring sees lifted in its tune filter.
     - Ring bench, row ``ring_gate_share``: each half's share of the charge on a rising edge at both ends of the window, every band and corner.
   * - R21
     - Kvco of 757 to 818 MHz/V made trim steps of 14 to 25% and doubled the tune-referred jitter, and the pump's matching was held only at trim 17.
     - medium
     - Light starving with the range set by bands, Kvco within 150 to 450 MHz/V where the loop locks, and pump matching held at every trim calibration can choose.
     - Ring bench, rows ``ring_kvco`` (missed at fast after three attempts, pending) and ``ring_gain_ratio``; pump bench, row ``pump_mismatch`` over trims 10 to 58, which covers every trim that calibration chooses with KTRIM 2200; model bench, bandwidth rows over every band and N.
   * - R22
     - Minimum-length tuned devices put their flicker noise straight onto the ring's phase, about 8 ps through the loop.
     - medium
     - Tuned devices at least twice the minimum length (the gate's halves are 0.26 um long).
     - The ring schematic. The noise bench that would show the budget by source is not built (pending ``jitter``).
   * - R23
     - With 60 degrees before the lags, the tune path, detector and regulator left 45 degrees at typical and 41 at the top of the trimmed spread.
     - high
     - The filter is resized with every measured lag for 60 degrees at the nominal point and 50 at the top of the spread.
     - Model bench, rows ``phase_margin``, ``bandwidth_low`` and ``bandwidth_high`` over every band and N after trim, from lags measured at the corner.
   * - R24
     - The ring moved 1.3 GHz/V with vreg, so 19.8 dB of rejection gave 16 ps pp of ripple, and weak-inversion iref mirrors took most of the slave error budget.
     - medium
     - At least 26 dB of rejection at 5, 20 and 50 MHz at every corner, iref mirrors in strong inversion, a wider local resistor.
     - Regulator bench, rows ``regulator_rejection_5mhz``, ``_20mhz`` and ``_50mhz``. The ripple bench on the drawn slave and the mismatch bench are not built (pending ``supply_ripple`` and ``slave_error``).
   * - R25
     - The slow corner's fastest band reached 635 MHz on the schematic, so a drawn ring at 0.6 of that speed would top out near 380 MHz.
     - medium
     - At least 700 MHz at slow on the schematic, and the layout's own ratio measured once the ring is drawn.
     - Ring bench, row ``ring_top_band`` at every corner. The drawn ring is not built (pending ``slave_layout``).
   * - R26
     - With the reference gone, the last feedback edge starts a down pulse that nothing ends, and the two-sample detector leaves the pump on for 20 to 70 ns.
     - medium
     - While locked, a detector pulse longer than a quarter of the reference period disables the pump at once.
     - Logic bench, the reference-stop cases in Icarus and around the model (pump cut 3 ns after the unanswered feedback edge). An up pulse is cut only at the falling reference edge, half a period after it starts, which Design failures records. Pump bench, row ``pump_disable``.
   * - R27
     - A target midway between band centres sits only half the overlap from its band's edge, so a loop calibrated at -40 C loses lock at 125 C once a band drifts more than 5%.
     - medium
     - iref carries a temperature slope that cancels the ring's drift at fixed tune, so each band drifts under 4%.
     - Ring bench, row ``ring_drift`` at typ (16 to 23% measured, missed and pending). The logic bench's cases that calibrate at one end and hold lock at the other use the row's 4%, not the measured drift.
   * - R28
     - The pump, regulator, divider and tile buffer benches were driven by an ideal current, a resistor and switch, a stronger stand-in and a pulse.
     - low
     - Every bench drives each block from its real neighbour.
     - The pump bench takes icp from the bias block, the regulator bench is loaded by the running ring, the divider bench is driven by the level shifter, and the tune bench drives the tile buffer from the ring through the level shifter and the clock gate.
