Crossings
=========

The three sign-off corners pair slow transistors with a hot, low supply and fast transistors with a cold, high one. The crossings that the specification's ranges also allow are run outside CI with ``make -j3 crossings``, which runs eleven benches through ``signoff/crossings/crossings.toml``, three benches at a time and each with two decks at once. That configuration adds four corners to the sign-off configuration and changes nothing else.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Passives and bipolars
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - slow_fast_passives
     - ss
     - 1.14 V
     - 125 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.26 V
     - -40 C
     - wcs

Results
-------

All figures are from the schematic and from one ``signoff sim`` run of each bench at each crossing, outside CI. The cause of the divider's miss also comes from a hand rerun of its bench at slow_cold. The tune step and the preset meet every row at every crossing, and the pump every row but its mismatch at fast_hot_low. The bias, regulator, divider, ring, top band deck, tune broadcast and tile clock path miss rows at one or more crossings, and ``signoff/pending`` lists each miss with its cause.

.. list-table:: Bias bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - vbg, V
     - 0.8061
     - 0.7771
     - 0.7707
     - 0.8152
   * - iref, uA
     - 9.576
     - 10.94
     - 10.85
     - 9.668
   * - iref slope from -40 to 125 C, ppm/K
     - -323.3
     - -376.6
     - -389.2
     - -286.0
   * - vref referred to vreg (row bias_vref, 0.833 to 0.867 V)
     - 0.8603
     - 0.8284 (missed)
     - 0.8214 (missed)
     - 0.8686 (missed)
   * - Smallest iref output headroom above saturation at -40 and 125 C (row bias_iref_headroom, at least 0.1 V)
     - 0.2499
     - 0.2489
     - 0.2478
     - 0.3646
   * - iref output resistance at the crossing's temperature, MOhm
     - 3.58
     - 4.03
     - 4.11
     - 4.63

The bench starts the bandgap from en in its transient, and it starts at every crossing. iref keeps its headroom everywhere. vref referred to vreg leaves its 2% window at three crossings, because iref's slope of about -327 ppm/K, which is kept for the ring's drift, adds to the bipolars' corner at these crossings. fast_hot_low left the window with the lower iref node and the core's 10 kOhm drain resistors. Only slow_cold lies inside, at 0.8603 V.

.. list-table:: Preset bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Settled low, middle and high taps at tune, V
     - 0.4336, 0.5561, 0.6779
     - 0.4268, 0.5440, 0.6604
     - 0.4202, 0.5362, 0.6514
     - 0.4432, 0.5677, 0.6916
   * - Fitted time constant at the low and high taps, us
     - 0.082, 0.533
     - 0.093, 0.089
     - 0.105, 0.118
     - under 0.001, under 0.001
   * - Share of the tap span seen by the count windows (row preset_count_share, at least 0.97)
     - 0.9844
     - 1.0000
     - 0.9999
     - 1.0000

The preset bench was run alone at the four crossings after the tap buffer was added. Its row holds at every crossing. At slow_cold the preset switch has the least gate drive at the high tap (vdd less 0.68 V, with its thresholds at their highest), so tune reaches the high tap with a fitted time constant of 0.53 us, and the trim comes out 1.6% above the trim of settled taps.

.. list-table:: Divider bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Highest input frequency that divides right (row divider_speed, at least 1183 MHz)
     - 900 (missed)
     - 2000
     - 1200
     - 1500
   * - Every N from 5 to 10 divides right
     - yes (N = 8 reads 7.999)
     - yes
     - yes
     - yes

The row's 1183 MHz is 1.2 times the first cut's fastest ring. The divider meets it at three crossings and misses it at slow_cold. A hand rerun of the bench there showed that the level shifter that drives each divider does not toggle at 1200, 1500, 2000 MHz and above, while 900 MHz divides right, so the figure reads 900 MHz. The balanced level shifter's input stage is slower at slow_cold than the first cut's, which met the row. The fastest ring there reaches 664.5 MHz in the top band deck, and the divider follows it.

