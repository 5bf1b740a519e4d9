Crossings
=========

The three sign-off corners pair slow transistors with a hot, low supply and fast transistors with a cold, high one. The crossings that the specification's ranges also allow are run outside CI with ``make -j2 crossings``, which runs each block's shortest bench through ``signoff/crossings/crossings.toml``. That configuration adds four corners to the sign-off configuration and changes nothing else.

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

All figures are from the schematic, one ``signoff sim`` run of each bench at each crossing, except where a hand run is named. Every block's shortest bench has been run. The divider and the pump meet every row at every crossing, and so does the tune path behind the regulator, once a misread measure at fast_slow_passives is set aside. The bias, regulator, ring and tune broadcast miss rows at one or more crossings, and ``signoff/pending`` lists each miss with its cause.

.. list-table:: Bias bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - vbg above 0.7 V after en, us
     - 1.07
     - 3.00
     - 2.86
     - 1.04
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

The bandgap starts from en at every crossing. At slow_cold the bias bench's transient used to stop with a time step too small in the bandgap's npn13G2 0.24 us after the start, because the 1/0.5 um start-up device pulled the mirror gates down within tens of nanoseconds and the units' channel charge pulled the core's nodes to -0.28 V. The 0.5/4 um start-up device keeps them above -0.03 V. The core's drain resistors of 10 kOhm, against 40 kOhm before, keep the core units saturated at ss and -40 C, where Vbe is near 0.8 V, so vref no longer sits above its window there (0.876 V before). With passives and bipolars at the other extreme from the transistors, vbg moves with the bipolars' corner while the resistor ratio holds, and vref leaves its 2% window at three crossings. fast_hot_low moved from 0.8361 to 0.8284 V with the lower iref node and the core's shorter drain resistors, while slow_cold came inside. These misses are listed in ``signoff/pending``.

.. list-table:: Divider bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Highest input frequency, MHz
     - 1200
     - 2000
     - 1200
     - 2000
   * - Every N from 5 to 10 divides right
     - yes
     - yes
     - yes
     - yes

The divider row's 1183 MHz is 1.2 times the first cut's fastest ring. The second cut's fastest ring asks for 1.2 x 876 = 1051 MHz at typ, 844 MHz at slow and 1364 MHz at fast, and the divider gives 1500, 1200 and 2500 MHz at those corners.

.. list-table:: Regulator bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - vreg (row regulator_output, 0.833 to 0.867 V)
     - 0.8586
     - 0.8324 (missed)
     - 0.8297 (missed)
     - 0.8674 (missed)
   * - Output impedance over a tenth of the ring's resistance (at most 1)
     - 0.396
     - 0.549
     - 0.504
     - 0.327
   * - Rejection at 5, 20 and 50 MHz, dB (at least 26)
     - 41.0, 29.4, 34.6
     - 41.3, 31.4, 32.5
     - 44.8, 32.9, 38.0
     - 39.4, 30.0, 30.7
   * - Settling within 0.2 mV after a 50 mV supply step, ns (at most 200)
     - 40.8
     - 34.3
     - 41.8
     - 33.7

