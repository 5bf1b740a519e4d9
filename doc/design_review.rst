Design review
=============

Before design work the plan was reviewed by reading, against only the specification, the plan and its limits. Each finding below was worked as a concrete case against the plan's own numbers, and the plan was fixed before any circuit was drawn. No limit was eased. A second review by reading, of the fixed plan, added the cases R13 to R18. A third review read the first transistor cut netlist by netlist and took its loop apart with short simulations at typical; it added the cases R19 to R28. A fourth review read the second cut, its logic and its model and ran held-out cases outside CI, and a review of the revised plan and held-out runs of the whole transistor loop followed; they added the cases from R29 on.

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
     - Tune bench, row ``tile_ground_offset`` (a tile's ground 10 mV above and below the master's, judged at three tunes across the window). The mismatch bench is not built yet (pending ``slave_error``).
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
     - Tile clock gate (``clkgate``) in each slave, opened by the logic after lock. Tile bench, rows ``clock_gate_glitch``, ``clock_gate_pass`` and ``clock_gate_stop``. Logic bench, the check that no tile clock is enabled while a ring runs above 510 MHz.
   * - R16
     - The trim's taps span half of the tune window, so a target in the gap between two bands' tap ranges fails calibration although both bands reach it.
     - high
     - Judge reach over the whole window by extending the two tap counts by dC/2 at each end, and sweep ring speed finely in the logic bench.
     - Logic bench: reach judged over the whole window, with the fine sweep of ring speed at every N.
   * - R17
     - Calibrated at -40 C with the target midway between band centres, the loop has about 5% of tuning left for drift up to 125 C.
     - medium
     - Measure each band's drift over temperature and add it to the designed overlap, and run model cases that calibrate at one temperature end and hold lock at the other.
     - Ring bench, row ``ring_drift`` (every band at the trim taps and the window's ends). Logic bench, cases that calibrate at one end of the drift and hold lock at the other, using the row's 4%.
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
     - Ring bench, rows ``ring_kvco`` and ``ring_gain_ratio``; pump bench, row ``pump_mismatch`` over trims 10 to 58, which covers every trim that calibration chooses with KTRIM 2200; model bench, bandwidth rows over every band and N.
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
     - Top band deck, row ``ring_top_band`` at every corner (see R30). The drawn ring is not built (pending ``slave_layout``).
   * - R26
     - With the reference gone, the last feedback edge starts a down pulse that nothing ends, and the two-sample detector leaves the pump on for 20 to 70 ns.
     - medium
     - While locked, a detector pulse longer than a quarter of the reference period disables the pump at once.
     - Logic bench, the reference-stop cases in Icarus and around the model (pump cut 3 ns after the unanswered feedback edge). An up pulse is cut only at the falling reference edge, half a period after it starts, which Design failures records. Pump bench, row ``pump_disable``.
   * - R27
     - A target midway between band centres sits only half the overlap from its band's edge, so a loop calibrated at -40 C loses lock at 125 C once a band drifts more than 5%.
     - medium
     - iref carries a small temperature slope, and drift loads in the ring (R29) take out the rest, so each band drifts under 4%.
     - Ring bench, row ``ring_drift`` at typ, met with the drift loads of R29. The logic bench's cases that calibrate at one end and hold lock at the other use the row's 4%, not the measured drift.
   * - R28
     - The pump, regulator, divider and tile buffer benches were driven by an ideal current, a resistor and switch, a stronger stand-in and a pulse.
     - low
     - Every bench drives each block from its real neighbour.
     - The pump bench takes icp from the bias block, the regulator bench is loaded by the running ring, the divider bench is driven by the level shifter, and the tile bench drives the tile buffer from the ring through the level shifter and the clock gate.
   * - R29
     - At fixed vreg and tune, band 7 ran 32.6% and band 0 24.5% faster at 125 C than at -40 C, and still 20.5% and 16.2% with the gate's NMOS half off, so the tune filter could not cancel it.
     - high
     - Heating one device group at a time showed the pull-down's threshold as the main cause: each stage trips earlier when hot. Each stage output now carries a cap_cmim behind an NMOS whose gate sits near 0.575 of vreg, so the load grows when hot and at ff, and each bank weight carries a smaller share of the same, switched with its band bit.
     - Ring bench, row ``ring_drift`` (largest drift of any band at the trim taps and the window's ends, at most 4%, at typ). The band search still keeps the count nearest the target at the middle tap, not the lock tune nearest the window's centre (pending ``band_choice_centre``).
   * - R30
     - Band 0 reached 701.5 MHz at slow and 627.3 MHz at ss, 1.14 V and -40 C on the schematic, so a drawn ring at 0.71 of that speed would miss 500 MHz.
     - high
     - The stage is resized so band 0 reaches at least 705 MHz at ss and 1.14 V at both -40 and 125 C, with the drift loads of R29 in place.
     - Top band deck, row ``ring_top_band`` (band 0 at the top of the window behind the real bias and regulator, at -40 and 125 C at every corner). The crossings run. ``range_high`` on the extracted ring is not built (pending ``slave_layout``).
   * - R31
     - With sixteen tile legs on a three-output tunebuf the lag from a 10 mV tune step to a tile's ring tune grows from 17.9 to at least 38.2 ns, which would take the phase margin under 50 degrees.
     - high
     - The tunebuf has its product's 17 outputs, and a source follower drives their mirror gates. Every bench loads the outputs it does not use with a tile leg (a tunefilt and 150 fF of wire).
     - Tune step bench, row ``tune_step_share`` and the printed lags (17.0 ns to the master's ring at typ), on the 17-output cell. Model bench, rows ``phase_margin``, ``bandwidth_low`` and ``bandwidth_high``, from the lag fitted on the full broadcast.
   * - R32
     - On transistors at typ the preset reaches the low tap with a time constant of 1.24 us and the high tap with 2.2 us, against a hold of 32 reference cycles (0.64 us), so dC reads about 22% low and the trim about 28% high.
     - high
     - Buffer the taps or hold the preset for at least five of its measured time constants, and fit the preset path at each corner.
     - Preset bench, row ``preset_count_share`` (the taps buffered, an 80 um switch). Model bench, rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin``, with calibration counting along the preset path fitted on transistors.
   * - R33
     - A second N write while the first change settles is applied without the band check (N = 9 to 10, then 10 to 5 0.1 us later, ran the tiles ungated at 296 MHz against 250), and acquisition never times out.
     - high
     - Every change of N is checked against the band, and acquisition ends after eight 1024-cycle windows with a recalibration and then cal_fail.
     - Not covered yet. The logic bench's case of two N writes 0.1 and 0.3 us apart will cover it (pending ``retune_band_check``).
   * - R34
     - The logic bench closes its loops around default filter values, a 10 ns lag and a 4% drift, and a missing failure count in the Icarus loop passes.
     - high
     - The bench takes the values of the built blocks fitted in the same run, reads every case's failure count, and fails a missing or short table.
     - Not covered yet (pending ``logic_bench_built_loop``).
   * - R35
     - The tile clock path ran about 550 ps of gates on the unregulated tile supply and moved 0.89 ps a mV, so 30 mV pp at 100 MHz moved a 500 MHz tile's period by 30 ps pp.
     - high
     - The level shifter's buffering runs on vreg with only its output stage on the tile supply, the clock passes the gate through one transmission gate, and the delay line times only the latch window.
     - Tile bench, row ``tile_clock_supply`` (the path's delay with the tile supply 15 mV up and down, at most 0.3 ps a mV). The ripple bench on the drawn slave is not built (pending ``supply_ripple``).
   * - R36
     - The clock-gate rows passed for a gate that never closes, because one counted only short pulses and the other read a tile whose enable was tied high.
     - medium
     - Count the gated tile's edges while its clk_en is low and while it is high, on the tile whose enable toggles.
     - Tile bench, rows ``clock_gate_glitch``, ``clock_gate_pass`` and ``clock_gate_stop``. A gate stuck open gave 5 stray edges at typ in a hand run of the bench.
   * - R37
     - The ground-offset figure lay below the bench's numerical error, and the broadcast mirrors sat at the edge of saturation at slow.
     - medium
     - Judge the shift at three tunes across the window with a step at which two identical tiles agree within 0.02%, and give the iref outputs their headroom back with a lower iref node in the regulator.
     - Tune bench, rows ``tile_ground_offset`` and ``tile_agreement``. Bias bench, row ``bias_iref_headroom``. The tunebuf's outputs drive the ring's lifted tune and stay short of the margin at slow (row ``tune_mirror_margin``, pending).
   * - R38
     - The tile clock's duty cycle was 62/38, from a level shifter that answered the ring's fast falling edges and slow rising edges differently.
     - medium
     - A weak cross-coupled pair on vreg makes both sides of the level shifter flip on whichever input moves first.
     - Tile bench, row ``tile_clock_duty`` (45 to 55% at every corner).
   * - R39
     - After an N change inside the band the trim keeps its value for N_cal, so Icp x Kvco / N moves by up to 20%.
     - medium
     - Rescale the trim by N_new / N_cal on a change inside the band.
     - Not covered yet. The model bench's bandwidth rows after such a change will cover it (pending ``trim_rescale``).
   * - R40
     - The regulator's amplifier tail came from the tile supply through a slow RC, so the tile period was still 5.3 ps short 250 ns after a 50 mV supply step.
     - medium
     - The tail is a resistor from the input pair's sources, set by vref less the pair's Vgs, with no path from the tile supply, and a larger reference capacitor absorbs the pass gate's kick.
     - Regulator bench, row ``regulator_step_settle`` (vreg within 0.2 mV of its final value, at most 200 ns).
   * - R41
     - At N = 5 at slow the transistor loop settles from a 2 ns phase step in 560 ns with no overshoot, and the model in 320 ns with 85 ps (43% apart), while the rows compare at N = 10 only.
     - high
     - Find what the model lacks at N = 5 and compare at the lowest and highest N of the lock band. The model's pump charge was taken at N = 10's trim and tune, where it drains about 0.9 fC a cycle at zero error, while at N = 5 it adds 0.3 fC; the loop bench now runs the charge at its own N's trim and lock tune.
     - Loop bench ``loop_low`` at N = 5 at slow, rows ``model_settling_low`` and ``model_overshoot_low``, and bench ``loop`` at N = 10 at every corner, rows ``model_settling`` and ``model_overshoot``, all in CI. At slow the transistors' error still sinks about 45 to 50 ps below the model's after 0.4 us, cause not found (pending).
   * - R42
     - R1 x C1 of 0.94 us against a crossover near 0.1 us makes a phase step's error swing back by 307 ps and decay only at R1 x C1, 1.7 us to settle, so the transistor comparison is too long for CI.
     - medium
     - The zero 20 to 30 times below crossover (R45), with C1's area held by a larger R1 and a smaller pump unit current.
     - Loop bench, the whole transistor loop's settling run from a 2 ns step at every corner in CI (300 to 400 ns to 100 ps on transistors).
   * - R43
     - The 1.2/0.13 um bank switch gave the bank a Q of 4.7 at typ and 3.0 at slow at 700 MHz, so the band steps moved with the switches' corner.
     - low
     - Wider two-finger switches, with their off capacitance counted in band 0.
     - Ring bench, row ``ring_bank_q`` (smallest Q at 700 MHz, at least 10) and ``band_overlap`` at every corner.
   * - R44
     - After a 20 us reference stop with 0.07% of drift, the tiles are gated 0.22 us after the restart and relock 47 us later.
     - medium
     - Check the returning reference against the held feedback clock before the pump restarts (R48).
     - Not covered yet (pending ``hitless_recovery``).
   * - R45
     - A zero at a quarter of crossover swings back by 384 to 536 ps and settles to 100 ps in 0.89 to 1.65 us in a linear loop with the measured lags.
     - high
     - The zero about 22 times below crossover at typical: R1 23.4 kOhm, the pump's unit 0.39 uA, C1 kept at 100 pF. C2 is 0.75 pF and the N-step boost steps down in stages, because the lower zero made the N step slower (Design failures, Loop filter with its zero far below crossover). The tunebuf's mirror gate is buffered (R31).
     - Loop bench settling run at every corner in CI. Model bench rows ``phase_margin`` (60.0 to 65.6 degrees), ``bandwidth_low`` and ``bandwidth_high`` (1.10 to 2.81 MHz) and ``n_step_settling`` (0.32 to 0.84 us), with the master's tune path lag fitted on the full broadcast (13.8 ns at typical).
   * - R46
     - A vreg slope that cancels the ring's drift would widen the corners' spread, because slow is hot and fast is cold, and would leave the pass device 230 to 240 mV at 1.14 V and -40 C.
     - high
     - No slope is prescribed. Any remedy must keep the range, the gain and the regulator's rejection at slow at both temperatures.
     - Regulator bench, rows ``regulator_rejection_5mhz``, ``_20mhz`` and ``_50mhz`` at -40 and 125 C at every corner, and the ring bench's range rows.
   * - R47
     - Drift measured at 0.55 V of tune is not the drift at the lock tune, since the tuned half's share differs near the window's ends.
     - medium
     - The ring bench measures drift at the trim taps and the window's ends for every band.
     - Ring bench, row ``ring_drift`` over the window. The logic bench's temperature cases still take the row's 4% rather than the drift at their lock tune (pending ``temperature_drift_margin``).
   * - R48
     - A reference that returns 10 ns from the held feedback clock swings a 500 MHz tile by 5 to 7%, and one that returns 1 to 5% off pulls every ungated tile with it.
     - high
     - Keep the pump off and count the returning reference against the held feedback clock for 256 cycles; within one count realign the divider and reacquire with the gates open, otherwise gate, flag and recalibrate.
     - Not covered yet (pending ``hitless_recovery``).
   * - R49
     - With ten lock cycles after settling the direct run simulates 1.1 to 1.85 us, 21 to 35 CPU-minutes a corner.
     - medium
     - The zero of R45 brings the run to about 0.8 us, and each corner's CPU is printed.
     - Loop benches, figures ``loop_cpu_s`` and ``bench_cpu_s`` at every corner in CI. No corner's run passed the 30 CPU-minutes at which the bench falls back to the two-run form.
   * - R50
     - The boost ends while the phase error is still 5.4 ns, which reopens the error by 0.9 ns and takes the ring from +0.66% to -1.02%.
     - medium
     - Step the trim down in stages: after 40 reference cycles at twice the trim, one step every 3 cycles.
     - Model bench, row ``n_step_settling`` on the stepped boost (0.32 to 0.84 us). The frequency step on transistors has not been run on it (pending ``boost_end``).
   * - R51
     - The model's tune path never clips, so at the boost's end it kicks 2.4 times harder than the transistors.
     - medium
     - Fit the tune path's transfer over the whole swing of the pump and the ring's table beyond the window.
     - Not covered yet (pending ``model_tune_clip``).
   * - R52
     - At slow the loop settles onto +79 ps of static error and crosses the 100 ps line at 3 to 5 ps a cycle, so the settling figure reads the offset.
     - medium
     - Measure settling against the settled mean of the last ten cycles, with the static error its own row.
     - Loop benches, rows ``model_settling`` and ``model_settling_low``, and ``static_phase_error`` from the last ten cycles.
   * - R53
     - At ff, 1.26 V and 125 C band 7 started at 254.4 MHz, above range_low's 250.
     - medium
     - Larger drift shares and weight-4 capacitor in the band bank.
     - Ring bench at fast and 125 C, row ``range_low_fast_hot``.
