Design review
=============

Before design work the plan was reviewed by reading, against only the specification, the plan and its limits. Each finding below was worked as a concrete case against the plan's own numbers, and the plan was fixed before any circuit was drawn. No limit was eased. A second review by reading, of the fixed plan, added the cases from R13 on. Nothing was simulated in either review.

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
     - Not covered yet: the control logic and the model's cold start are not built (pending ``cold_start`` and ``logic_bench``).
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
     - Pump bench prints Icp at each corner. The bandwidth rows need the model bench, which is not built yet (pending).
   * - R5
     - With 240 mV of headroom the pass device sits in triode and rejects a 20 MHz supply ripple by only 7 to 12 dB.
     - high
     - vreg is 0.85 V so a long-channel pass device stays saturated, with an output capacitor of 30 pF or more.
     - Regulator bench prints its rejection at 20 MHz. The ripple row needs the drawn slave, which is not built yet (pending ``supply_ripple``).
   * - R6
     - A tile whose ground sits 10 mV above the master's gets 10 mV less supply and tune, which moves its frequency 0.8 to 1.8%.
     - high
     - Tune and the regulator reference travel as currents and are turned into voltages by rppd against each tile's own ground.
     - Built into the loop bench's slave. The ground-offset case of the mismatch bench is not built yet (pending ``slave_error``).
   * - R7
     - Sixteen tile filters and the broadcast wire sit across C2 and take the phase margin down to 44 to 50 degrees.
     - medium
     - The tune buffer drives the tiles, so the loop filter sees only a gate.
     - Built into the loop bench (tunebuf between filter and rings). The 16-tile model run is not built yet (pending ``phase_margin``).
   * - R8
     - With the reference lost, the detector holds DN, tune rails within about 1 us, and every slave follows.
     - high
     - clk_fb detects two fb edges with no reference edge between them and disables the pump, and the registers run on clk_bus.
     - Not covered yet: the control logic is not built (pending).
   * - R9
     - A count within 1 of 64 accepts a loop 1.56% off.
     - medium
     - Lock after two 1024-cycle windows within one count, loss of lock on a 256-cycle window off by two.
     - Not covered yet: the control logic is not built (pending ``logic_bench``).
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
     - Timing run of 500 ns of the whole loop, recorded under Run time in Closed loop on transistors. The settling run takes about 20 minutes a corner, so the direct form is kept.
   * - R13
     - In lock, ref and fb edges coincide within jitter, so the order ref, fb, fb, ref happens and a detector of two fb edges with no ref edge trips in normal lock.
     - high
     - Sample a divided reference on the fb edge opposite the one the detector aligns, declare loss only after two samples without a change, and ignore the detector during calibration.
     - Not covered yet: the control logic is not built (pending).
   * - R14
     - Four inverting stages crossed at the wrap have a latched DC state, (0,0), (1,1), (0,0), (1,1), which the cross-coupled pairs alone must break.
     - high
     - The cross-coupled pairs are sized so that the latched state is unstable at every tune and corner.
     - Ring bench, row ``ring_latch_start`` of the project's own: the ring started from the latched state at both ends of tuning, at every corner. Run once by hand at slow and cold and at fast and hot with 1.14 V too, with no failure.
   * - R15
     - Band and tune are broadcast, so a recalibration at the fast corner clocks every running tile at about 613 MHz for 2.56 us.
     - high
     - A glitch-free clock gate in each slave, closed by the sequencer before calibration moves band or tune.
     - Not covered yet: the gate and the sequencer are not built (pending).
   * - R16
     - The trim's taps span half of the tune window, so a target in the gap between two bands' tap ranges fails calibration although both bands reach it.
     - high
     - Judge reach over the whole window by extending the two tap counts by dC/2 at each end, and sweep ring speed finely in the logic bench.
     - Not covered yet: the control logic is not built (pending).
   * - R17
     - Calibrated at -40 C with the target midway between band centres, the loop has about 5% of tuning left for drift up to 125 C.
     - medium
     - Measure each band's drift over temperature and add it to the designed overlap, and run model cases that calibrate at one temperature end and hold lock at the other.
     - Not covered yet (pending).
   * - R18
     - The slave error budget omits the mismatch of the iref mirrors, which moves vreg directly and brings the total to about 4.8% at 3 sigma.
     - medium
     - Add the mirror to the budget, and drive master and slave from the real bias and tunebuf outputs in the mismatch bench.
     - Not covered yet: the mismatch bench is not built (pending ``slave_error``).