Each crossing ran at its own temperature only (``--at temp=`` the crossing's). The regulator holds its impedance, rejection and settling at every crossing. Its output follows vref, so it leaves the 2% window where the bias block's vref does, by 0.6 to 3.3 mV with the ring's load. At slow_cold the bench's lock-point search now runs its first ring for 60 ns, so band 2's eleventh rising edge at 45.4 ns falls inside it.

.. list-table:: Tune step bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Band and loop tune of the step, V
     - 0, 0.5997
     - 5, 0.5914
     - 1, 0.5736
     - 2, 0.4776
   * - Ring before the step, MHz
     - 550.3
     - 481.7
     - 460.7
     - 531.1
   * - Share of the settled change 50 ns after the step (row tune_step_share, at least 0.9)
     - 0.955
     - 0.970
     - 0.961
     - -1.383 as printed (missed), 0.957 from the same run's waveform
   * - The ring's own tune node 50 ns after the step, share
     - 0.971
     - 0.983
     - 0.972
     - 0.975
   * - Share 300 ns after the step
     - 0.982
     - 0.995
     - 0.996
     - 1.014
   * - Gain at the step, MHz/V
     - 421.8
     - 512.1
     - 392.1
     - 458.9

The tune path and the regulator follow a tune step at every crossing. At fast_slow_passives the bench printed a share of -1.383, which is a fault of the measurement, not of the block. The window 50 ns after the step starts at 140 ns, and a rising edge of the level shifter's output crossed its midpoint at 140.015 ns, between the first and second time points after that start. ngspice's ``meas ... when ... rise=1 td=`` does not count a crossing there. It takes the crossing as found at the second point and then interpolates between the second and third points, both of which lie above the midpoint, so it returned 139.633 ns. The ten cycles then read 524.8 MHz, below the 531.1 MHz before the step. The same deck was run again by hand with the clock and tune written out. It gave the same edges (158.689 ns for the window's last edge), and the ten cycles from the edge at 140.015 ns run at 535.50 MHz, which is a share of 0.957. A window whose first edge falls between the first and second time points after its start (one window in about fifty here, a 40 ps time step in a 1.9 ns period) is read wrong in the same way at any corner, and the other windows of the bench and the pump's edge measures use the same form. The bench now times its windows from the written clock with the measurement scripts' crossings, and a rerun at fast_slow_passives gave a share of 0.950. Its settled window now lies 150 ns after the step and the bench no longer prints the share 300 ns after it. The pump bench's reset-pulse edges and the fit library's detector and divider delays still use the old form.

The running vreg that the bench finds before the step is 0.8742 V at slow_cold, 0.8356 V at fast_hot_low (from a second run, which gave the same figures), 0.8252 V at slow_fast_passives and 0.8690 V at fast_slow_passives. That is the bias's operating point, reached with the bench's start values and not from a start-up, so it does not show that the bandgap starts at slow_cold. It does show that vref at slow_cold would lie above its window even once started, as at fast_slow_passives.

.. list-table:: Pump bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Largest mismatch over trims 10 to 58 and the tune window (row pump_mismatch, at most 10%)
     - 4.50 (trim 23, 0.425 V)
     - 6.19 (trim 10, 0.30 V)
     - 4.48 (trim 47, 0.30 V)
     - 2.99 (trim 10, 0.30 V)
   * - Reset pulse (row detector_reset, 150 to 300 ps)
     - 280.9
     - 196.5
     - 281.4
     - 166.4
   * - Charge after en falls (row pump_disable, at most 2 ns)
     - 0.60
     - 0.63
     - 0.56
     - 0.72
   * - Up and dn at trim 23 and 0.55 V, uA
     - 22.07, 23.02
     - 25.85, 25.88
     - 24.45, 25.28
     - 22.90, 22.96
   * - Static offset at 0.55 V, ps
     - -78.3
     - -53.9
     - -88.1
     - -35.0
   * - Preset tap and preset tune, V
     - 0.5559, 0.5519
     - 0.5421, 0.5420
     - 0.5317, 0.5314
     - 0.5559, 0.5556

The pump, detector and filter meet every row at every crossing. Every deck starts the bias block from its DC operating point, so the pump's currents say nothing about the bandgap's start at slow_cold.

.. list-table:: Tune bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Copy error (row tune_copy_error, at most 5 mV)
     - 5.52 at 0.80 V (missed)
     - 5.12 at 0.30 V (missed)
     - 4.27 at 0.80 V
     - 3.43 at 0.675 V
   * - Copy error at 0.30, 0.425, 0.55, 0.675 and 0.80 V, mV
     - 1.70, -3.38, -4.42, -5.16, -5.52
     - 5.12, 2.78, 1.71, 1.40, -3.71
     - 2.55, 0.65, -0.96, -1.89, -4.27
     - -1.57, -2.69, -3.29, -3.43, -2.68
   * - Tile ring shift for 10 mV of ground offset (row tile_ground_offset, at most 0.2%)
     - 0.381 (missed)
     - 0.230 (missed)
     - 0.297 (missed)
     - 0.026
   * - Tile clock glitches and missing pulses (rows clock_gate_glitch and clock_gate_pass)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Tile band, loop tune and frequency
     - 0, 0.6015 V, 552.6 MHz
     - 5, 0.5910 V, 481.3 MHz
     - 1, 0.5774 V, 461.8 MHz
     - 2, 0.4706 V, 528.6 MHz
   * - Tunebuf bandwidth at 0.30, 0.55 and 0.80 V, MHz
     - 6.2, 55.3, 56.9
     - 31.2, 42.3, 25.8
     - 16.2, 30.2, 15.8
     - 80.9, 110.7, 116.3
   * - Mirror headroom at 0.80 V, V
     - 0.180
     - 0.182
     - 0.185
     - 0.298
   * - Tile buffer rise and fall into 200 fF, ps
     - 66.7, 61.3
     - 47.5, 47.0
     - 67.8, 63.0
     - 39.7, 37.6

The tile clock gate passes every pulse and cuts none at every crossing. The copy error misses its row at two crossings, for two different causes, both found with hand operating points on the bench's own static decks. At slow_cold the unloaded regulators of the bench sit at 0.888 V, and each tune filter takes its lift from that vreg, so the outputs of the tunebuf sit higher than the reference branch and each carries less current. With the filters' lift taken from a fixed 0.85 V instead, the worst copy error at slow_cold falls from 5.52 to 3.65 mV, so this miss follows from vref lying above its window at slow and cold (see the tune step bench). At fast_hot_low the error is common to all three outputs at the bottom of the window, and the tunebuf's amplifier is the cause: its offset at tune 0.30 V is 6.48 mV there, against 1.85 mV at typ, 3.22 mV at slow and 1.22 mV at fast. The bias block plays no part in that one.

The tile ground offset misses wherever the transistors are slow or hot, for the cause given for the row at slow. A tile whose ground sits 10 mV up gets a vreg 1.09 mV low at fast_hot_low (0.55 V of tune) through the iref broadcast, against 0.8 mV at slow, and its itune copy is 0.52 mV low. At slow_cold, the iref outputs have only 0.255 to 0.273 V across them, because the iref nodes sit at 0.876 V, and that tile's vreg is 0.78 mV low while its itune copy is 1.31 mV low at 0.675 V. The ring in band 0 at slow_cold turns these into 0.38%.

At slow_cold the tunebuf's bandwidth at tune 0.30 V is 6.2 MHz, against 18.3 MHz at slow. No row holds it, but the tune path lags more at the bottom of the window there than at any sign-off corner.

.. list-table:: Ring bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Lowest frequency of the slowest band (row range_low, at most 250 MHz)
     - 114.1
     - 292.0 (missed)
     - 139.6
     - 220.5
   * - Highest frequency of band 0 (rows range_high, at least 500 MHz, and ring_top_band, at least 700 MHz)
     - 627.3 (top band missed)
     - 1290
     - 675.8 (top band missed)
     - 1159
   * - Smallest overlap of adjacent bands (row band_overlap, at least 5%)
     - 1.62 (missed)
     - 20.33
     - 13.76
     - 9.75
   * - Latched starts still latched at 40 ns (row ring_latch_start, 0)
     - 0
     - 2 (missed)
     - 0
     - 0
   * - Smallest share of a gate half (row ring_gate_share, at least 10%)
     - 9.79 (missed)
     - 14.94
     - 17.72
     - 18.84
   * - Largest gain inside 250 to 500 MHz (row ring_kvco, at most 450 MHz/V)
     - 342.8
     - 556 (missed)
     - 384.5
     - 479.6 (missed)
   * - Smallest gain inside 250 to 500 MHz (row ring_kvco_low, at least 150 MHz/V)
     - 103.9 (missed)
     - 254.8
     - 177.0
     - 172.3
   * - Largest gain ratio within a band (row ring_gain_ratio, at most 3)
     - 3.22 (missed)
     - 2.04
     - 2.11
     - 2.34
   * - Supply resistance near 500 MHz, Ohm
     - 149
     - not run
     - 153
     - 88

The ring bench first stopped at every crossing before any ring ran, because its estimate of the ring's speed, which sizes time steps and run lengths only, was looked up by the corner's name and knew only the three sign-off corners. The bench now takes a corner it does not know from the sign-off corner with the same transistors, moved by 0.11%/K from that corner's temperature (0.65 of typical at slow_cold, 1.60 at fast_hot_low, 0.80 at slow_fast_passives and 1.35 at fast_slow_passives). The measured speed at slow_cold was 0.63 to 0.75 of typical at the ends of bands 0 and 7, and 1.46 to 1.71 at fast_hot_low at 0.30 V. The sign-off corners keep their values. The row ring_drift is taken at typ alone, so it has no figure at a crossing.

At slow_cold every band still runs, and 250 to 500 MHz is covered, but only barely. The NMOS half of each gate works close to its threshold at ss and -40 C, so every band tunes least at the bottom of the window (54 to 160 MHz/V from 0.30 to 0.425 V), the gain ratio of the slow bands passes 3, band 0 overlaps band 1 by only 1.6%, and the NMOS half carries 9.8% of a rising edge in band 7 at 0.30 V. Band 0 tops at 627.3 MHz, so a drawn ring at 0.71 of that speed would no longer reach 500 MHz. This is the cause of the ring's drift (row ring_drift) seen at the cold end, and the bias takes no part in it, since vreg sat at 0.874 to 0.878 V there, above its window, which runs the ring faster rather than slower. At slow_fast_passives band 0 tops at 675.8 MHz against 702.0 MHz at slow, because vreg sits at 0.823 V there against 0.837 V at slow, and the ring moves about 0.3% for each millivolt of vreg. That miss follows from vref leaving its window with the passives crossed. At fast_slow_passives the largest gain is 479.6 MHz/V, close to the 496.9 MHz/V at fast for which ring_kvco is already listed.

At fast_hot_low the ring runs fastest of all: band 7 starts at 292.0 MHz at 0.30 V, so no band reaches 250 MHz (N = 5), and the top segment of band 6 reaches 556 MHz/V. The latched starts at 0.80 V in band 0 and band 7 were still latched at 40 ns (a swing of 3.2 uV and 2.2 nV from 30 to 40 ns). A hand run of the band 0 deck for 200 ns showed that the ring does leave the latched state there, but slowly: the swing grew about 30 times every 10 ns and was full from about 65 ns on. The same slow start stopped the bench. At 0.80 V each sweep deck started its first point from the common-mode state, which took about 6 ns to swing, and every later point in the deck, whose run is sized from the previous point's period with a 10% margin, ended before its last edge. Three reruns stretch only a deck's first point, so bands 4 to 0 at 0.80 V were never measured and the bench stopped. The figures in the table for fast_hot_low come from the logs of that run (every band at 0.30 to 0.675 V, and bands 7, 6 and 5 at 0.80 V) and from a hand run of its last 0.80 V deck in which every point ran 2.5 times its expected length (bands 5 to 0, band 5 again at 601.9 MHz as in the bench), taken through the bench's own measurement procedures. The supply step was not run there.