.. list-table:: Regulator bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Band and loop tune of the lock point at the crossing's temperature, V
     - 0, 0.5835
     - 3, 0.5695
     - 1, 0.7229
     - 2, 0.5745
   * - vreg at the crossing's temperature (row regulator_output, 0.833 to 0.867 V)
     - 0.8572
     - 0.8284 (missed)
     - 0.8240 (missed)
     - 0.8650
   * - vreg at the other end of -40 and 125 C, V
     - 0.8382
     - 0.8514
     - 0.8476
     - 0.8502
   * - Output impedance over a tenth of the ring's resistance (row regulator_impedance, at most 1)
     - 0.450
     - 0.628
     - 0.671
     - 0.423
   * - Worst rejection of -40 and 125 C at 5, 20 and 50 MHz, dB (at least 26)
     - 40.4, 29.3, 33.3
     - 37.2, 32.7, 28.7
     - 39.6, 31.7, 33.4
     - 38.9, 29.4, 28.4
   * - Settling within 0.2 mV after a 50 mV supply step, ns (row regulator_step_settle, at most 200)
     - 39.7
     - 33.4
     - 38.8
     - 31.3

The regulator bench ran at -40 and 125 C at each crossing. The rejection rows take the worse of the two, and the other rows take the crossing's own temperature. The regulator holds its impedance, rejection and settling at every crossing. Its output follows vref, so it leaves the 2% window where the bias block's vref does, at fast_hot_low and slow_fast_passives with the ring's load. At fast_slow_passives vref reads 0.8686 V in the bias bench, but vreg with the ring stays inside at 0.8650 V.

.. list-table:: Tune step bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Band and loop tune of the step, V
     - 0, 0.4483
     - 3, 0.4254
     - 1, 0.5631
     - 3, 0.6178
   * - Ring before the step, MHz
     - 520.8
     - 478.4
     - 469.0
     - 521.3
   * - Share of the settled change 50 ns after the step (row tune_step_share, at least 0.9)
     - 0.960
     - 0.993
     - 0.990
     - 0.983
   * - The ring's own tune node 50 ns after the step, share
     - 0.974
     - 0.994
     - 1.004
     - 0.988
   * - Gain at the step, MHz/V
     - 319.2
     - 335.6
     - 388.7
     - 478.3
   * - Lag of the master ring's tune and of a tile's, ns
     - 17.34, 19.91
     - 13.83, 15.64
     - 14.23, 15.99
     - 13.11, 15.60

The tune path and the regulator follow a tune step at every crossing. The bench takes its settled window 150 ns after the step and times its windows from the written clock with the measurement scripts' crossings.

Do not time an edge with ngspice's ``meas ... when ... rise=1 td=`` where the edge may fall between the first and second time points after td. ngspice takes the crossing as found at the second point and then interpolates between the second and third points, which both lie past the threshold, so it returns a time before the edge. An earlier form of this bench read a share of -1.383 at fast_slow_passives in that way, where the same run's waveform gave 0.957. The pump bench's reset-pulse edges and the fit library's detector and divider delays still use that form.

.. list-table:: Pump bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Largest mismatch over trims 10 to 58 and the tune window (row pump_mismatch, at most 10%)
     - 2.16 (trim 58, 0.30 V)
     - 15.36 (trim 10, 0.30 V, missed)
     - 5.52 (trim 10, 0.80 V)
     - 8.82 (trim 10, 0.30 V)
   * - Reset pulse (row detector_reset, 150 to 300 ps)
     - 282.9
     - 196.5
     - 281.4
     - 166.4
   * - Charge after en falls (row pump_disable, at most 2 ns)
     - 1.52
     - 1.27
     - 1.31
     - 1.57
   * - Up and dn at trim 23 and 0.55 V, uA
     - 8.00, 8.17
     - 9.74, 9.39
     - 8.96, 9.15
     - 8.59, 8.43
   * - Static offset at 0.55 V, ps
     - -70.0
     - -25.3
     - -87.7
     - -13.1

These pump figures come from a later run of the pump bench alone at each crossing, on the pump with its 0.39 uA unit (14 reference units) and the loop filter of R1 23.4 kOhm and C2 0.75 pF. At fast_hot_low the mismatch at trim 10 and 0.30 V reaches 15.36% (up 4.75 uA, dn 4.07 uA), where the first pump with its 1.04 uA unit gave 6.01%. The cause is not traced, and the row stands in ``signoff/pending`` (``crossing_pump_mismatch``). The other pump rows hold at every crossing. The other benches' tables below, but for the ring bench's and the top band deck's, come from the run before the pump and filter changed.

.. list-table:: Ring bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Lowest frequency of the slowest band (row range_low, at most 250 MHz)
     - 123.6
     - 235.8
     - 131.0
     - 205.2
   * - Highest frequency of band 0 (row range_high, at least 500 MHz)
     - 657.7
     - 1110
     - 672.2
     - 1191
   * - Smallest overlap of adjacent bands (row band_overlap, at least 5%)
     - 7.32
     - 9.38
     - 10.52
     - 8.60
   * - Latched starts still latched at 40 ns (row ring_latch_start, 0)
     - 0
     - 0
     - 0
     - 0
   * - Smallest share of a gate half (row ring_gate_share, at least 10%)
     - 10.30
     - 9.92 (missed)
     - 10.78
     - 11.01
   * - Largest gain inside 250 to 500 MHz (row ring_kvco, at most 450 MHz/V)
     - 350.1
     - 356.6
     - 358.2
     - 458.1 (missed)
   * - Smallest gain inside 250 to 500 MHz (row ring_kvco_low, at least 150 MHz/V)
     - 129.3 (missed)
     - 170.3
     - 178.6
     - 183.7
   * - Largest gain ratio within a band (row ring_gain_ratio, at most 3)
     - 2.08
     - 1.54
     - 1.67
     - 1.73
   * - Smallest Q of a band bit at 700 MHz (row ring_bank_q, at least 10)
     - 13.48
     - 16.16
     - 14.93
     - 19.96
   * - Drift from -40 to 125 C (row ring_drift)
     - not measured
     - not measured
     - not measured
     - not measured

Every band runs at every crossing, and 250 to 500 MHz is covered. This table comes from a later run of the ring bench alone at each crossing, on the schematic with the bank's larger drift shares (Design failures, Band 7 at fast and hot). At slow_cold the smallest gain inside 250 to 500 MHz is 129.3 MHz/V against the stretch row's 150, since the gate's NMOS half sits near its threshold at the bottom of the window. Band 0 tops at 657.7 MHz there, which meets range_high but not the 705 MHz that the top band deck asks for. At fast_hot_low the gate's PMOS half carries 9.92% of a rising edge at one end of the window against 10%, and band 7 starts at 235.8 MHz, inside range_low by 5.7%. At fast_slow_passives the largest gain reads 458.1 MHz/V against 450, between 0.55 and 0.675 V in band 3; it read 449.6 MHz/V on the bank before its drift shares grew. The rise is not above the bench's error, since each of its frequencies is timed over two cycles and can sit up to 0.6% off a ten-cycle run (ring bench), which near 500 MHz and over the 0.125 V between tune points allows up to about 50 MHz/V in a local gain. Every other ring row holds at every crossing.

The row ring_drift is taken at typ only, so the bench prints it as not measured at every crossing, and ``signoff sim`` reports the bench as failed at each crossing for that reason. At slow_fast_passives and fast_slow_passives it is the only reason.

.. list-table:: Top band deck
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Band 0 at the top of the tune window at -40 C (row ring_top_band, at least 705 MHz)
     - 664.5 (missed)
     - 1156.8
     - 639.7 (missed)
     - 1202.3
   * - The same at 125 C, MHz
     - 710.2
     - 1132.3
     - 683.5 (missed)
     - 1182.8
   * - vreg at -40 and 125 C, V
     - 0.8578, 0.8381
     - 0.8535, 0.8275
     - 0.8478, 0.8240
     - 0.8684, 0.8528

The top band deck runs band 0 at the top of the tune window behind the real bias, regulator and tunebuf. It is a plain deck and runs at -40 and 125 C at every corner. Its table comes from a later run at each crossing, on the bank with its larger drift shares. The row asks for 705 MHz so that the drawn ring still reaches 500 MHz at 0.71 of that speed. Band 0 misses it at slow_cold at -40 C and at slow_fast_passives at both temperatures. At slow_cold vreg is 0.858 V at ss, 1.14 V and -40 C, where the stage's thresholds are highest. Every way of speeding the stage found so far raises band 7 at the fast corners as much or more, and band 7 has little room to rise, as its 241.4 MHz at fast, 1.26 V and 125 C shows (row range_low_fast_hot). At slow_fast_passives the ring falls short as it does at slow. Band 0 meets the row with room at both fast crossings.

.. list-table:: Tune bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Copy error (row tune_copy_error, at most 5 mV)
     - 9.13 at 0.30 V (missed)
     - 6.74 at 0.80 V (missed)
     - 5.59 at 0.80 V (missed)
     - 3.82 at 0.80 V
   * - Copy error at 0.30, 0.425, 0.55, 0.675 and 0.80 V, mV
     - -9.13, -5.17, -5.92, -6.11, -4.82
     - 2.66, 1.65, 1.19, 1.51, 6.74
     - -4.57, -4.23, -4.78, -5.23, -5.59
     - 2.18, 1.05, 0.73, 1.32, 3.82
   * - Smallest output mirror margin, at 0.80 V (row tune_mirror_margin, at least 0.1 V)
     - 0.050 (missed)
     - -0.021 (missed)
     - -0.018 (missed)
     - 0.165
   * - Mirror headroom at 0.80 V, V
     - 0.182
     - 0.179
     - 0.186
     - 0.295
   * - Tile ring shift for 10 mV of ground offset (row tile_ground_offset, at most 0.2%)
     - 0.219 (missed)
     - 0.155
     - 0.176
     - 0.129
   * - Difference between two identical tiles (row tile_agreement, at most 0.02%)
     - 0.0336 (missed)
     - 0.0045
     - 0.0126
     - 0.0038
   * - Tile band and frequency at 0.35 V, MHz
     - 0, 481.5
     - 3, 451.8
     - 1, 393.9
     - 3, 412.6
   * - Tunebuf bandwidth at 0.30, 0.55 and 0.80 V, MHz
     - 2.97, 70.5, 78.9
     - 27.5, 70.1, 56.3
     - 14.0, 27.1, 25.7
     - 65.6, 86.4, 92.9

The bench drives the 17-output tunebuf. The copy error misses its row at three crossings. At fast_hot_low and slow_fast_passives the worst error is at 0.80 V, where the output mirrors sit below their saturation voltage. At slow_cold the worst error is at 0.30 V and is the tunebuf amplifier's, whose input pair runs in weak inversion near the bottom of its range when cold. The error there also stays above 5 mV from 0.425 to 0.675 V, and the tunebuf's bandwidth at 0.30 V falls to 2.97 MHz, which no row holds.

The mirror margin misses at the same three crossings, as it does at slow and typ. Every tunebuf output drives its tile's tune filter at the ring's lifted tune, and the filter cannot hold its input below its output while the output lies above vreg. ``signoff/pending`` lists this row with its attempts.

The tile ground offset misses only at slow_cold, by 0.019%. Two identical tiles there also disagree by 0.0336% against the 0.02% that tile_agreement allows, so the figure is not above the bench's error. The other crossings meet both rows.

.. list-table:: Tile bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Band, tile tune and tile frequency
     - 0, 0.4251 V, 509.8 MHz
     - 3, 0.4942 V, 502.3 MHz
     - 1, 0.6581 V, 502.9 MHz
     - 3, 0.5816 V, 504.4 MHz
   * - Delay from the ring to the tile clock, rise and fall, ps
     - 1214, 1224
     - 629, 648
     - 1113, 1130
     - 667, 692
   * - The level shifter's part of it, rise and fall, ps
     - 934, 934
     - 505, 510
     - 884, 882
     - 548, 557
   * - Delay change per mV of tile supply, rise and fall, ps/mV (row tile_clock_supply, at most 0.3 on the larger)
     - -0.353, -0.190 (missed)
     - -0.014, -0.021
     - -0.076, -0.110
     - -0.029, -0.046
   * - Tile clock duty at 500 MHz into 200 fF (row tile_clock_duty, 45 to 55%)
     - 50.39
     - 50.99
     - 50.69
     - 51.18
   * - Tile buffer rise and fall into 200 fF, ps
     - 76.1, 71.3
     - 50.2, 56.0
     - 77.4, 75.7
     - 43.6, 45.8
   * - Short pulses, pass errors and stray edges over 20 toggles of clk_en (rows clock_gate_glitch, clock_gate_pass and clock_gate_stop)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Shortest tile clock pulse over the ring's high or low time
     - 0.971
     - 0.968
     - 0.965
     - 0.966

The tile bench checks the tile clock path from the ring through the level shifter, the clock gate and the two-stage tile buffer. The clock gate passes every pulse, cuts none short and makes no stray edge at every crossing, and the duty stays between 50.4 and 51.2%. The supply sensitivity misses at slow_cold, 0.353 ps/mV against 0.3. The level shifter's delay is 934 ps there against about 300 ps at typ, and its rising edge moves most with the tile supply. Every other crossing meets the row.
