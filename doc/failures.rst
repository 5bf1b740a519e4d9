Design failures
===============

Each entry is a version that did not work, with its cause and the fix that followed. They are kept so that the same slip is not made twice.

Ring oscillator
---------------

Tune gate alone in the stage foot
   With the foot made only of the tuned NMOS, the ring tuned about 2.7 times over the window, the curve was unusable, and at 0.30 V the ring did not start. An always-on NMOS driven from vreg now sits beside the tuned device and sets the slow end of each band.

First devices too small
   The first stage drew 0.1 mA and ran far too slow. Devices and bank capacitors were scaled up about 2.5 times.

Multi-finger devices ran 30% fast
   Splitting the devices into fingers cut their junction capacitance. The length went from 0.15 to 0.2 um (later 0.18 um) and the bank was resized.

Overlap of 8.8% at slow
   With 1.43 times tuning a band at slow overlapped its neighbour by less than the 10% design target. The always-on foot device went from 6 to 4.5 um, which gives 1.5 times tuning.

Fastest corner's lowest frequency above 250 MHz
   The first plan gave 255 MHz at the fast corner. The band span was widened downwards.

Thin margin against the latched state
   At slow the ring stayed latched in its (0,0), (1,1) state once the cross-coupled pairs were weakened to 0.85 of their first size. The pairs were made 1.3 times stronger and the length set to 0.18 um to win back the speed, which leaves the pairs about 1.5 times above the failure point.

Ring bench measures did not parse
   With ngspice's hsa behaviour a ``.meas`` with ``from=`` a measured value fails to parse, and a ``v(a,b)`` vector cannot be measured. The measures moved into a control block with ``$&`` and a ``let`` difference.

Transmission gate sized like the first stage ran at 280 MHz
   The second cut puts the gate between the pull-up PMOS and the output, as in the seed paper. With 8 um pull-ups and gate halves the ring ran at 280 MHz in band 0 (hand runs on an ideal vreg and tune). Scaling every device alone does not help, because the ring loads itself. The pull-down went to 25 um, the bank switches to 2.5 um and the cross-coupled pair to 8 um, which gave 760 MHz at typ.

Wide cross-coupled PMOS cut the tuning
   A 12 um cross-coupled PMOS ran 9% faster but charges the output around the gate, so a band tuned only 1.26 times. Moved onto the node above the gate, it restored 1.8 times tuning but the ring fell to 465 MHz. The pair stays on the output at 10 um.

Unity tune filter gave 518 MHz/V
   The tune filter first copied tune one for one with a 0.15 V lift. The curve is convex, and the top segment of band 2 reached 518 MHz/V at typ. With the filter's resistors set for 0.85 V at the ring for each volt of loop tune and a 0.23 V lift, the largest gain inside 250 to 500 MHz fell to 426 MHz/V.

Fastest band at 605 MHz at slow
   With the gate window at 0.45 to 0.87 V at slow, band 0 topped at 605 MHz against 700. Wider pull-up, pull-down and gate halves, 1.2 um bank switches and a lift of 0.25 V reached 698 MHz at slow, at the cost of tuning band 0 only 1.35 times.

Slowest band at 324 MHz at fast
   The fast corner runs the ring 1.30 times faster than typ in band 0 and 1.43 times in band 7, where the bank's cap_cmim (bcs) carries most of the load, while slow runs it at 0.80. The bank then reached down only to 324 MHz at fast against 250. The bank unit went from 58 to 84 fF, and to keep band 0 overlapping band 1 the tune filter went back to one for one with a 0.15 V lift, so band 0 tunes 1.39 times at fast. That gave 249 MHz at fast and 10.5% overlap, but 498 MHz/V at the top of band 4 at fast (ring_kvco stays pending).

Band 0 overlapped band 1 by 5.9% at slow
   A binary bank steps furthest between bands 0 and 1, and band 0 tunes least, so their overlap fell to 5.9% at slow while bands 1 and 2 overlapped by 14%. The least significant capacitor is now 0.85 of the unit (6.9 um against 7.5 um), which moves overlap from the pair 1 and 2 to the pair 0 and 1.

Tune path slowed by the ring's gates
   The tuned NMOS halves (eight of 28/0.26 um) hang on the tune filter's output, and with the 11.1 um filter capacitor a 10 mV tune step reached 63% at the ring after 26 ns (typ, band 2, hand run behind the real tunebuf). The capacitor went to 5 um, which gives 19 ns. The gates alone set most of the rest, so the filter no longer sets its own 10 ns.

Regulator collapsed under the ring's start
   Started from a running snapshot, the ring drew 1 mA at once from a regulator at light load, vreg fell to 0.63 V and recovered for microseconds. The bench then let the ring start from its common-mode operating point, which draws more than the running current. Left alone, the operating point sometimes fell into an all-equal state of 0.4 mA, which gave the same collapse, and from the common-mode state the ring took up to 30 ns to start. The bench now holds the ring in its common-mode state with ``.ic``, with the first stage 40 mV apart, so that it starts within a cycle.

Comparison read as a redirection
   A ``<`` in a control-block ``let`` is taken as input redirection, and the charge vectors were not made. The bench writes ``lt``.

Parallel runs started in the wrong folder
   In ``cd DIR && a & b & wait`` the ``cd`` binds to the first run only, and the second ran in the project root. The runs are now grouped in braces after the ``cd``.

Drift of 23% from -40 to 125 C at fixed tune
   At fixed loop tune each band runs 16 to 23% faster at 125 C than at -40 C, because the gate's NMOS half works close to its threshold, which falls with temperature. The bias's iref slope takes about 4% off through vreg within the rows on vreg. The rest needs a tune lift that falls with temperature, which is not built.

Ring bench took about 1100 s of CPU a corner
   Each of the 40 points ran as a deck of its own for about 13 cycles, and each spent about 1.5 s of its 9 s on an operating point that needed gmin stepping. The latched starts ran for 100 ns. Each tune now runs as one deck that steps through the bands from 7 to 0, with start values for Newton's method taken from one operating point at that tune, and each point runs for about 6 cycles and measures 3 after 2. The latched starts run for 40 ns and are judged over the last 10 ns (a hand run of band 7 at 0.80 V swung fully from 10 ns on). The bench took 211 to 226 s of CPU at typ against 554 s for the old one on the same machine. Frequencies moved by less than 0.4% and gains by less than 2%. The point nearest 500 MHz, where power and the supply resistance are taken, moved from band 2 at 0.675 V (486 MHz) to band 1 at 0.425 V (514 MHz).

Operating point of the free ring hung
   The start values were first taken from an operating point of the free-running ring. At 0.80 V that point failed gmin and source stepping and hung in ngspice's transient operating point. The start values now come from the initial transient solution with the ring held in its common-mode state, which is the state every deck starts from.

Start values from another tune
   Start values taken at 0.55 V did not converge at 0.30 and 0.425 V, and ngspice fell back to gmin stepping at about 540 iterations, as without them. Each tune now has its own, which takes a point's operating point to about ten iterations.

Gain of 501 MHz/V at the top of band 4 at fast
   With the tune filter passing tune one for one, the top segment of band 4 at fast reached 500.9 MHz/V, 436 MHz/V at typ. The filter now passes 0.92 V for each volt of loop tune (RF 222 um, ROFF 575 um) with a 0.23 V lift, which holds band 0 above 700 MHz at slow. The largest bank capacitor went from weight 4 to about 5 (8.2 um) so that band 7 still reaches below 250 MHz at fast, and the two smaller ones went to 0.95 of their area so that bands 0 to 2 still overlap. The largest gain inside 250 to 500 MHz is now 430 MHz/V at fast, 395 at typ and 352 at slow. The smallest overlap is 8.3% at slow, band 0 tops at 708 MHz at slow, band 7 starts at 241 MHz at fast and the largest gain ratio is 1.86. The gain between the 0.425 and 0.675 V taps fell by 5 to 7%, so the trims that calibration chooses would rise by about as much. The lift raised the tunebuf outputs' node to 0.51 to 0.97 V against 0.45 to 0.95 V, which the tunebuf's reference branch does not follow, so tune_copy_error rose from 2.9 to 8.1 mV at typ and from 4.9 to 16.1 mV at slow, and this filter was taken out again.

Gain tap that left the tunebuf outputs alone, band 0 at 698.5 MHz at slow
   To keep the tunebuf outputs where they were, the filter's lift resistor was split into 908 um from vreg to out and 79 um from out to in, so in keeps its lift of 0.15 V and out sits 0.08 of the way from in to vreg, which gives the ring 0.92 V for each volt of tune. With the bank of the entry above, the largest gain inside 250 to 500 MHz was 425 MHz/V at fast and 354 MHz/V at slow, band 7 started at 236 MHz at fast and the smallest overlap was 8.2% at slow. The tap pulls out toward vreg at the top of the window, 7.6 mV below the old top at slow, and band 0 topped at 698.5 MHz at slow against 700.

Bank switches narrowed for band 0 at slow
   The bank's nine switches went from 1.2 to 0.9 um, which takes part of their off capacitance from band 0, with the gain tap of the entry above and its bank. Band 0 then topped at 704.1 MHz at slow, and every ring row held. The largest gain inside 250 to 500 MHz is 413 MHz/V at fast, 378 at typ and 346 at slow. The smallest overlap is 7.7% at slow, band 7 starts at 240 MHz at fast, and the largest gain ratio is 2.02. At 3 um wide and 79 um long the tap resistor made ngspice report a singular matrix at out in the tune step bench's operating point at fast, so it is 1 um wide and 26 um long, with the same number of squares. The tunebuf outputs' node stays where it was, and tune_copy_error at slow read 4.90 mV with the 3 um tap, as before. The share after a tune step is 0.967 at typ, 0.918 at slow and 0.970 at fast, because the tap's 7 kOhm with the tune gates adds a pole near 50 MHz. The narrower overlap then broke the logic bench (3 failed checks at typ): in its fine sweep of ring speed, calibration at N = 6 with the ring at 0.90 of typical, N = 7 at 1.05 and N = 8 at 1.20 kept a band whose lock tune lay at 0.350 V, the edge of the 0.35 to 0.75 V that the bench allows for drift, because with bands 3 and 4 only 9.6% apart the target sits near the end of either band. The design went back to the unity tune filter and the 1.2 um switches, and ring_kvco stays missed at fast after three attempts. A band choice in calibration that centres the lock tune would be needed before the lower gain can be kept.

Tune sink that rises with temperature
   An NMOS of 15/2 um from in to vss, with its gate at 0.35 V from a divider of vreg, draws more current when hot. RF (2074 um) and ROFF (199 um) were set so that the filter still gave 0.51 to 0.97 V at typ and 27 C, on the bank before the entries above. A DC sweep at typ showed the ring's tune falling by 1.2 mV/K at 0.55 V of loop tune, and the ring bench at typ gave a drift of 3.6% in band 7 and 2.9% in band 0, with every ring row met at typ. The sink's current follows the process corner, so at fast the tune sat about 0.1 V lower and the largest gain was 451.5 MHz/V with a gain ratio of 3.17, and at slow band 7 at 0.80 V was still latched after 40 ns. The raised in node would also move the tunebuf outputs, as in the first of the gain entries. The sink needs a gate bias that follows the process corner, so it was not kept.

Regulator output with a steeper temperature slope
   A hand run at typ tested how far vreg alone could take the drift out, with the regulator's feedback divider set at each temperature to give vreg 0.900 V at -40 C and 0.810 V at 125 C (about -0.55 mV/K, four times the bias's slope). The ring moves 0.32%/mV with vreg in band 7 (0.8545 to 0.8710 V gave 210.7 to 221.9 MHz at 27 C). Band 7 then drifted by 0.7% and band 0 by -4.7% (785.2 MHz at -40 C, 751.0 MHz at 125 C, against 732.3 MHz at 27 C), so the slope that cancels the slow bands overshoots band 0. Such a slope puts vreg 23 mV under the window of the rows bias_vref and regulator_output at the slow corner (125 C) and 33 mV over it at the fast corner (-40 C), and band 0 at slow, which reaches 702 MHz against 700 with vreg at 0.838 V, would fall under 700 MHz. It was not kept, and ring_drift stays missed after two attempts.

Tune filter resistor with a negative temperature coefficient
   The filter's RF was drawn as rhigh (3 um wide, 40.4 um long, about -2300 ppm/K) in place of rppd, so the tune current makes less ring tune when hot while the tunebuf's own rppd keeps the current itself almost flat. Hand runs of the ring bench's drift deck at typ (bands 7 and 0 at 0.55 V of loop tune) gave a ring tune of 0.808, 0.716 and 0.586 V at -40, 27 and 125 C, and band 7 at 223.0, 214.9 and 219.3 MHz and band 0 at 758.7, 743.3 and 752.0 MHz, so the drift fell to 1.7% and 0.9% against 23.0% and 16.4% with rppd in the same runs. The slow corner is also the hot one, and there the filter gives the ring 51 mV less tune at 0.80 V, so band 0 topped at 678.5 MHz against 699.9 MHz with rppd in the same deck and 700 for ring_top_band. At fast (-40 C) band 7 started at 246.7 against 246.2 MHz and band 0 topped at 1138 MHz, so the gain at fast is almost unchanged. Keeping the filter needs about 3% more speed in band 0 at slow, which the ring's bank sizes would have to give, so it was not kept, and ring_drift stays missed after three attempts. The rhigh filter remains the best candidate for a later cut of the ring.

Ring bench stopped at the crossings
   Run at the crossings of the corner ranges (outside CI), the ring bench stopped before any ring ran, because its speed estimate, which sizes time steps and run lengths, was looked up by corner name and knew only typ, slow and fast. A corner it does not know now takes the scale of the sign-off corner with the same transistors, moved by 0.11%/K from that corner's temperature, which put slow_cold at 0.65 of typical against 0.63 to 0.75 measured at the ends of bands 0 and 7. The sign-off corners keep their scales.

Bands flattened at slow and cold
   At ss, 1.14 V and -40 C every band tuned least at the bottom of the window (54 to 160 MHz/V from 0.30 to 0.425 V), because the gate's NMOS half sits close to its threshold. Band 0 overlapped band 1 by 1.6% against 5, the gain ratio reached 3.22 in band 7, the smallest gain inside 250 to 500 MHz was 103.9 MHz/V against 150, the NMOS half carried 9.8% of a rising edge against 10, and band 0 topped at 627.3 MHz against 700. It is the cold end of the drift that ring_drift records, and it was not mended.

Slowest band at 292 MHz at fast and hot
   At ff, 1.14 V and 125 C band 7 started at 292.0 MHz, so no band reached 250 MHz, and the top segment of band 6 reached 556 MHz/V. The fast corner (ff at -40 C) gave 246.2 MHz, and hot the ring ran 19% faster still, although its vreg was 24 mV lower (0.840 against 0.864 V), so the bank that just reaches 250 MHz at fast cannot reach it hot. It was not mended.

Latched start took 65 ns at fast and hot
   At ff, 1.14 V and 125 C, with tune at 0.80 V, the latched starts of band 0 and band 7 still had no swing at 40 ns. A hand run of 200 ns in band 0 showed the differential swing growing about 30 times every 10 ns and full from about 65 ns on. Started from the common-mode state, the ring took about 6 ns to swing, so the later points of the bench's sweep at 0.80 V, each run for the previous point's period with 10% to spare, ended before their last edge, and the bench stopped after three reruns. It was not mended.

Top band and gain with the passives crossed
   With slow transistors and fast passives band 0 topped at 675.8 MHz against 700, because vreg sat at 0.823 V (vref outside its window, see Bias). With fast transistors and slow passives the largest gain inside 250 to 500 MHz was 479.6 MHz/V against 450, as at fast. Neither was mended.

Divider
-------

Failed measure read as a failed run
   A ``.meas`` that finds no edge prints an error line, which the bench rightly takes as a failed simulation. The divider bench writes the waveform and finds edges with the project's measurement script instead.

Slow divider runs
   The operating point of the floating TSPC nodes took about 3000 iterations, and each run took about 175 s. The bench now sets the flip-flops' start states, runs shorter and searches the top frequency by bisection.

Start values written as expressions were ignored
   ``.ic`` values written as ``{vdd}`` were dropped without a message. The bench writes the number.

Supply step wiped the start state
   With ``uic`` the supply step coupled into the dynamic nodes. The divider bench solves the operating point with ``.ic`` instead.

Bias
----

Bandgap core latched
   The amplifier's tail was fed from the core's PMOS gate, which held a second stable state near 0.24 V. The tail now has its own long-channel PMOS feed.

Reference moved 1% over corners
   The bandgap amplifier's tail was only about 0.2 uA, so junction leakage at 125 C set its offset. The tail is larger and the loads are matched in current density.

Mirror outputs 2 to 3% low
   The outputs sat near the edge of saturation and moved with vdd. Units of 40/2 um and 40 kOhm in series with the core drains match their drain voltages.

Mirrors in weak inversion
   The 40/2 um units ran at 5 uA in weak inversion (gm/I near 25 /V), so the kit's threshold mismatch of 2.2 mV um gave about 0.6% between two iref outputs at 1 sigma, which used most of the slave error budget. Every mirror unit is now 18/7 um with gm/I near 9 /V, which gives 0.17%. The outputs still sit 0.2 V above their saturation voltage at slow with 0.85 V on the drain.

Reference fell 1.3% with the new units
   The strong-inversion units moved the core's balance, and vbg fell from 0.800 to 0.789 V. The CTAT resistors went from 406 to 390 um together with the PTAT change below.

Temperature slope limited by the vreg window
   At fixed tune (0.55 V) the ring runs 17% (band 0), 22% (band 3) and 23% (band 7) faster at 125 C than at -40 C, from hand runs at tt behind the real bias, regulator and tune path. The ring moves 0.33%/mV with vreg (band 3), so cancelling the drift through vreg alone needs about -0.5 mV/K, while the rows bias_vref and regulator_output allow about -0.13 mV/K before the slow corner (125 C) or the fast corner (-40 C) leaves 0.833 to 0.867 V. The PTAT resistor went from 59 to 60 um, which gives iref x R -0.13 mV/K and takes about 6% off the drift. The rest has to come from the tune path, for example an offset current with a negative temperature slope in the tune filter.

Preset settling read at the disable
   With the slower bandgap loop, the kick on vbg when the bench disables the bias at 31 us crossed the 1% band again, and the settling time read 11 us. The bench now looks for the last crossing before 30.5 us only.

Iref outputs lost their output resistance at slow
   At slow an iref output sat 0.30 V below vdd against a saturation voltage of 0.25 V, so its output resistance was 1.0 MOhm. A tile whose ground sat 10 mV off the master's then got a vreg 0.8 mV off, and its ring moved by 0.31% (row tile_ground_offset). As a first attempt, hand operating points at slow with every mirror unit widened to 70/7 um or grown to 140/14 um gave 2.5 and 3.7 MOhm. The bandgap's balance moved vref by up to 2.6%, and units of up to 2000 um² were out of proportion to the gain, so neither was kept.

Cascode halves moved the bandgap amplifier's offset
   As a second attempt every unit (core, iref, icp and vbg outputs) got a 72/2 um cascode half on its own gate. The half holds the unit's drain about 0.1 V below vdd, which needs no bias of its own and gave 2.7 MOhm at slow. The pair needs about 0.09 V more gate drive than a single unit, so pg fell that far below the amplifier's diode node. Together with gate leakage into pg at 125 C (about 30 nA with the larger gates), this raised the amplifier's systematic offset from 3.4 to 7.3 mV at slow and from 1.8 to 10 mV at slow and cold. One millivolt of offset moves vref by about 7 mV, so vref fell by 3% and then rested on the offset. A 2/8 um input pair with a higher Vgs cut the offset but left the tail at 0.06 V at 125 C, and at slow the bandgap then took about 15 us to settle, which put vref 28 mV low where the bias bench reads it. Neither was kept.

Ground offset of 0.11% at slow
   The kept version, the third attempt, has the cascode halves with the 4/4 um input pair and a tail feed three times wider (3/4 um), so the same gate leakage meets more transconductance. The offset is 0.5 mV at fast, 1.5 mV at typ and 3.1 mV at slow. R6 and R7 fell from 40 to 20 kOhm, because the cascode halves no longer need matched drains and the core needs the headroom at -40 C. R1A, R1B and R0 went to 385.7 and 61.3 um to bring vref back to where it was at each corner, which leaves iref's slope at about -305 ppm/K at typ against -327 before. The output resistance at slow is 2.6 MOhm, the ring moves by 0.11% at slow for 10 mV of ground offset, and the outputs match better than before. A millivolt on the lower or upper half's threshold moves the current by 0.26 or 0.55% at typ, which gives 0.11% between two outputs at 1 sigma with the kit's 2.2 mV um, against 0.16% for the single unit.

Tune copy error over 5 mV at slow
   With iref no longer falling for a tile whose ground is 10 mV up, that tile's vreg sat 1.7 mV higher than before, and its itune mirror, which has only 0.18 V at slow and tune 0.80 V, copied 5.016 mV low against at most 5 (row tune_copy_error). The copy error moves by about 0.065 mV for each millivolt of that vreg. R1A, R1B and R0 were lengthened by 0.2% together, which lowers vref at slow from 0.8389 to 0.8376 V and the copy error to 4.93 mV in the static deck, while the ring's top band at slow still sees the 0.838 V it had before.

Start-up kick pulled the core below ground at slow and cold
   At ss, 1.14 V and -40 C the 1/0.5 um start-up device pulled pg down by 1 V within 40 ns. The channel charge that the mirror units drew as they turned on pulled na, nb and nc to -0.29 V, and ngspice stopped the bias bench's transient with a time step too small in the npn13G2 0.24 us after the start. A 0.5/4 um device lets pg fall over about 0.5 us, the core nodes stay above ground, and the bandgap starts from en at every corner and crossing. Before the shorter R6 and R7 the core units also sat in triode at slow and cold (0.17 V across them), so the outputs there ran 3% above the core.

Start-up released with the bipolars off
   The regulator bench at typ starts its ring from an operating point with start values on the bandgap's nodes. With the cascode halves that point settled with na and nb at 0.45 V, where both bipolars are nearly off and the two legs are plain resistors, so the amplifier balances at any current. vbg was 0.35 V there, enough for the 1/0.5 um release device to hold the start-up off, and vref sat at 0.27 V. A 0.5/2 um release device needs a higher vbg to beat the start-up pull-up, so that point is no longer a solution, and the running state leaves the start-up node at 25 to 38 mV.

Temperature sweep met a singular matrix at fast
   With the new units the bias bench's sweep from -40 to 125 C met ngspice's singular-matrix warning in a regulator's reference resistor on its first Newton step at fast. The sweep deck now gives the regulators' iref and vreg nodes start values near 0.85 V, as the tune bench's static decks do.

vref outside its window at the crossings
   With passives and bipolars at the other extreme from the transistors, vref left 0.833 to 0.867 V (0.8216 V with ss and bcs, 0.8698 V with ff and wcs). Three attempts were made, each checked with operating points at the crossings. The kept bias block gives 0.8197 and 0.8701 V there, and 0.8292 V at fast_hot_low, where gate leakage into pg adds amplifier offset. Resistors of 1 um width, as wide as the regulator's, moved the resistor corner's share only from -0.33 to -0.30% and left the crossings where they were. A smaller iref slope (R1 404 um, R0 56 um, -141 ppm/K) brought every corner and crossing inside except slow_cold (0.830 V), but it would give back about half of the 4 to 6% that the slope takes off the ring's drift (row ring_drift), so it was not kept. The bipolars' corner (1.7% of vref from wcs to bcs) adds to the temperature slope at the crossings, so vref can only hold there with a trim of the bandgap or a tune lift that takes over the slope's work.

Cascoded bias stopped the tune path's DC map at slow
   The cascoded bias of the entries above met every row of the bias, regulator, tune and tune-step benches at typ, slow and fast, but the model and loop benches' DC map of the tune path (a sweep of loop tune from 0.25 to 0.85 V with the bias, regulator, tunebuf and three tune filters) then stopped at slow with a time step too small in the bandgap's npn13G2 at 0.825 V, after gmin stepping at most points of the sweep. The ring, pump, model and loop benches had not been run on it. The bias went back to the uncascoded units, so tile_ground_offset is missed at slow again (0.294%) and the bandgap is again not shown to start at slow and cold. The cascoded design needs start values or a sweep form that holds the bandgap in its operating state before it can be kept.

Regulator
---------

Regulator rejected only 15 dB
   The pass device's gate-drain capacitance kept the gate from following vdd. The pass device is 2 um long, its gate has 5.4 pF to vdd, and the output has 60 pF.

Regulator amplifier offset
   Its loads were too small for their current. They are 20/4 um now.

Regulator drew 82 uA
   The bleed that keeps the loop defined at light load was too large. It is 8 uA now.

Dropout sweep failed at slow
   A DC sweep of the supply hit a singular matrix. The bench ramps the supply slowly in a transient instead.

Ring loaded its own regulator
   The amplifier ran on 8 uA and drove a 3200/2 um pass device with 5.4 pF more on its gate, so the loop crossed near 0.3 MHz. With a linear stand-in for the ring (1.15 mA, 204 Ohm) the output impedance was 32 Ohm at 0.1 MHz and 172 Ohm at 1 MHz, and a 10 mV tune step moved the ring only 52% of its settled change within 50 ns. The pass device is now 280/0.15 um, the amplifier's tail carries about 100 uA, and the output has about 1 nF of gate-oxide capacitance.

Output resonance near 12 MHz
   With a plain 490 pF output, the amplifier's inductive output impedance resonated at 12.6 MHz, where the impedance reached 66 Ohm and the rejection fell to 8 dB. A 370 pF section behind 30 Ohm now damps it, and the main capacitor went to 1 nF.

Gate did not follow the supply
   With the smaller pass device the rejection at 20 MHz was 16 dB, because the gate-drain overlap held the gate against vdd ripple. A 1.35 pF cmim from the gate to vdd and a pass device in moderate inversion (Vsg near 0.5 V) bring it to 35 dB or more.

Input pair out of saturation at slow
   With the input pair at 0.85 V, its drains sat only 40 mV above its tail at slow, vreg rose to 0.867 V and the impedance at 0.1 MHz rose from 6 to 40 Ohm. The amplifier now compares 0.6 V taps. The local resistor is 17 units of 1 um rppd with the tap at 12, and a divider of the same units on vreg carries the 10 uA bleed.

Tail current followed the corner
   A long PMOS with its gate on vss fed the tail reference, so the regulator drew 75 uA at slow and 170 uA at fast. An 83 kOhm rppd feeds it now. That carried supply ripple into the tail, and the unequal drain voltages of the pair turned it into 23 dB of rejection at 5 MHz, so the tail reference has 5.4 pF to vss.

Ring start read as drift
   The ring's start at the beginning of each bench run moves ntail, and the gate capacitance of the input pair kicks the reference filter, which then recovers with about 160 ns (2 pF behind 79 kOhm, since iref is a current source). At slow the first tune step bench read this as 0.5 mV of vreg drift and a share 10% too low. A smaller filter capacitor cut the recovery but let the pass gate's ripple into vref (26 dB at 5 MHz), so the benches instead wait 300 to 450 ns before the step or the tones.

Quiescent current counted the level shifter
   The first regulator bench with the real ring took the level shifter's vdd current as regulator current. The level shifter now has its own current meter.

Impedance at slow above a tenth of the ring's
   The second ring cut draws more current than the first, so its incremental supply resistance is 125 Ohm at typical, 139 Ohm at slow and 92 Ohm at fast (hand runs at 0.84 and 0.86 V through the tune path), not the 200 Ohm that the regulator was sized for. The regulator gives 4.8, 5.3 and 11.9 Ohm at 0.1, 1 and 10 MHz at typical and 3.4, 3.6 and 6.3 Ohm at fast, inside a tenth, but 19.4 Ohm at 10 MHz at slow against 13.9. An AC check with the ring as a linear load gives a peak of 14.3 Ohm at slow with 1.2 nF of output capacitance and 16 tail units, at about 0.2 mW a regulator. That change is not made yet.

Gate capacitor slowed the loop
   The 1.35 pF cmim from the pass gate to vdd sat on the amplifier's output, so the loop's crossing fell below 10 MHz and the output impedance peaked there. With the ring as a linear load (1.53 mA, 139 Ohm), AC runs at slow gave 18.4 Ohm at 10 MHz for the design as it was, 16.0 Ohm with 1000 output capacitor units (about 1.25 nF), 16.4 Ohm with 16 tail units and 16.5 Ohm with a 620 pF damping capacitor, while a 0.22 pF cmim (12 um square) gave 9.3 Ohm at no cost in current. Rejection stays above 33 dB because the pass device in moderate inversion lets its gate follow vdd through its own gate-source capacitance. The bench now gives 9.9 Ohm at 10 MHz at slow, and the pass device keeps 0.30 V across it against a saturation voltage of 0.21 V there.

Ring resistance measured in the bench
   The regulator bench now measures the ring's incremental supply resistance itself, from the ring and level shifter on fixed 0.84 and 0.86 V supplies at the band and tune that load the regulator. Its tune is a fixed source, not the tune path, so at slow it reads 186 Ohm (band 0, 1.15 mA) against 139 Ohm from the hand runs through the tune path. Note that the row regulator_impedance is judged against the bench's own figure, and the 10 MHz results are also inside a tenth of the hand figures.

Tune step short of 0.9 in 50 ns
   Three runs of the tune step bench missed the row. With the first ring cut, the ring reached 0.52 of its settled change within 50 ns, mostly because vreg sagged. Behind the new regulator the share was 0.75 at typical while vreg moved only 0.06 mV, and with vreg held by an ideal source it was about 0.66, so the lag sits in tunebuf and tunefilt with the ring's tune gates. With the second ring cut the shares are 0.70 (typ), 0.59 (slow) and 0.82 (fast), and the ring's own tune node is then at 0.72, 0.62 and 0.78 of its step. The row stays pending until the tune path settles faster.

Waits read part of the start kick
   The waits of 300 to 450 ns did not cover the start kick. The ring held in its ``.ic`` state draws about 1.0 mA against 1.6 mA running, and with vreg forced to 0.85 V the pass gate swings by tens of millivolts at the start. The reference filter then took about a microsecond to recover, so every figure after the wait still held part of the drift, and the regulator and tune-step benches spent most of their run waiting. Each of these benches now runs the same circuit for 80 ns first and starts vreg and the pass gate at the running values that it finds, with vreg scaled back by the reference's own kick. The reference then stays within 10 uV, so the step comes at 60 ns and the tones at 20 ns. At typ the impedance reads 4.5, 4.9 and 5.8 Ohm at 0.1, 1 and 10 MHz against 4.8, 5.2 and 5.9 Ohm with the waits, because the old figures held part of the drift, whose sign follows whether 0.85 V lay above or below the running vreg. At slow the 0.1 MHz figure rose from 7.4 to 8.3 Ohm and at fast it fell from 3.4 to 2.8 Ohm. Note that the step kicks the reference as well, and at slow its recovery of about 200 ns is not over by the end of the 400 ns span, so the slow figure at 0.1 MHz reads high rather than low. The 5 MHz rejection at slow reads 0.3 dB lower in the first tone period than in later ones.

Lock-point search too short at slow and cold
   At ss, 1.14 V and -40 C (a crossing, outside CI) the regulator bench stopped twice in its lock-point search, before the regulator ran. The search runs the ring for 45 ns on a fixed 0.85 V and times eight cycles from the third rising edge. Band 2 at 0.55 V ran at 231.3 MHz there (a hand run of the same deck for 90 ns), so its eleventh rising edge came at 45.41 ns. The ring works, and the search's run is sized for the sign-off corners. It was not changed.

Tune broadcast and tile buffer
------------------------------

Current ratios set by width
   A 16/2 um NMOS carried 7 times a 4/2 um one instead of 4 times, and the amplifier settled with both fold nodes collapsed. Every ratio is now a count of identical unit devices.

PMOS drawn with drain and source exchanged
   The first netlists of the tune buffer had drain and source exchanged on every PMOS, because the kit's PMOS symbol has its source on top. The schematics were corrected against the kit's symbol.

Amplifier offset of 1.3 to 2.3 mV
   A plain NMOS mirror load gave a systematic offset. Cascoding it brought the offset to 0.1 to 0.2 mV.

Output mirrors at the edge of saturation
   The 24/4 um output mirrors carried 17.8 uA with about 0.34 V across them at slow with tune at 0.80 V, no more than their overdrive, so a 10 mV shift of a tile's ground moved its current by 0.25% and the output resistance fell from 1.9 to 0.25 MOhm at the top of the window. The mirrors are now 48/2 um in eight fingers, which runs them near weak inversion with the same gate area, so the amplifier's pole stays where it was.

Copy error grew with the wider mirrors
   With the mirror gate higher, the fold cascodes saw more voltage difference between their two sides and the amplifier's systematic offset rose to 5 mV at slow and 0.30 V. The NMOS cascodes are now 4/2 um, which holds the offset to about 3.3 mV there. Longer PMOS cascodes cut it further but put a pole on the fold node that peaked the response by 5 dB at fast.

Raised tunefilt took the mirrors out of saturation
   The tunefilt's share of vreg raises each output by 0.21 V at the bottom of the window and 0.14 V at the top, so at slow and tune 0.80 V only 0.18 V is left across the output mirrors and every output ran 10 to 17 mV low against MP0, whose drain sat at tune. A resistor of 0.18 times RTB in MP0's drain now raises it to where the outputs sit at the top of the window. Its length was set from the copy errors at 0.80 V at slow, where the mirrors have the least room (30 um left the outputs 2.3 mV low and 32 um 4.7 mV high). The match holds only near the top of the window, because the shift falls with tune while the resistor's drop rises, but lower in the window the mirrors are saturated and the drain difference costs little.

Unloaded regulators settled in another state
   The first static runs at typical solved each tile's regulator, loaded only by its tunefilt, at an operating point that put the far ends 38 mV low, which through the tunefilt's vreg share means a vreg about 0.2 V from 0.85 V. The copy error at 0.80 V read 4.6 mV. At slow the same decks met a singular matrix in the regulator's reference resistor on the first Newton step. The static decks now give the regulators' iref and vreg nodes start values near their running ones, and each tune point runs in a deck of its own.

Ground offset run with the tile's supply held
   The first tile run moved only the tile's vss by 10 mV and held its vdd, so the tile's supply also shrank or grew by 10 mV, and the ring at slow moved by 0.27%, mostly through the regulator's line regulation at 1.13 V. The tune bench now moves the tile's whole supply with its ground, so the offset reaches the ring only through the itune and iref currents. A change of the tile's own supply is the ripple row's case.

Ground offset of 0.28% at slow
   With the tile's supply riding on its ground, a 10 mV offset still moves a tile ring near 480 MHz by 0.28% at slow, against 0.08% at typical and 0.1% at fast. A run with the band bits and enables taken from the tile's own rails moved it by 0.34%, so the logic levels are not the cause, and the itune outputs move the tile's tune by only about 0.45 mV there (0.04%). Most of the shift therefore comes through iref, whose bias mirrors lose output resistance at 125 C. Not fixed yet. The output resistance there (about 0.2 MOhm at slow) is set by weak-inversion saturation at 0.19 V, so a tile's ground offset still moves its tune by about 2.7 mV for 10 mV at slow and tune 0.80 V. An output cascode does not fit in 0.19 V. Adding the offset behind the conversion resistor, so that the mirrors see only tune, would give the mirrors back about 0.15 V.

Tune buffer peaking
   The first sizing had a phase margin of 32 to 48 degrees and 3 to 8 dB of peaking, set by the pole at the current-setting resistor. A smaller tail, larger fold sources and a shorter input pair give at least 50 degrees at fast.

Bench vectors named like an error
   The bench support scans each log for error lines without regard to case, so vectors named ``error0`` failed the run. They were renamed.

Filter time constant
   A 10.6 um capacitor gave 9.3 ns. The 11.1 um one gives 10.06 ns.

Tile buffer rise at slow
   A 16/36 um last stage rose in 82 ps at slow. 18/40 um rises in 77 ps.

Tune path too slow for the step row
   With RTB at 45 kOhm a 10 mV tune step moved the ring by 0.79 (typ) and 0.59 (slow) of its settled change within 50 ns. Two lags added up. The ring's tune gates (sixteen 28/0.26 um NMOS) hang behind the tunefilt's 45 kOhm, and the OTA drives the gates of four 48/2 um mirrors, which held it to 22 MHz at typ and 10 MHz at slow. Hand runs at slow, with the ring behind the tune path on an ideal 0.85 V vreg, gave the share of the ring's tune at 50 ns for each change:

   ================================================  =====
   Change                                            Share
   ================================================  =====
   resistors halved, mirrors 48/1 um, OTA bias x2    0.91
   as above, OTA bias x4                             0.92
   resistors a third, mirrors 72/1 um, bias x2       0.94
   resistors a third, mirrors 72/1 um                0.92
   resistors a third, mirrors 56/0.8 um              0.95
   ================================================  =====

   The last one was kept. Every resistor of tunebuf and tunefilt is now 3 um wide, so RTB is 15 kOhm (53 uA at 0.80 V) and the ratios and the 0.15 V lift are unchanged. The mirrors keep their saturation voltage with W/L of 70 and load the OTA less, which reaches 18 MHz at slow. A larger OTA bias was dropped, because its systematic offset grows with the fold current and the copy error at slow and 0.30 V rose from 2.1 to 5.4 mV at twice the bias. The mirrors' headroom at slow and 0.80 V stays at 0.18 V, since it is set by the lift on the output node.

   The tune step bench then gave 0.95 at typ, 1.04 at fast (vreg falls 0.37 mV as it settles, so the ring overshoots) and 0.88 at slow. The slow figure was read from the run's log, because ngspice warned of a singular matrix in the bandgap while it found the operating point, and the bench counts that as a failure. At slow the ring's own tune node was at 0.95 of its step after 50 ns, while vreg had risen by 0.07 mV then and by 0.32 mV once settled, so the rest of the gap is not in the tune path. The shorter mirrors cost output resistance. At slow and 0.80 V it fell to 0.05 MOhm, the copy error with the tiles' grounds at +-10 mV reached 4.9 mV against 5, and the tile ground offset rose from 0.285 to 0.307%.

Tune step bench stopped at slow
   At slow the tune step bench met ngspice's singular-matrix warning in the bandgap's npn13G2 while it found the operating point, and the bench counted the run as failed. Its log gave a share of 0.88, with vreg rising by 0.32 mV after the step. The bias block's iref now has a start value, as in the tune bench's static decks, and the operating point converges without the warning. With vreg and the pass gate started at their running values (see Waits read part of the start kick, under Regulator), the step comes at 100 ns and the share reads 0.957 at typ, 0.941 at slow and 0.974 at fast, against 0.952, 0.88 and 1.037 before. The 0.32 mV rise was the reference filter recovering from the start, not the regulator settling after the step, so the design was left as it is.

Tile run took most of the tune bench
   The three-tile run of 300 ns at 40 ps steps took about 400 s a corner, and its figures still held the start kick of each tile's regulator, whose vreg was forced to 0.85 V by ``.ic``. At typ the ground shift of tile 1 read anywhere from 0.03 to 0.21% over windows of 20 ns. Each tile's regulator now finds its own operating point from a start value, which leaves a kick of about a quarter. The gated tile's clk_en toggles every 2.2 to 4.2 ns from 20 ns, so 31 toggles fit in a run of 130 ns, and the ground shift is read from 50 ns on. The shift reads 0.027% at typ, 0.294% at slow and 0.112% at fast, against 0.093, 0.307 and 0.122% before. At typ it still wanders by about 0.04% between windows of 20 ns.

Copy error of 5.52 mV at slow and cold
   At ss, 1.14 V and -40 C (a crossing of the corner ranges, run outside CI) the tune bench's worst copy error was 5.52 mV at 0.80 V, on the tile whose ground sits 10 mV up, and 5.16 mV at 0.675 V. The unloaded regulators of the bench sit at 0.888 V there, and the tune filters take their lift from vreg, so the tunebuf outputs sit higher than its reference branch, which was matched to them for a vreg near 0.85 V. A hand operating point with the filters lifted from a fixed 0.85 V gave 3.65 mV. The miss follows from vref lying above its window at slow and cold, and was not mended.

Copy error of 5.12 mV at fast and hot with a low supply
   At ff, 1.14 V and 125 C (a crossing, outside CI) the copy error was 5.12 mV at tune 0.30 V, nearly the same on all three outputs. Hand operating points put the tunebuf amplifier's own offset at 0.30 V at 6.48 mV there, against 1.85 mV at typ, 3.22 mV at slow and 1.22 mV at fast, while lifting the filters from a fixed 0.85 V moved the error by only 0.06 mV. The offset grows with temperature and is largest with fast transistors hot. It was not mended.

Tile ground offset at the hot and the cold crossings
   The tune bench's ground shift was 0.381% at slow and cold, 0.230% at fast and hot with a low supply and 0.297% with slow transistors and fast passives, against at most 0.2%. With fast transistors and slow passives it was 0.026%. Most of it comes through the iref broadcast, as at slow. A tile 10 mV up got a vreg 0.78 mV low at slow and cold, where vref at 0.876 V leaves only 0.255 to 0.273 V across the iref outputs, and 1.09 mV low at fast and hot. It was not mended.

Tune step share read before its window
   At ff, 1.26 V and -40 C with slow passives (a crossing, outside CI) the tune step bench printed a share of -1.383. A rising clock edge fell between the first and second time points after the start of the 50 ns window, and ngspice's ``meas ... when ... rise=1 td=`` takes such an edge as found only at the second point and interpolates between the second and third, so it returned 139.633 ns for an edge at 140.015 ns. The same deck run by hand with the clock written out gave a share of 0.957. The bench's windows still use that measure.

Model
-----

Gain shape read from the ring's start
   The first tune-step run stepped tune 80 ns after the operating point, while the regulator was still recovering from the ring's load (at slow vreg fell from 0.850 to 0.822 V and came back to 0.831 V over 110 ns). The fit then gave the whole step at once with a 2 ns time constant, and the low ends of the ramps read up to 4% slow. Every ring run now starts its regulator from the state at the end of a 200 ns run behind band 1.

Gain shape fitted to a drifting ring
   With its regulator started from band 1's load, the ring of the step band still drifted when the step came 60 ns in, and 130 ns after the step were too short to see the slow part end. The fit gave 78% at once with a 2 us time constant at fast, and the ramp correction then doubled the table's slope at typical. The step run now holds 200 ns before the step and runs 300 ns after it.

Ring model refused its start phase
   ngspice refused ``phase0`` on the ring model's instance line, because OpenVAF gives every parameter to the model card. Each ring of a model deck now has its own card.

Model decks compiled at every corner at once
   The first model bench compiled the Verilog-A models into one shared folder from each corner's run, and two corners at once broke each other's intermediate files. The build now compiles every model once (``make models``) and the benches only load them.

Phase margin under 50 degrees at every corner
   With the first filter (R1 12 kOhm, C1 40 pF, C2 2 pF) the model gave 43.2 degrees at typical, 41.7 at slow and 42.5 at fast at the worst band and N. The tune path lags by 22 to 40 ns, three times the tunefilt's own 10 ns, because the ring's tuned gates load the filter's output, and that lag alone cost 16 degrees at a 1.44 MHz crossover. The resized filter (C1 100 pF, R1 9.4 kOhm, C2 0.52 pF as measured at typical) gives 62.6 degrees at typical.

Bandwidth under 1 MHz at the low end of a band
   With the resized filter, band 6 at N = 5 locks at 0.306 V, where the ring's slope is 173 MHz/V against 257 MHz/V between the taps that the trim counts at. The trim therefore leaves the loop at 0.899 MHz at typical with KTRIM 1523, the first cut's reset value. KTRIM's reset value went to 1800, the filter's design point, and the fast corner then gave 0.917 to 2.104 MHz over every band and N. The spread of 2.3 times is the ring's gain ratio within a band, which the trim's two tap counts cannot follow, so it fits inside 1 to 3 MHz only when it is centred near 1.7 MHz. A KTRIM of about 2200 would centre it, and it widens the trims in use to about 10 to 57, which the pump bench has not yet held. Not fixed yet.

N step from 5 to 6 slips cycles
   At typical the step from N = 5 to 6 in band 7 is a 20% frequency step at a bandwidth of about 1 MHz. The detector slips cycles, tune swings from 0.59 to 0.49 V and back, and the tile is still 1.5% off 2.4 us after the step. The other steps settle in 1.1 to 1.7 us. Not fixed yet.

Planted bypass never reached the netlist
   The first CI run of the planted bypassed R1 patched the filter's schematic but simulated the netlist built before the patch, so the model measured the same filter and the fault was not caught. The fault entry now rebuilds the netlists after the patch. With the bypass in the netlist, the model's margin fell to -3.5 to -4.8 degrees at typical, but the bench then stopped on the first cold start that never locked, because its lock-time measure failed and a failed measure reads as a failed run. A crashed bench catches nothing, and a start that never locks is exactly what the cold-start row counts, so the deck now measures the lock time only where the lock flag rose.

Bandwidth with KTRIM 2200
   KTRIM's reset value went from 1800 to 2200, the third attempt on the low end of the bandwidth after 1523 and 1800. Over every band and N the model then gave 1.176 to 2.700 MHz at typical, 1.388 to 2.757 MHz at slow and 1.069 to 2.666 MHz at fast, with at least 62.5 degrees of phase margin. The trims in use at the lock points are 13 to 24, inside the 8 to 47 that the pump bench holds.

N step at KTRIM 2200
   With KTRIM 2200 the N steps settled within 1.518 us at typical. At slow and fast the step from N = 5 to 6 was rerun on its own, from the last CI fits with the trims that KTRIM 2200 gives (17 in band 3 at slow, 13 in band 7 at fast). Slow settled in 1.900 us and back in 1.452 us, and fast took 2.174 and 2.052 us. The time is set by the pump's slew into C1, because tune must move by about 0.2 V while the detector's average output stays near 0.6 of the pump current.

N step with the trim scaled to the new N
   Scaling the trim by the new N over the calibrated one keeps Icp x Kvco / N, and with it the bandwidth, at the new N. On the same runs this gave 1.640 and 1.632 us at slow and 1.813 us up at fast, but still 2.052 us back at fast, because the step from 6 to 5 lowers the current. It was not kept.

N step with a pump boost
   The sequencer now doubles the trim, held to 63, for 25 reference cycles after it applies a new N inside the band. At the high end of the spread the linear loop keeps 44 to 54 degrees at twice the current, so the boost only speeds the slew. The model bench's N steps follow the same schedule and settle within 1.558 us at typical, 1.680 us at slow and 1.834 us at fast. At typical, where the steps are not slew-limited, the boost costs about 0.04 us on each step.

Shorter fit runs moved the tables
   A ramp of 60 ns instead of 90 ns, a gain-shape run of 100 ns before and 200 ns after the step, and a regulator start run of 100 ns would have saved about 120 of the model bench's 780 CPU seconds at typical. With the shorter ramp and step run, the fitted share went from 0.12 to 0.57, the table points moved by 0.1 to 0.4%, the band kept for N = 5 changed from 6 to 5 and the N-step time moved from 1.518 to 1.738 us at typical. The share is ill-defined when the fitted time constant sits at the fit's lower limit of 2 ns, since a window of 200 ns after the step gives 0.49 on the very same run, and the ramp correction still applies it. The shorter regulator start, with each ramp held 15 ns instead of 25 ns, gave a share of 0.94 with a 301 ns time constant, moved the upper table points by up to 2.5%, and the cold start at N = 5 then failed (see Reference taken as lost at release, under Control logic). The fit runs were left as they were.

Ring model stepped over its edge window
   The ring model bounds its step more tightly only from 0.95 to 0.02 of a cycle. With 10 steps a cycle a step is longer than that window, so an edge can be stepped over and reach the divider up to a tenth of a cycle late. N steps on such rings at typical took 2.378 us up and never settled back. The N-step runs now use 25 steps a cycle and 150 at the edge, which gave 1.518 and 1.475 us for the step from 5 to 6 against 1.518 and 1.495 us at 50 and 300. The cold starts keep 5 steps a cycle, because their only figures are the lock flag and its time.

Gain shape taken as no lag
   The gain-shape fit was changed to take a time constant under two cycles of the step run as no lag (share 1), since cycle-by-cycle frequencies cannot resolve so short a lag. The share then no longer depended on the window, so the ramps were cut to 60 ns and the step run to 100 ns before and 200 ns after the step, which took the ring runs at typical from 390 to 292 s. Without the old correction of about 2 ns the tables moved down, by up to 1.4% at typical and 1.6% at slow in their middle points and by up to 0.8% at their ends. Ramps of 90 ns and of 60 ns read with share 1 agree within 0.3%, so the move comes from the fit and not from the ramp. Typical met every row (1.141 to 2.864 MHz, 65.5 degrees, 1.695 us), but at slow band 2 at N = 8 reached 3.117 MHz, because the table's slope at its lock tune rose from 348 to 377 MHz/V and the trim from 24 to 25. The old fit and run lengths were put back. Before its step the ring of band 1 ran at 495.6 MHz at typical and 494.5 MHz at slow, where the old tables read 1.7% and 2.1% high and the tables with share 1 read 1.0% and 1.2% high. A single pole refitted below two cycles is no better defined, since it gave 1.59 ns on the full step run and 0.73 ns on the shorter one at typical.

Model settles slower than the transistor loop at slow and fast
   The direct settling runs (``make loop-settle``, schematic, KTRIM 2200) agree with the model at typical, 1640 against 1660 ns and 231 against 246 ps of overshoot. At slow the transistor loop settled in 800 ns against the model's 1120 ns, with 107 against 148 ps of overshoot, and at fast in 920 against 1300 ns, with 147 against 229 ps, so ``model_settling`` and ``model_overshoot`` are missed there by 40 to 56%. At both corners the lock point sits high in its band, near 410 MHz/V. The fitted regulator gain shape there has its time constant at the fit's 2 ns floor, with a share of 0.000 at slow and 0.899 at fast, and it is the first suspect. Not mended.

Regulator reference copied before it had settled
   The step run and the loop started their regulators with the reference divider and its filter (``tap`` and ``vref``) held at the values of a run in which they had not yet settled. The ring then drifted while they settled, by -1.0 MHz over the 200 ns before the step at fast and +0.4 MHz at slow, and the transistor loop carried the rest of that drift as a disturbance that the model does not have. Replayed on the model with a drift of -0.4 MHz that eased off over 150 ns, the saved fast run's error followed the transistor loop's within about 50 ps from start to overshoot, at 150 against 147 ps. Both nodes are now left to the operating point, which sets them from iref, and the ring drifts by under 0.1 MHz over the hold before the step once its first 40 ns are past. With this, ``make loop-settle`` gave 340 ns and 91 ps at slow and 1060 ns and 193 ps at fast on the transistors, against 1160 ns and 148 ps and 1300 ns and 229 ps on the model as it stood, so both rows were still missed, by 241% and 64% at slow and by 23% and 19% at fast.

Pump charge into a moving tune
   Cycle by cycle, the transistor pump put 14.3 uA x error into C1 during the saved slow run's pull-in, where the model put its DC 21 uA. Run on its own into the filter and tunebuf at the lock tune, it gave 72% of its DC charge on 2 ns up pulses and 90% on down pulses at slow, 79% and 91% at fast and 91% and 89% at typical, and -2.1 fC a cycle at zero error at slow, which the loop balances only with the feedback edge about 120 ps late. Held at a fixed tune, the same pump gave at least 95% of its DC charge. The switch's own node follows tune during a pulse, and its charge is lost once the switch opens. The model's pump now carries that node (``cup``, ``cdn``) and the net current while both switches are closed (``ioverlap``), fitted from a pump charge run beside the gain-shape run. The model's reference edges also reached its detector up to 40 ps late, by an amount that crept with the ring's phase, and its feedback edges by up to 7 ps, which put steps of up to 40 ps into the error near the 100 ps band. The reference source now has a time point at the bridge's threshold and the ring steps 1000 times a cycle near its edge. On the same fits the loop bench's model then gave 320 ns and 80 ps at slow (5.9% and 12.1% from the transistor runs above) and 1240 ns and 221 ps at fast (17.0% and 14.5%). A direct run at typical with the final model gave 1720 ns and 307 ps on the transistors against 1700 ns and 261 ps (1.2% and 14.9%), so both rows are met at every corner.

Cold starts crept in 10 ps steps behind the pump's charge term
   Once the pump model carried the closed switches' nodes as a capacitance on out, times its up and down levels and ddt(V(out)), cold starts in a CI run on a clean clone crept in steps of about 10 ps for 10 to 30 ns at a time during lock qualification, even though the cold-start decks set both capacitances to zero. Single starts took 150 to 650 s instead of about 65 s, and the model bench at typ ran past its 30 minutes. The start at N = 8 at slow, run by hand, locked at 80.09 us in 87 s with the old pump model and with the term left out where both capacitances are zero, and had reached only 54 us after 100 s with the term in. The term is now left out where both capacitances are zero. Leaving the slave ring out of the cold starts had moved where the creeping struck, so the slave is back, at 4 steps a cycle and 10 near its edge, as in the runs before.

Closed loop
-----------

Start from zero discharged the loop filter
   A first start with ``uic`` set tune by ``.ic``, but a cap_cmim has an inner node behind its series resistance, which started at zero, so C1 and C2 pulled tune to ground within 50 ns while the bias was still starting. The loop run now starts from an operating point.

No operating point for the whole loop
   Newton's method, gmin stepping and source stepping all failed on the whole loop, and ngspice fell back on a transient operating point that took minutes and dropped the start values. The divider's dynamic nodes float at DC. Setting the divider's start state as the divider bench does lets dynamic gmin stepping converge in seconds.

Pump inputs left unconnected
   The master's netlist kept placeholder names at the pump's switch inputs until the ring's gain sign was known, so the pump's switches floated and the loop ran open for a whole run. The pump now takes up, upb, dn and dnb from the detector directly, since the ring's gain is positive.

Detector started in the wrong state
   With the reference held low until the start, feedback edges had already set the detector's down flag, so the first reference edge paired with the previous feedback edge and the loop saw the feedback 18 ns early instead of 2 ns late. The reference now runs from the start of the run and the pump is enabled just before the edge that starts the measurement.

Detector flags set at the operating point
   The detector's flip-flops hold either state at DC through their keepers, and at the slow corner the operating point came out with the down flag set. The first reference edge then only cleared it and the loop again saw the feedback 18 ns early, pumping down for the whole first cycles. The bench now clears both flags in its start state, as it sets the divider's.

Feedback edge before the first reference edge
   At the fast corner the divider, started with its flag set, gave its first edge at 1 ns, before the reference grid's first edge, so the down flag was set again and the loop slipped a cycle before it locked. The bench's settling time also failed on that slip, because the phase error script rightly refuses a reference edge with no feedback partner. The divider now starts at a count of 5 with its flag low, and the settling time counts a slip as unsettled.

Regulator start moved the ring 6%
   With the regulator's output held at 0.85 V for the operating point while the ring sat at its DC point, the pass gate started far from its running value, and the ring ran 6% fast and took over a microsecond to come back. A short run of ring, regulator and bias gives the running pass gate and amplifier node, from which the loop's regulators start.

No operating point at fast with the regulators held
   At the fast corner, Newton's method found no operating point with each regulator's output, pass gate and amplifier node all held at their running values, and the transient operating point failed with a time step too small. The bench now tries the held start first and, where it fails, holds only the outputs and gives the pass gate and amplifier node as a guess.

Wave file written beside the project
   ngspice writes ``wrdata`` files relative to its working folder, which is the project's root under signoff. The bench gives the run folder's full path.

Settling run over 30 minutes a corner
   On the second cut the whole loop takes about 1.3 s of CPU for each ns at typical on a shared machine, 57 time points a ring cycle. The model settles to within 100 ps only after 1.9 us, so the bench bounds the run at 110 reference cycles, which reached 2.21 of 2.27 us in 60 minutes at typical before the time-out stopped it. This is over the 30 minutes a corner that the specification allows for the direct form. The bench now runs the two-run form by default (settling on the model, ten reference cycles on transistors from lock), and the direct form is kept as ``make loop-settle``. With 150 minutes allowed it completed at typical in 50 minutes (Loop model and closed loop, Direct settling run).

Ring off its table in the whole loop
   The first run of ten cycles from lock at typical started the tune at the table's lock point (band 1, 0.3596 V), where the master ring of the whole loop ran at 492.4 MHz, 1.5% slow. The feedback edge then fell behind by about 230 ps a cycle, and the phase error grew from 144 ps to 2310 ps over the ten cycles (frequency error 1.16%) while the tune rose 14 mV, too slowly to catch it. The bench now corrects the start tune from short open-loop runs of the whole loop, at most two corrections, until the master ring is within 0.05% of 500 MHz.

Loop started before the rings settled
   To shorten the open-loop probes and the lock run, the loop was started at the first feedback edge, 9 ns in, with the probe's frequency taken from 1 ns on. At slow the master ring starts 1% fast and settles over about 40 ns, so the probe read +0.03% while the ring then ran about 0.2% slow. The phase error grew from 147 ps to 409 ps over the ten cycles, the frequency error was 0.133%, and the tenth error lay above the first, so the sign check failed once. The ring's own tune behind the tune filter falls by 8 mV over those 40 ns while vreg holds, and an initial condition on that node at its running value changed nothing after the first cycle. The loop starts again at the third feedback edge, near 49 ns, the probe stops just after it, and its frequency is taken over its last 28 ns.

Correction sign at slow within the loop's own offset
   With KTRIM 2200 (trim 23 at slow) the check on the correction's sign failed at slow in both forms of the start that were run. With the start frequency taken from 10 ns on (0.015% slow in the ten cycles' window by then), the tune rose 0.71 mV but the phase error grew from 145 ps to 150 ps. With the start frequency taken next to the loop's start and held within 0.02% (0.010% slow), the error fell from 145 ps to 74 ps but the tune over the tenth cycle lay 0.008 mV below its start. In that run the tune rose 0.17 mV in the first cycle and then fell about 0.012 mV a cycle while the phase error was still 75 to 140 ps late, so with the pump enabled the tune loses about 3.4 fC a cycle (0.17 uA) at slow, which the pump's measured mismatch over its reset overlap (about 0.3 fC) does not explain. The tune stays flat while the pump is disabled. At about 21 uA of pump current that charge takes about 160 ps of static phase error to balance, so a start 200 ps late at the reference lies barely beyond the loop's own offset at slow, and which half of the check fails depends on the start frequency. The waveform of the second run shows the cause of the tune half: the tune just before each reference edge, where C2 has settled onto C1, rose 0.17 mV at the first correction and stayed 0.05 mV above its start after ten cycles, while the mean over the tenth cycle also held R1's drop during that cycle's pulse, which at 74 ps lay below the loop's own offset and pulled the mean down. The check now takes the tune in the quiet nanosecond before the reference edge that ends the ten cycles, so it judges the correction stored in the filter. A start 300 ps late was also tried and passed the check at slow, but the frequency over the ten cycles then moved by 0.1045% at typ, beyond the 0.1% of the lock rows, so the start stays 200 ps late. With the settled tune the check passes at every corner (tune 0.17 mV up at typ and 0.05 mV at slow).

CI over 30 minutes after reordering the model and loop runs
   The model bench now starts its gain-shape run beside the ramps of bands 4 to 7, runs its cold starts and N steps in one batch, leaves the slave out of the cold starts and takes idle cores beyond its two processes. The loop bench ramps bands 0 to 3 only and runs the model's settling beside the first open-loop run. No figure moved at any corner. Replayed on the deck times of the 46-minute CI run, CI would take about 38 minutes, because the spec group is bound by its 11,400 CPU seconds, which the new order does not reduce, and because the faults' rerun of the model bench still waits for the gain-shape run (130 s) and the cold starts (50 to 100 s) at each corner. The slave was later put back into the cold starts (Cold starts crept in 10 ps steps behind the pump's charge term, under Model).

Control logic
-------------

Reference taken as lost while the loop was locked
   In d_cosim the reference-loss detector fired about 27 us into acquisition, although the detector's up and dn pulses showed the loop locked. The reference came into the logic through a bridge whose in_low and in_high differ, which puts out an unknown level for a time step at each edge, and Icarus takes 0 to x and x to 1 as two rising edges. The halved reference then toggled twice in some cycles. The bridges into the logic now have a single threshold.

Pump cut judged at the falling feedback edge
   The divider's output is high for one ring cycle, not half its period, so the falling feedback edge comes one ring cycle after the aligned edge (2 to 4 ns). A down pulse still high there cuts the pump, which is earlier than a quarter of the reference period. An up pulse is judged at the falling reference edge, half a period after it starts, because the logic has no clock that marks a quarter period.

Reference taken as lost at release
   With KTRIM 2200 the model's cold start at N = 6 at slow never locked. 73 ns after the release the reference-loss detector fired, the sequencer recovered and recalibrated, and the second acquisition came too late for the run. The halved reference is sampled at the falling feedback edge, one ring cycle after the rising one. At release the feedback lagged the reference by 17 ns, so that sampling edge sat within 0.1 ns of a reference edge, and as the pump pulled the phase back it crossed the reference edge twice and two consecutive sample pairs came out equal. The watch is now armed at the start of the first lock window, 128 reference cycles after the release, when the phase is caught. Every N then locks from reset at every corner.

Reset test left the divider's N unknown
   With reset held low from time zero and no feedback clock, the flip-flops of the feedback domain saw no reset edge in Icarus and kept x. The test now asserts reset from an unknown level, as a power-on reset does, and the asynchronous reset then clears every flip-flop without a clock.

Tile clock gate
---------------

Late output edge when clk_en changed at a rising edge
   The first gate closed its latch on the rising edge of in and opened its NAND on the same edge. With clk_en arriving through 150 fF of wire and 1 kOhm, a change that reached the latch as it closed left d midway, and the latch resolved about 200 ps late at slow, so the tile clock carried a high pulse of 0.81 of the ring's high time. The NAND now takes in through eight inverters, the latch is closed while in or its delayed copy is high, clk_en is buffered by two inverters, and the feedback pass gate is as strong as the input gate. A sweep of 120 changes stepped by 23 ps through the clock period then delays every output edge by the same amount to within 3 ps at slow.

Charge pump and detector
------------------------

Enable switch in series with the output
   The first pump had a PMOS and an NMOS enable switch in series with its output switches. At the low end of the tune window the PMOS enable switch had only the output voltage as gate drive, so the node between the two switches drifted while the pump idled and had to be charged again by every up pulse. The up current then rose over several nanoseconds, and with icp from the bias block the mismatch at trim 10 and 0.30 V was 8.1% at typical. en now gates the switch drives through a NAND and a NOR on each side, so a single switch stands between each current source and out, and the same case gives 2.9%.

Dummy node slow to recover
   With a fixed amplifier tail of 3 units and half a unit of tail for each trim unit, the amplifier could not supply a whole pump current, and the dummy node took about 100 ns to come back after a long pulse. The charge of a pulse then depended on the pulses before it, and the mismatch read from the offset sweep was 6.1% at trim 10 and 0.30 V at typical and 8.1% at trim 47 and 0.30 V at slow. The fixed tails are 12 units now, each trim unit adds a whole unit to both tails, and the dummy capacitor is 2 pF. A 5 pF dummy brought trim 47 at slow to 2.4% but raised trim 8 to 7.1%, because the amplifier then recovered too slowly at low trims.

Reset pulse at slow on the row's edge
   With the gated pump switches the reset pulse read 302 ps at slow against the row's 300 ps, while fast gave 157 ps. The gates of the reset loop alone move by a factor of 1.9 from fast to slow, nearly the whole of the row's window of 2. The reset inverter now drives the reset gates through a 2 kOhm rppd, and the reset NAND, the reset pull-downs and the y pull-ups are larger, so that the gates set less of the delay. The lock deck then gave 161 ps at fast and 289 ps at slow.

Held detector in a DC sweep
   A DC sweep of the output with the detector held in one state by ``.nodeset`` needed gmin stepping at every point, and some points landed on other solutions with idle currents of up to 30 uA. The pump bench takes the currents from the charge against phase offset in transients instead.

Pump currents that moved with the time step
   The gain runs took the up and dn currents from the charge of a cycle against phase offset in trap runs with 100 ps steps. Trap rings on the current of the source that holds out, and the switching charge then came out differently at each offset. At typical, trim 8 and 0.80 V, the mismatch read 3.30% with 100 ps steps and 1.14% with 20 ps steps. The gain runs now use gear with trtol=3, which reads 0.15% there and 1.02% at 0.30 V, where 20 ps trap steps give 0.85%. Gear with its default trtol read the net charge of an aligned cycle 0.34 fC more negative than 5 ps trap steps, so the tighter trtol is needed there too.

Loop filter
-----------

First filter left no room for the lags
   R1 12 kOhm, C1 40 pF and C2 2 pF were sized without the lags of the tune buffer, its filter, the detector and the regulator, and left about 45 degrees at typical and 41 at the top of the trimmed spread. The filter is now R1 9.5 kOhm, C1 100 pF and C2 0.5 pF, sized by the linear loop with those lags, with KTRIM 1800.

Bench run time
--------------

Pump gain runs with one cycle at each offset
   Measuring the first cycle after each change of offset, instead of the second of a group of two, took the gain runs from 177 to 97 ns. At typical, trim 23 and 0.55 V the up current fell from 23.625 to 23.396 uA, about 1%, because the pump's inner nodes carry the previous cycle's offset into the next one. The groups of two stay.

Pump gain runs without the aligned cycle
   Leaving out the aligned cycle that opens each gain run, wherever the net charge at lock is not read, saved 20 of the 177 ns. The mismatch then read up to 0.4 points lower at typical (1.03% against 1.43% at trim 10 and 0.30 V), as large as the change from halving the time step (3.05% to 2.83% at trim 23 and 0.55 V). A shift that large in figures that have a row is a changed bench, so every gain run keeps its aligned cycle. The gain runs now end each iref in the regulator's reference divider instead of a whole regulator, which gives the same charges to six digits.

Ring frequency from the first cycles after the start
   Timing cycles 1 to 4 instead of 2 to 5 read every band 0.03 to 0.46% slower at typical (0.30 and 0.80 V), more than the 0.1 to 0.2% by which cycles 3 to 5 still differ from cycles 2 to 5. The ring bench keeps two cycles for the start.

Coarser steps in the frequency searches
   40 ps steps in the regulator bench's search runs read band 1 at 0.55 V at 500.67 MHz instead of 502.38 MHz, a shift of 0.34% that moves the lock point. The search runs keep 20 ps. Ending the same run at 30 ns instead of 45 ns gave the same edges and saved 28% of its time, but a fixed 30 ns gives band 2 too few edges, so the runs keep 45 ns.

Coarser steps for the tile buffer edges
   At 5 ps instead of 2 ps the tile buffer's rise and fall times moved by 0.3 ps and its power by 1.3%. At 3 ps the power moved by 0.4%, twice the difference between 2 ps and 1 ps. The edge run keeps 2 ps.

Divider runs of all six N in one deck
   The divider bench ran every N in one deck, so each run lasted as long as N 10 needed, and at 500 MHz a deck of six dividers took 7.7 times as long as a deck of one. The bisection also ran all six N at frequencies where the level shifter no longer toggled. Each N now runs in its own deck, which ends one cycle after its third output edge, and the search walks down the list of frequencies and stops a step at its first N that fails. A failing step then costs one short run of N 5, and only the step that passes runs all six. The bench went from 292 to 115 and 137 s at typical (two runs), 277 to 115 s at slow and 318 to 128 s at fast, with fmax_mhz unchanged and every ratio within 0.001 of its old figure. The divider's power moved from 51.29 to 52.24 uW at slow and from 65.44 to 66.31 uW at fast, because N 10 alone runs on coarser steps than the deck of six. Runs with 10 ps steps give 51.84 and 64.98 uW, so both the old and the new figure are within about 2% of it.

Pump gain runs with a looser trtol
   Gear with trtol=5 instead of 3 took a further 12% off the steps of a gain run, but moved the mismatch by up to 0.43 points at typical (1.64% to 2.06% at trim 58 and 0.30 V) and the net charge of the aligned cycle at 0.80 V from -3.68 to -3.85 fC. The gain runs keep trtol=3.

Pump gain runs with a 2 ns step limit
   A step limit of 2 ns instead of 1 ns saved only 4% of the steps, because a gain run spends most of its steps at the edges, and moved the mismatch by up to 0.18 points (1.65% to 1.81% at trim 58 and 0.30 V). The limit stays 1 ns.

Inputs falling just after the later rising edge
   With both detector inputs falling 1 ns after the later rising edge, where the steps are already short, a gain run took 2% fewer steps, but the mismatch at trim 10 and 0.30 V moved from 1.45% to 1.14% at typical, because falling edges that close to the reset couple into the pump's charge.

Feedback falling with the reference
   The feedback pulse was 10 ns wide, so its falling edge came 2 or 6 ns before or after the reference's, by offset, and each cycle had two falling edges to step through. Both inputs now fall together 10 ns after the reference rises, which takes 12% of the steps off a gain run. At typical and fast no up or dn current moved by more than 0.03% and no mismatch by more than 0.03 points. At slow the currents moved by up to 0.4% and the mismatch by up to 0.57 points (4.24% to 4.81% at trim 48 and 0.30 V), and the largest mismatch went from 4.52% to 4.87%. A hand run at slow, trim 48 and 0.30 V shows that the charges there depend on where the falling edges sit. With the old pulses the mismatch reads 4.24%, with the reference falling with the old feedback pulse 4.62%, and with both falling 10 ns after the reference 4.81%. Moving the charge windows by 1 ns changes none of these by more than 0.02 points. Since the detector acts on rising edges, the bench now gives every cycle the same falling edges, whatever its offset.

Detector inputs without breakpoints
   Behavioural sources with logistic edges of 100 ps, which set no breakpoints, took 90% more Newton iterations in a gain run (314 rejected steps) and read a mismatch of 0.38% against 3.08% at trim 23 and 0.55 V. The inputs stay piecewise linear.

Start values for the pump's operating point
   ``.nodeset`` values for every node, taken from the operating point of another gain run, still left the operating point to gmin stepping (269 iterations against 314). The pump decks now skip the plain Newton start (``noopiter``), which takes the operating point of a gain run from 314 to 162 iterations with the same charges to six digits.

Pump gain runs bound by their cycles
   Every point of trim and out keeps its aligned cycle and four groups of two cycles, 177 ns in all, because one cycle at each offset, no aligned cycle, a looser trtol, a 2 ns step limit and earlier falling edges each moved the mismatch by 0.18 to 1.6 points (entries above). The cuts that were kept are the falling edges together, one ngspice process for the 21 points, the plain Newton start skipped, regulator dividers in the enable runs and 50 ns steps in the preset's hold. They take the Newton iterations of a gain point from 5078 to 4338, of an enable run from 1484 to 1252 and of the preset run from 2165 to 1313, and save 20 reads of the netlist and models. Back to back at typical the bench took 357 s before and 227 s after. The same gain deck run three times in a row on the same machine took 8.8 to 12.3 s, so the time of one run can be off by a sixth either way.

Pump charge run at coarser steps
   The pump charge run held trap to 20 ps steps for its 310 ns and took about 126 s of CPU at every corner. Against trap at 10 ps (typical, trim 18, 0.371 V) trap at 20 ps read every cycle's charge within 0.3% and the aligned cycle's within 0.03 fC. With the largest step raised to 100 ps trap read the aligned cycle 0.6 fC off, and at 50 ps it read the 0.5 ns errors 7 to 8% off, so trap rings here at any step that saves time. Gear with trtol=3 and steps of up to 200 ps read the 0.5 ns errors up to 2.6% off. Gear with trtol=1 and steps of up to 200 ps read every charge within 0.8% and the aligned cycle within 0.06 fC of trap at 10 ps, in 35 to 51 s, and the charge run now uses it. Against the last CI run's trap figures it moved the up and dn shares by at most 0.33 points, the switch nodes by at most 3% and the current while both switches are closed by -0.18 uA at typical, -0.04 uA at slow and +0.11 uA at fast. A charge run of two cycles at each error instead of three would have saved a third, but its second cycles differ from the third by up to 0.9% at slow.

Band choice from the ramps
   The loop bench ramped bands 0 to 3 only to pick the lock band, about 130 s of CPU at typical beyond the lock band's own ramp, and both benches ran the ring of band 1 for 200 ns to settle the regulator. Each bench now runs every band from 0 to 3 at 0.55 V for 50 ns from its latched start and reads its frequency over the last 20 ns, which is what calibration counts at the middle tap, and the loop bench ramps the lock band alone. Band 1's run gives the regulator's start state. The ring settles within 30 ns of the latched start (568.5 MHz from 30 ns on at typical in the 200 ns run), and vreg lies 0.1 mV above its value at 200 ns. At typical the bands read 732.0, 568.7, 433.2 and 365.7 MHz, against 734.5, 569.7, 431.4 and 363.8 MHz read from the ramps, and band 1 stays the pick, nearer 500 MHz than band 2 by 1.4%. Slow and fast keep bands 1 and 3.

Shorter gain-shape run
   The gain-shape run held 200 ns before its step and ran 300 ns after it. A hold of 80 ns, with the frequency before the step read from 20 to 70 ns, was tried first. At fast the ring of the step band was still 0.06% fast until 40 ns (501.4 against 500.95 MHz), so the start tune of the loop bench came out 0.6 mV low and its first run of the whole loop had to be corrected, which cost more than the hold saved. The ring settles within 50 ns at every corner, so the hold is now 120 ns and the frequency before the step is read from 60 to 110 ns, a window as long as before. Ending the run 200 ns after the step was tried too. At typical the fit then gave a share of 0.37 with the time constant at its 2 ns floor, against 0.10 from the same run carried on to 300 ns, which moved band 1's table by up to 0.4%, Kvco at the lock point from 314.6 to 309.9 MHz/V and the highest bandwidth of the model bench from 2.656 to 2.748 MHz. The last CI run's data shows the same trend (0, 0.14 and 0.38 at 300, 200 and 150 ns), so the run after the step keeps its 300 ns. With the 120 ns hold and 300 ns after the step, slow gave the CI run's fit again (413 MHz/V, share 0 at 2 ns) and fast 450 against 448 MHz/V. At typical the fit found 91% at once and the rest with 23 ns instead of none at once with 2 ns, another shape of about the same lag for a ramp, since a ring that follows its tune within a cycle or two fits both about equally. The typical tables moved by up to 0.4% against the CI run (lowered at 0.30 V, raised at 0.80 V), the lock tune of band 1 from 0.3594 to 0.3649 V and its Kvco from 318.2 to 316.9 MHz/V, and the model bench gave 1.166 to 2.671 MHz and 64.9 degrees against 1.185 to 2.656 MHz and 65.0 degrees.

Faster ramps
   A ramp of 60 ns instead of 90 ns (band 1 at typical, hand run) read the table within 0.26% of the 90 ns ramp with the same gain shape and cost 28 s instead of 33 to 45 s. The tune path's lag read from it fell from 16.29 to 15.58 ns, because the window from 0.3 to 0.9 of the ramp then opens 18 ns after the ramp starts, about one lag constant, before the tune path follows the ramp at its full lag. The ramps keep 90 ns.

Open-loop probe run before the closed loop
   The loop bench ran the whole loop open for 56 ns to read the master ring's frequency and feedback phase, and then ran it again from zero for 250 ns with the reference and the pump's enable placed from that probe, so the first 48 ns were run twice (97 s of CPU at typical). The loop now runs once, in ngspice's pipe mode, and pauses twice. At 32 ns one reference edge clears the down flag that the feedback edges have set with the reference off. Just before the enable the frequency is read, and either the start tune is corrected and the run started again, or the reference is set so that its edge leads the next feedback edge by the start error, the enable is set 0.5 ns before that edge, and the run goes on. The next feedback edge is placed from the last one and the ring clock's edges, about one ring cycle ahead of the pause. At typical the pump was enabled at 48.630 ns against 48.623 ns from the probe.

Probe frequency read through the divider's pattern
   The master ring's cycle lengths repeat a pattern of about 4 ps every ten cycles, one divider period, since the divider loads the ring's clock differently in each of its states. The probe read its frequency over the 14 cycles from 28 to 56 ns, which takes in part of that pattern. On the last CI run's slow probes the same runs read -0.062% and -0.003% over that window and -0.034% and +0.028% over the last ten cycles, so the transistor loop started 0.028% fast, beyond the 0.02% tolerance that the correction aims at, and the phase error fell from 144 to 104 ps over the ten cycles partly because of it. A window of 28 ns to the pause, 10 ns shorter, read -0.002% where the last ten cycles read -0.012%, and at slow the ten cycles then held the error at 151 to 153 ps, so the correction sign check failed once. The frequency is now read over the last ten ring cycles before the pause. At slow the start then lay 0.001% off, the error fell from 153 to 140 ps with tune 0.25 mV up, and the mean error was 151.5 ps against the stretch row's 150 ps (125.3 ps in the CI run). At slow the loop's own offset holds the error near 150 ps (see Correction sign at slow within the loop's own offset, under Closed loop), so the sign check there passes by 13 ps.

Looser time step in the tile run
   The three-tile run is held by the truncation error at the ring, level shifter and tile buffer edges rather than by its 40 ps step. At 80 ps it took 4309 time points against 4406 and only 9% less time, and with trtol 14 instead of 7 it needed 19% fewer iterations. Both moved tile 1's ground shift at typ further than it moves between windows of the same run (+0.001% and -0.090% against -0.027%), so the tile run keeps 40 ps and the default trtol.

Ring runs ended by an edge counter
   An XSPICE counter behind a bridge on the ring's clock, with ``stop when`` on its output, ended a ring run after its fifteenth edge and saved a quarter of the run, but the bridge's events changed the time points and moved band 1 at 0.60 V by 0.04%. The ring runs of the tune and regulator benches instead end at a time bounded by the frequencies of the runs before them, which leaves their time points and figures as they were.

Tile buffer edges from the third cycle
   The tile buffer's edges are the same from its first cycle on: a 2 ps run at typ gave rise times of 51.81 to 51.85 ps and fall times of 47.00 to 47.03 ps over the first seven cycles. A run that timed the third edges and averaged the power over two cycles would have ended at four periods instead of eight, but its power read 314.2 uW against 316.4 uW. The averaging window starts and ends on the buffer's current peak, which weighs more in two cycles than in five. The edge run keeps the sixth edges and five cycles and now ends at seven periods, with the same figures.

Shorter tile run
   The gated tile's clk_en now toggles 26 times from 15 ns, with gaps of 2.2 to 2.6 ns, instead of 31 times from 20 ns with gaps of 2.2 to 4.2 ns, and the run ends 6 ns after the last toggle (84 ns against 130 ns). Every gap is still longer than a clock period at every corner, and the toggles now step through the clock's phase, so the largest phase gap between toggles is 0.09 to 0.12 of a period at the three corners' ring periods, against 0.10 to 0.17 before (0.17 to 0.25 against 0.15 to 0.33 for each direction alone). The ring frequencies are read from 35 ns instead of 50 ns. The ground shift read 0.0261, 0.2944 and 0.1126% at typ, slow and fast, against 0.0271, 0.2943 and 0.1121%, inside the 0.01 to 0.03% by which it moves between windows of one run. The gated clock's shortest pulse read 0.976, 0.978 and 0.973 of the ring's against 0.985, 0.983 and 0.969, and the tile's power moved by at most 0.3%. The tile run took 111, 108 and 163 s against 210, 171 and 243 s.

Fewer cosimulation steps in the logic bench
   The logic bench's two d_cosim runs took 205 of its 303 CPU-s at typ. They last as long as the sequencer needs: lock comes 80 us after a cold start and 47.5 us after a forced band, because lock qualification counts two windows of 1024 reference cycles. A profile of 4 us of the reference-stop run put 64% of its time in the exchange between ngspice and the Icarus thread (kernel, libgomp and libc), 3% in Icarus and 2% in the models, so the time follows the number of time points, which the rings' step bounds set. Ten microseconds of that run took 64909 points with 10 steps a cycle (40 near the master's rising edge) and 43766 with 5 steps on both rings. At 5 steps a bridge can see an edge up to a fifth of a cycle late, so ten cycles can read 2% fast, the whole margin of the check that no ring runs above 510 MHz with clk_en high at N = 10 (504.7 MHz at typ). With 7 steps on both rings the same span took 62865 points, and a whole bench run took 344 CPU-s against 303 s with every check passed, a difference inside the spread of the machine's load. Holding the script's wait for lock, which polls every nanosecond, back until 5 us before the lock left the time points unchanged. The logic bench was left as it was.

Regulator step and ripple runs
   The step and ripple runs are held by the ring's edges rather than by their 40 ps step. At 80 ps with the default trtol the step run needed 62828 Newton iterations against 55832, because a quarter of its steps were then rejected. With trtol 14 as well it needed 38336, and the ripple run 23871 against 34025 with the rejection within 0.2 dB. The impedance at 10 MHz, however, then followed where the step fell in the ring's cycle: 6.01 Ohm with the step at 30 ns and 5.65 Ohm at 40 ns at typ, and 3.79 and 3.50 Ohm at fast, against 5.82 to 5.86 Ohm at 40 ps for steps at 30, 40 and 60 ns. The step run therefore keeps 40 ps and trtol 7 and is shortened instead. The step comes at 40 ns, the levels before it are read over 20 to 40 ns, and the span is 200 ns instead of 400 ns. Reading the levels over 10 to 30 ns put the regulator's own current 2% low at typ and its power 7% low at slow, because the supply current still settles then. Over 200 ns a 40 ps run at typ read 4.78, 4.87 and 5.87 Ohm at 0.1, 1 and 10 MHz against 4.53, 4.90 and 5.83 Ohm over 400 ns. The 0.1 MHz figure reads higher because the span holds less of the reference's recovery from the step's kick, while the 10 MHz figure, which sets the row, stays within 1.4%. The bench now reads 4.78, 4.87 and 5.87 Ohm at typ, 8.73, 8.82 and 10.17 Ohm at slow and 2.95, 3.04 and 3.77 Ohm at fast, against 4.55, 4.91 and 5.85, 8.35, 8.83 and 10.12, and 2.78, 3.05 and 3.72 Ohm, and the regulator's power reads 2.6% lower at slow, where its supply current settles more slowly after the start. The ripple run takes 80 ps and trtol 14, and its window starts at 60 ns instead of 80 ns, which alone moved the rejection by 0.05 dB at typ. Together they moved the rejection by at most 0.19 dB at the three corners. Tones from 10 ns with the window from 50 ns moved the 20 MHz rejection by 0.6 dB and were taken back.

Ring bench's two run slots waited for each other
   The ring bench started each deck as ``sh -c "cd DIR && exec ngspice ..."``. With ``exec``, ngspice's own redirection closed the runner's pipe as the run started, so the runner saw the end of file at once, and its blocking close then held the event loop until that run ended. A slot freed by the other run stayed idle meanwhile, and each printed deck time included the wait (in a run at typ, tune0p425 was printed at 42.6 s although its log was complete after 33.6 s). sh now stays as ngspice's parent and holds the pipe until the run ends. This saves wall time only.

Ring bench took about 260 CPU-s at typ
   At typ the bench took 254 and 269 CPU-s in two runs on this machine, 64% of it in the five sweeps. Each point ran for about 5.8 periods and timed cycles 2 to 5, at about 4.5 Newton iterations a time point. Five cuts were made. Each point now times cycles 2 to 4, which took the iterations of the 0.30 V and 0.80 V sweeps from 17736 to 14358 and from 11841 to 9567 (counted with ``rusage``). Every deck runs with reltol 2e-3 and trtol 10, which took them on to 10184 and 8267 (reltol alone gave 10773 and 8561). The drift points at -40 and 125 C take the 27 C start values of their tune, so the two runs that only found start values at those temperatures are gone. At 125 C the 27 C values serve better than that run's own, which still left about 400 iterations a point, and at -40 C neither helps. The latched starts run for 20 ns and are judged over 10 to 20 ns, and only a start still latched then runs the whole 40 ns (band 7 at 0.80 V at slow did, and left the latched state by 40 ns). The supply step runs at 50 steps a cycle instead of 65. The Newton iterations of a whole run fell from 104102 to 63969 at typ (39% less), from 87664 to 58674 at slow (33% less) and from 98531 to 57941 at fast (41% less). At slow the sweeps gain least from the tolerances, and band 7 at 0.80 V runs its latched start twice. Run one beside the other, two at a time, the old and new decks took 234 against 155 CPU-s at typ, 190 against 147 at slow and 224 against 142 at fast, but the same pairing of the new decks without trtol 10 had given 282 against 182 and 202 against 136, so CPU-s measured beside the other work on this machine scatter by about 8%. The two ring rows missed before read 494.4 MHz/V (ring_kvco at fast, 496.9 before) and 23.10% (ring_drift at typ, 23.04% before), where 0.3% on each of the drift's two frequencies stands for up to 0.6 points.
   Runs of ten cycles at 0.30 and 0.80 V showed what a point's frequency is good for. Cycles 2 to 5 read -0.6 to +0.6% off the speed of cycles 6 to 10, because vreg is still 1 to 2 mV off its running value, and at 50 steps a cycle single periods scatter by about 0.3%. Cycles 2 to 4 read within 0.2% of cycles 2 to 5, and with the two tolerances as well the frequencies moved by at most 0.3%, against an error of 0.25% that the old setting showed beside a run at reltol 1e-4. Over the three corners band frequencies moved by at most 0.3%, each band's gain from end to end and the largest gain inside 250 to 500 MHz by at most 0.6%, gain ratios by up to 3.2% (band 5 at slow, 2.076 to 2.009), the smallest gain inside 250 to 500 MHz by at most 0.3%, the gate share by at most 0.7% and the smallest overlap by up to 1.7%, all within that accuracy. The level shifter's power moved by +0.2, -1.1 and -3.4% at typ, slow and fast, because its current still settles after the start and two cycles weigh the earlier ones more, and the supply resistance by -2.1, -4.0 and -2.0%. No row holds either figure.

Tune step bench took about 200 CPU-s a corner
   The step run lasted 550 ns at 40 ps steps and took two thirds of the bench. Three or four search runs of 45 ns and the 80 ns start run took the rest. The search runs now last 12.5 periods of the slowest speed that the previous search allows, which leaves their edges as they were. The step run timed its settled ring 405 ns after the step. The clock written from that run shows the ring still gaining about 0.2 MHz/us then, the drift left from its start, while the ring's own tune node had settled to within 0.1% of its step by 150 ns at typ and 0.2% at slow. The settled window now starts 150 ns after the step, the run ends at 300 ns and the share 300 ns after the step is no longer printed. The regulator circuit's runs take reltol 2e-3. By hand the old 550 ns step run then took 111 against 141 CPU-s, all of its steps still at 40 ps. Run one beside the other, the decks of a typ run took 195 CPU-s as they were and 125 CPU-s as they are now (36% less). Whole bench runs took 114, 114 and 115 CPU-s at typ, slow and fast, against 193 to 203, 215 and 196 CPU-s for the old bench.
   The share 50 ns after the step moved from 0.957 to 0.975 at typ, 0.941 to 0.944 at slow and 0.974 to 0.984 at fast. Ten-cycle windows 130 to 150 ns into the old typ run read 513.07 to 513.20 MHz, so the share is good to about 0.02. Of the 0.018 at typ, reltol 2e-3 gave 0.010 in a run with the old windows, and the earlier settled window about 0.008, the start drift that the late window counted as part of the step. The gain at the step moved by -0.5, -0.6 and +0.5%.
   A settled ring timed in a run of its own at the stepped tune, 55 to 100 ns after its start like the window before the step, read 0.15 MHz lower than the step run's late window, which gave a share of 1.006 at typ against 0.98 for the ring's own tune node. Windows taken from two starts do not compare to the accuracy that the share needs, so that run was not kept.

Tune step windows misread by ngspice's measure
   The windows were timed with ``meas tran ... when v(clk)=0.6 rise=1 td=T``, which misplaces an edge between the first and second time points after td (Crossings, tune step bench). The bench now writes its clock and finds the rising edges with the measurement scripts' crossings, then takes whole cycles from the first edge at or after each window's start. With the old step time and steps, the run at fast_slow_passives read 535.497 MHz for the ten cycles after 140 ns, where ngspice's measure had given 524.8 MHz and the written waveform 535.50 MHz. The bench as it now stands gives a share of 0.986 there.

Cold starts spent their steps on corners and OpenMP regions
   A cold start at N = 8 at typical took about 300,000 time points to lock at 80.1 us, about 9 for each cycle of the master ring, of which only 5 or 6 came from the ring's own step bound. The pulse reference breaks the time step at the four corners of each cycle, and after each break ngspice cuts the next step to a tenth and doubles it back, so each reference edge cost about 11 points. The slave ring added a seventh of the CPU time and no figure. A profile put about a quarter of the rest in OpenMP, because ngspice opens a parallel region for every OSDI device type on every Newton iteration, even with one thread. The cold starts now leave the slave out, run the master at 4 steps a cycle near its edges too, write the reference ramps as a function of time with one break 1 ps after each crossing of the middle level, gate the pump's switch drives with cp_en before the bridge, and use SPICE elements with the same equations for the tune copy and the preset taps, which leaves three OSDI types. Run side by side with the old decks on the last CI fits at typical, the starts at N = 5, 8 and 10 took 27.0, 34.2 and 44.8 CPU-s against 58.4, 76.8 and 96.7, and every start locked 10 to 30 ps earlier than before, because the bridge now reads each reference edge 1 ps after its crossing instead of at the next corner of the ramp. The d_cosim bridge still wakes the logic's thread at every accepted step, which takes about a fifth of what is left.

Slave back out of the cold starts
   The slave went back into the cold starts when leaving it out moved where the pump's charge term made them creep in 10 ps steps (Cold starts crept in 10 ps steps behind the pump's charge term, under Model). That term is now left out where both capacitances are zero, as they are in the cold-start decks. Without the slave the six starts locked at typical, slow and fast within 30 ps of the times with it, and none crept.

Step landing at the ring's edge
   The ring model was given a step bound that lands a time point just past each rising edge, so that long cycle steps would not read an edge late. ngspice holds a device's step bound against the step that ended at the point as well as the next one, so a bound that shrinks toward an edge rejects the step that approached it. A start run to 42 us took 1.03 million Newton iterations against 0.59 million without the landing, and a reference source in Verilog-A with the same landing did no better. Neither was kept. Setting trtol back to 7 for the XSPICE devices moved no step, since truncation error bounds none of them.

N steps crept under the bypassed R1
   With R1 bypassed (the planted fault) the filter fit finds no series branch, and the pump's charge fit, which reads R1, then gives switch capacitances of 167 and 203 pF against 67 and 85 fF at typical. Trap rings on the pump's charge term at that size, and the N steps crept in femtosecond steps: the step from N = 6 to 7 had reached 1.14 of its 5.4 us after 200 CPU-s, where a healthy one takes about 10 s in all. The N-step decks now integrate with gear, which ran the same faulty step in 10.2 CPU-s. On the healthy loop gear kept the worst settling time at every corner (1.578, 1.702 and 1.894 us at typical, slow and fast) and took a fifth less CPU time. Three of the 30 settling times moved by one reference cycle: back from N = 10 to 9 at typical (1.112 to 1.092 us) and at fast (1.232 to 1.250 us), and up from N = 7 to 8 at slow (1.240 to 1.260 us). The fits themselves were not changed.

N steps with the Verilog-A tune copy
   The N-step decks come from the fit library's model deck, which still places the Verilog-A tune buffer and tune filter. Run by hand at typical with the SPICE elements in their place, the step from N = 5 to 6 took 8.3 CPU-s against 11.6 and settled in the same 1.578 and 1.575 us, with every tile edge within 6 ps. The model deck was not changed.

Cold starts bounded at 82 us
   Every healthy start locks between 79.8 and 80.2 us after reset, the time that the sequencer's counts take. A lock after a failed lock window comes at least 20.5 us later, so a start that misses 80.2 us could not have locked inside the old bound of 100 us either, and the bound is now 82 us. With R1 bypassed the starts at N = 7 and 9 locked at typical and those at N = 5, 6, 8 and 10 did not, where the last CI run locked N = 5 to 8 with the old decks. A loop without phase margin locks or not by the detail of its time steps, and the fault is caught by the phase margin (-5.3 degrees at typical), not by the cold starts.


Tune broadcast to 16 tiles
--------------------------

Sixteen unbuffered legs doubled the tune lag
   With the three-output cell's mirror repeated for 16 tiles, the OTA's output carried 18 mirror gates of 0.29 pF each, its crossover fell about four times, and the lag from a 10 mV tune step grew from 17.9 to at least 38.2 ns at a tile and from 15.6 to at least 36.1 ns at the master. The tunebuf now has 17 outputs behind a PMOS source follower (400/0.25 um, 160 to 220 uA) that drives the 18 gates, and the OTA's dominant pole sits on CC (36 x 36 um) with RZ (2 x 24 um) in series. The tune step bench reads 16.97 ns to the master ring and 19.15 ns to a tile at typ (lock tune 0.414 V), 18.68 and 21.25 ns at slow (0.626 V) and 12.59 and 14.28 ns at fast (0.559 V), with every output loaded. The same bench with the three-output cell and no other load reads 15.45 and 17.62 ns at typ, 19.41 and 21.98 ns at slow and 11.69 and 13.38 ns at fast. The follower's loop is slowest at the bottom of the window, where MP0's gm is lowest, so the new cell is 1.5 ns slower at typ's lock tune and 0.7 ns faster at slow's.

First follower loop rang at fast
   The first follower (100/0.25 um, 100 uA) with CC alone kept the resistor-set bias of the OTA, whose crossover moved 5.3 times from slow to fast (10.9 to 58 MHz at 0.55 V), and at fast the loop had -1 to -4 degrees of phase margin at 0.55 and 0.80 V. The follower's pole (about 110 MHz) and MP0's drain pole (about 125 MHz, RTB and RS against the drain junction) both sit just above crossover there. The OTA's bias is now a beta multiplier in weak inversion, so the pair's gm follows 1/R like RTB does, which cut the spread of the crossover to 2.2 times, and RZ puts a zero under the two poles. Loop gain broken at the follower's gate gives at least 46.5 degrees at every corner and tune (hand runs with 17 tune filters on the outputs).

Bias took a microsecond to start at slow
   The follower's current source was 60 units of the 4/2 um bias device, which put about 5 pF on pb, and at slow the beta multiplier then took about 1 us to come up after en. The source is now 30 devices of 4/0.5 um, and the start-up branch kicks MNB harder. In hand runs with 17 tune filters on the outputs, the master's output reaches 90% of its current 0.57 and 0.92 us after en at typ (0.80 and 0.30 V), 0.62 us at slow (0.80 V) and 0.45 and 0.72 us at fast.

Short wide outputs gave headroom but lost output resistance
   Outputs of 100/0.45 um (W/L 220) put them 0.03 V above their saturation voltage at slow and 0.80 V tune and cut the gate load to 3.9 pF, but their output resistance at mid-window fell by a third: the copy error read 4.9 mV at typ (0.675 V) and the ground shift 0.227% at typ (0.75 V) against 0.208% with the 56/0.8 um devices. The outputs went back to 56/0.8 um.

Copy error of 7.7 mV at slow
   Behind the follower the OTA's output sits about 0.1 V below a1 at slow, where the first cut's output sat well above it, so the amplifier's offset turned from +1.4 to -1.5 mV at 0.80 V tune and the copy error at slow read 7.74 mV. MNM1 and MNM2 are now 3.5 um wide, which brings a1 down to amp, and RS is 0.19 of RTB instead of 0.18. The worst copy errors now read 2.90, 4.01 and 3.52 mV at typ, slow and fast.

Output mirror margin out of reach at slow
   At slow and 0.80 V tune each output drives its tunefilt at 0.947 V, the ring's tune with the filter's 0.15 V lift from vreg, which leaves 0.19 V below the 1.14 V supply, and the model's saturation voltage at 125 C does not fall below 0.14 V even deep in weak inversion (0.194 V at 56/0.8 um, 0.156 V at 224/0.8 um, 0.142 V at 896/0.8 um, hand operating points at 50 uA). The margin is therefore at most about 0.05 V there. Three versions were measured: 56/0.8 um reads -0.012 V at slow and 0.079 V at typ, 100/0.45 um 0.03 V at slow and 0.111 V at typ (kept out for its output resistance, above), and 112/1 um 0.014 V at slow (hand operating point). Only a lower output node, that is a smaller lift in the tune filter or a lower top of the window, gives 0.1 V at slow.

Ground offset read below the run's error at 40 ps
   The tiles' run took 40 ps steps, at which the tiles off the master's ground read about 0.04% fast against tile 0, so the shifts came out -0.032% and +0.073% at typ (0.35 V tune). Hand runs of the same deck gave -0.100 and +0.096% at 20 ps, -0.102 and +0.100% at 10 ps, -0.104 and +0.097% at 5 ps, and -0.098 and +0.089% at 40 ps with reltol 1e-4, so the error comes from the relative tolerance, which nodes 10 mV off ground meet more loosely than nodes at ground. A fourth tile on the master's ground, started half a cycle apart, agreed with tile 0 within 0.003% at every one of these steps, 40 ps included, so it cannot show this error. The sum of the two shifts can: 0.041% at 40 ps against 0.002 to 0.007% at the finer steps at typ. At slow the sum reads 0.040% at 20 ps and 0.044% with reltol 1e-4 (0.55 V, band 3), the curvature of the iref path, so it stands as a figure and not as a row. The runs take 20 ps steps.

Identical tiles disagreed by 0.024% while settling
   The tiles start from their .ic state, and their regulators take about 40 ns to settle, so a tile's period still moves by 1.8% over the first 30 ns. Counted edge by edge over one window, the tile started half a cycle late read 0.024% off tile 0 at typ, a sample of the settling and not of the run's error. Each tile is now timed over the same span from the phase between its edges (measurement window_frequency), which reads 0.001% between the two tiles over 12 to 34 ns of a 10 ps run at typ, and the shifts over that span lie within 0.01% of those over 40 to 68 ns.

Tile ground offset at the top of the window
   Judged at loop tunes of 0.35, 0.55 and 0.75 V, the shift grows with tune, because the output mirrors lose output resistance as their drain rises toward the supply: at 0.75 V a tile 10 mV up gets a ring tune 1.40 mV low at typ and 1.93 mV low at slow through the itune output, and a vreg 0.40 and 0.95 mV low through the iref broadcast. The row reads 0.208% at typ, 0.380% at slow and 0.195% at fast, each at 0.75 V. Outputs of 112/1 um (hand run at typ, 0.75 V) gave 0.193%, but their gate load of 12 pF and MP0's slower drain left the loop 40 degrees at fast with twice the follower's current, so they were not kept. A 260 Ohm source resistor under every mirror device (hand operating points) raised an output's early voltage at typ and 0.90 V from 4.93 to 5.58 V but lowered it at slow and 0.95 V from 1.56 to 1.37 V, where the copy error already reads 4.0 mV, so it was not used either. The share through iref, 0.95 mV of vreg at slow at every tune, is beyond the tunebuf.

Regulator and bias
------------------

Tail fed from the tile supply
   The amplifier's tail reference was fed from vdd through an 83 kOhm rppd with 5.4 pF on its node, so a 50 mV tile supply step moved the tail current by about 7% over 0.45 us and vreg followed with a slow tail (Design review, finding 34). A mirror of iref inside the regulator cannot feed the tail without spoiling vref. Put in the return of the reference resistor, its diode adds a Vgs to vref. Put between the iref node and the resistor, it lifts the iref node by a Vgs and its copy needs a source at the resistor's voltage, above the pair's tail. Copying iref once more through a PMOS mirror on the tile supply, so that the first copy can feed the tail, moved the copy by 2 to 3% for 0.12 V of supply in hand runs at slow and typ with 10 to 20 um long devices. The tail is now a 3 kOhm rppd from the pair's sources, so vref, made from iref, less the pair's Vgs sets it. It carries 95 to 118 uA at the sign-off corners and 72 uA at ss, 1.14 V and -40 C in hand operating points, and no node of it reaches the tile supply. An NMOS switch on en opens it.

Reference kicked by the pass gate
   With the resistor tail and the 2 pF reference capacitor, vreg after a 50 mV supply step at typ still came within 0.2 mV of its final value only 288 ns after the step (a hand run of the bench's deck for 1 us). The pass gate follows vdd by about 53 mV, and the input pair's gate capacitance kicked vref by 0.59 mV, which decayed with the 158 ns of the reference filter (2 pF behind 79 kOhm, since iref is a current source). A 10 pF capacitor takes the kick to about 0.1 mV, and the bench now reads 30 to 50 ns at every corner and both temperatures. The rejection at 20 MHz fell from 35.7 to 30.2 dB at typ with it, and its lowest figure is 29.75 dB at slow and -40 C.

Iref outputs at the edge of saturation at slow
   The reference resistor of 17 units put the iref node at 0.85 V, so at slow the bias outputs had 0.30 V across them against 0.25 V of saturation and an output resistance of 0.91 MOhm (hand operating point). R1A is now one unit instead of five, so the iref node sits near 0.65 V, and the divider keeps its 5 and 12 units, so vreg = vref x 17/12 as before. The outputs keep 0.25 V above saturation at slow, at 125 and -40 C, and their output resistance at slow is 4.8 MOhm. The bias bench reads the margin from the devices' operating points (row bias_iref_headroom) and prints vref referred to vreg through the divider, since the iref node no longer carries vreg's value.

Bandgap start stopped at slow and cold
   At ss, 1.14 V and -40 C the bias bench's transient stopped with a time step too small in Q2 0.24 us after the start, because the 1/0.5 um start-up device pulled pg down within tens of ns and the mirror units' channel charge pulled na, nb and nc to -0.28 V. The 0.5/4 um start-up device of the earlier cascoded attempt keeps the core above -0.03 V. vbg passes 0.7 V 1.07 us after en at slow and cold, 1.28 us at typ, 2.61 us at slow and 0.80 us at fast.

Core units in triode at slow and cold
   R6 and R7 of 40 kOhm lifted the core drains to Vbe + 0.2 V, about 0.98 V at ss and -40 C, so the core units sat 9 mV below their saturation voltage (hand operating point) and let the outputs run above the core. vref was 0.876 V there. With 10 kOhm the core keeps 0.14 V above saturation at slow and cold, and vref is 0.8603 V there (bias bench, crossing slow_cold).

High preset tap slow at slow and cold
   At ss, 1.14 V and -40 C the high tap (0.68 V) reached only 0.6456 V through its switches into the bias bench's 42 pF after 10 us, and the preset settled in 10.5 us against 7.3 us at slow. The NMOS switch has 0.46 V of gate drive there and the PMOS switch about 0.68 V. No row holds the figure, and the switches were not changed.

Reference slope fell with the lower iref node
   With the iref node at 0.65 V and the core's drain resistors at 10 kOhm, the reference's temperature slope, referred to vreg, fell from -127 to -112 uV/K at typ (hand sweeps from -40 to 125 C), which would give back part of the drift correction (row ring_drift). R0 went from 60 to 60.7 um and R1A and R1B from 390 to 388.5 um, which brings it back to -127.3 uV/K at typ, with vref at 0.8507, 0.8382 and 0.8585 V at typ, slow and fast against 0.8515, 0.8381 and 0.8597 V before.

Tune copy error over 5 mV at slow again
   With the iref outputs at 4.8 MOhm, a tile whose ground sits 10 mV up keeps its vreg, as it did with the cascoded bias, and its itune mirror, which is in triode at slow and 0.80 V (0.182 V across it, 49 kOhm), copies 5.18 mV low against at most 5 (tune bench with its iref start values at 0.65 V, see below). Before, that tile's falling iref lowered its vreg and the tune filter's lift, which hid part of the mirror's error (4.90 mV). The bench's regulators run without their rings, so they sit near 0.87 V, against 0.844 V with the ring at slow. The mirror's headroom is the tune buffer's, and it was not changed.

Tune bench start values for the old iref node
   The tune bench's static decks give the iref nodes start values of 0.83 to 0.85 V. With the iref node near 0.65 V the deck at 0.425 V tune met a singular matrix in the bandgap's Q2 at slow, while with start values of 0.64 to 0.66 V, or none, the same deck converged, and a copy of the bench with those values ran at typ, slow and fast (tile ground offset 0.007, 0.055 and 0.072%). The bench itself was not changed.

Tune filter and the broadcast mirrors' headroom
-----------------------------------------------

Filter input cannot sit below the ring's tune
   The ring's tune gates draw no current, so a filter of resistors and capacitors between in, vreg and vss settles its output at a weighted mean of its input and vreg. The output can then rise above vreg only while the input lies above the output. At 0.80 V of loop tune the ring's tune is 0.947 V at slow (0.953 V in the tune bench's static deck, whose unloaded regulators sit at 0.87 to 0.88 V), above the 0.85 V of vreg, so no such filter puts the tunebuf's output below the ring's tune, and today's filter already puts it there. That ring tune is what takes band 0 to 700 MHz at slow (701.8 MHz in the ring bench at slow). With 1.14 V and a saturation voltage that stays above 0.14 V at 125 C at any width (Output mirror margin out of reach at slow, under Tune broadcast to 16 tiles), tune_mirror_margin cannot reach 0.1 V at slow with any filter on these four ports. Three filters were tried, below, and the filter was kept as it is.
   Today's filter gave tune_mirror_margin -0.0122 V at slow, 0.0787 V at typ and 0.1588 V at fast, and tile_ground_offset 0.380%, 0.208% and 0.195%, each at 0.75 V (tune bench). The tune step share is 0.949 at slow, 0.960 at typ and 0.985 at fast, with a lag to the master ring of 18.68, 16.97 and 12.59 ns (tune step bench).

Upper resistor with the lift from vreg
   The filter resistor was split into RF (211 um) from in to vss and RU (174 um, one RTB) from in to out, with ROFF (1798 um) from vreg to out and a cap_cmim across RU. The sizes keep the gain at one and the lift at 0.15 V from 0.85 V. In hand operating points of the tune bench's static deck at slow the ring's tune was lifted by 0.151, 0.150 and 0.149 V at 0.30, 0.55 and 0.80 V of loop tune. The tunebuf output sat 40 mV below the ring's tune at 0.30 V, 16 mV below at 0.55 V and 8 mV above at 0.80 V (0.957 against 0.949 V), because the lift current reverses where the ring's tune passes vreg, near 0.70 V of loop tune. The margin of the output on the master's ground at 0.80 V read -0.011 V at slow, 0.081 V at typ and 0.161 V at fast, against -0.007, 0.086 and 0.167 V for today's filter in the same decks. It was not kept.

Upper resistor of three RTB
   With RU at three RTB (522 um) and ROFF at 3422 um, the filter's input resistance is 1.15 times its gain, so a ground step changes an output's current a little less. In the static deck at typ and 0.75 V a tile 10 mV up had its ring tune 1.44 mV low against 1.54 mV for today's filter. In the tune bench at typ the tiles' run read 1.41 mV low, as before, and the row 0.2086% against 0.2082%, while the mirror margin fell to 0.0693 V and the copy error rose to 4.00 mV. With a 30 um cap_cmim across RU the tune step bench at typ read a share of 0.733 and a lag to the master ring of 37.8 ns, because RU with the ring's tune gates leaves a slow doublet that the cap does not cover. It was not kept.

Lower gain with the lift held at the bottom
   RF of 182 um and ROFF of 535 um pass 0.78 V for each volt of loop tune and keep the 0.15 V lift at 0.30 V, which brings the ring's tune at 0.80 V down to 0.865 V at slow. The tune bench at slow read a margin of 0.0725 V and a ground offset of 0.317%, and the copy error rose to 27.0 mV at 0.80 V, because the tunebuf's RS holds its reference drain where today's filter puts the outputs. The ring bench at slow read band 0 topping at 664.5 MHz against 700 (701.8 MHz with today's filter), the smallest overlap 2.63% against 5 (9.60%) and the smallest gain 142.8 MHz/V against 150 (168.4). A lower top of the ring's tune needs a faster band 0 at slow first. It was not kept.

Ground offset split between the two broadcasts
   At 0.75 V of loop tune a tile 10 mV up reads its ring tune 1.40 mV low at typ and 1.93 mV low at slow through its itune output, and its vreg 0.40 and 0.95 mV low through iref. Band 1, where the tiles run, gains about 500 MHz/V at typ and 394 MHz/V at slow between 0.675 and 0.80 V of loop tune (ring bench), about 0.075%/mV at 0.75 V at both corners. The itune share is then about 0.105% at typ and 0.144% at slow, and iref leaves about 0.103% and 0.236% of the 0.208% and 0.380%. The iref share alone misses the row at slow, and at typ the itune share has to fall by about a tenth, which needs more output resistance in the tunebuf's outputs near the top of the window, since the filter cannot lower their drains.

Tile clock path
---------------

Tile clock delay followed the tile supply
   On the tile bench at typ the second cut's path from the ring to the tile clock moved by 1.06 ps a mV on its rising edge and 1.23 ps a mV on its falling edge, and the tile clock was high 62.1% of its period. The path ran about 600 ps of gates on the tile supply: the level shifter's latch, eight inverters before the gate's NAND, the NAND and its inverter, and four buffer stages. Each of those stages speeds up with vdd. The clock now passes the gate through one transmission gate, the gate's delay line times only the latch window, and two inverters drive the 200 fF. The level shifter does its buffering on vreg, and its output stage draws both currents from sources that do not follow vdd. The pull-down takes its gate from vreg, and the pull-up's gate is driven through a cap_cmim, so its drive is a fixed step below vdd. The output's delay then grows a little with vdd, which offsets part of what the three stages on vdd lose. The bench reads 0.091, 0.190 and 0.028 ps a mV at typ, slow and fast, the rising edge the worse of the two at each corner.
   Hand decks with one ring on a fixed vreg and two copies of the path on 1.2 V +-15 mV gave these attempts at slow, rising edge first. An inverter on vdd driven from vreg in place of the latch, the pass gate and the two-stage buffer gave -0.39 and -0.07 ps a mV. A larger buffer behind it gave -0.37 and -0.09. An inverter behind the same output stage, so that the rising tile clock came from the pull-down, gave -0.25 and -0.46. The output stage with its pull-up driven through the capacitor gave -0.08 and -0.13, and it was kept.

Level shifter's duty cycle of 62%
   The ring's outputs fall fast and rise slowly, and at 500 MHz one output is still below 0.2 V when the other falls. The old latch took one edge of out from the fast fall of inn and the other from the cross-coupled pull-up, one latch delay after the fast fall of inp, and its output stage added its own difference. A weak cross-coupled pair between the two input inverters now makes both sides change on the first input to move, and the output stage is sized for equal delays. The tile clock is high 49.6, 50.8 and 48.6% of its period at typ, slow and fast, and the level shifter's output 48.7, 49.1 and 48.2%.

Duty cycle drifting with the coupling capacitor's charge
   The first keeper on the pull-up's gate was a 0.3/0.5 um PMOS gated by out. It fought each fall of the gate node until out rose, and it returned the node to vdd only slowly, so the node settled 90 mV above vdd over about 40 ns, and the duty cycle fell from 50.5 to 48.4% over the first 60 ns of the tile run. A keeper gated by the driver's input b settled within a few cycles at 500 MHz. At 1.5 GHz it still let the node climb 0.13 V above vdd, because it turned on a gate delay before the capacitor lifted the node and fed it charge each cycle, and the level shifter's output then faded within ten cycles. The keeper is now two PMOS in series, gated by b and by out, so it conducts only after the capacitor has lifted the node and stops before the capacitor pulls it down.

Divider speed with the new level shifter
   The divider bench runs each N for a fixed number of input cycles from a reloaded start and judges the first three output edges, so it reads the level shifter's first cycles too. At slow and 1200 MHz the level shifter's drivers on vreg work near their speed, and a first edge that leaves the rails late narrows the first pulse. The attempts, all at slow and 1200 MHz with N = 5:

   ===============================================================  =====================================================================
   Sizing                                                           Result
   ===============================================================  =====================================================================
   pair 0.5 um, last driver 8/4 um, pull-up 28 um, C1 12 um         latency 0.78 ns, the run ended before the third output edge (900 MHz)
   last driver 16/8 um                                              first pulse 100 ps, the divider reloaded every cycle
   as above, pair 0.3 um, output pull-down 3 um                     first interval 4.915 cycles, 0.015 inside the bench's 0.1
   as above, last driver's pull-down 12 um                          first interval 4.85 cycles, failed (900 MHz)
   pull-up 20 um, C1 10 um, last driver 12/8 um, pull-down 2.75 um  intervals 4.998 and 5.026 cycles, kept
   ===============================================================  =====================================================================

   divider_speed reads 1500, 1200 and 1500 MHz at typ, slow and fast, against 1500, 1200 and 2500 MHz with the old level shifter. The row holds, and the fast figure is still above the 1361 MHz that the fastest ring asks for, but the level shifter now sets the divider's limit at fast.

Ring's top band at slow
   The level shifter's drivers on vreg draw more current from the regulator, and band 0 at slow tops at 700.5 MHz against 701.5 MHz before (ring bench, slow). ring_top_band still holds, with 0.07% to spare. The regulator bench at slow, run with the wider drivers of the fourth row above, read vreg 0.8407 V and an impedance ratio of 0.568 (0.8413 V and 0.548 before).

Tile frequency from a search on a fixed vreg
   The first tile bench found its band and tune with the ring on a fixed 0.85 V, as the tune bench does. Behind their own regulators the tiles then ran at 480 MHz at slow and 509 and 513 MHz at typ and fast. The search now runs each ring behind its bias, regulator and tune path, and the tiles run at 505.7, 498.2 and 497.6 MHz.

Time step of the tile run
   The tile run keeps the 40 ps step of the tune bench's tile run. With an earlier sizing of the level shifter at slow, the sensitivity of the rising edge read -0.205 ps a mV at 40 ps, -0.206 at 20 ps and -0.202 at 10 ps, and that of the falling edge -0.170, -0.192 and -0.193. With the final sizing at slow it read -0.190 and -0.146 at 40 ps against -0.176 and -0.172 at 10 ps. The row takes the larger of the two edges, 0.190 ps a mV at 40 ps against 0.176 at 10 ps, so the coarser step errs by less than 0.03 ps a mV on either edge and reads the row's figure high. A 10 ps step would cost about three times the run's 33 to 60 s.

Clock gate faults
   With the gate's latch fed from vdd in place of en (a gate stuck open), the tile bench at typ read 5 tile clock edges more than one ring period after clk_en fell, and clock_gate_stop failed. With the latch fed from vss (a gate stuck closed), no edge reached a tile clock, the bench stopped at the tile buffer's edge run, and every row of the bench failed as not measured. A stop is no catch by count, so only the gate stuck open is planted, as the fault gate_stuck_open on clock_gate_stop. The measurement tests count 4 missing edges for a gate stuck closed and 7 stray edges for one stuck open on a test signal.

Ring oscillator, repair of the second cut
-----------------------------------------

Bank switches hid their capacitors
   The 1.2/0.13 um bank switch gave the bank a Q of 4.7 at typical and 3.0 at slow at 700 MHz, so the band steps moved with the switches' corner. The switches are now 4.1, 4.8 and 5.2 um wide for weights 1, 2 and 4, each with two fingers on a shared drain, and the ring bench measures the Q from the bank cell's admittance with one bit on against all bits off: at least 18.9 at typical, 12.5 at slow and 24.8 at fast. Their off capacitance slows band 0. In hand runs at fixed 0.85 V vreg and 0.70 V ring tune, 4 um switches with two fingers took band 0 from 732.2 to 698.9 MHz at typical. As a remedy for the drift they did little: band 7 drifted 28.0% against 29.6% from -40 to 125 C, and band 0 23.0% against 22.6%.

Stage drift traced to the pull-down's threshold
   Hand runs at fixed 0.85 V vreg and 0.70 V ring tune at typical heated one group of devices at a time with the models' trise, the rest at 27 C. From -40 to 125 C band 0 drifted 22.6% and band 7 29.6%, of which the pull-down NMOS gave 13.6 and 17.2 points, the gate's NMOS half 5.6 and 8.0, the cross-coupled pair 3.9 and 3.1, the bank switches 0.1 and 1.0, the pull-up 0.1 and 0.1, and the gate's PMOS half -0.9 and -0.8. Each rising edge is slow, and the next stage's pull-down starts to conduct once it passes that device's threshold, which falls when hot, so every stage trips earlier.

MOS capacitor on the stage outputs
   An sg13_lv_nmos with its gate on each output and its source and drain on vss (10, 20 and 40 um at 0.5 um, and 20 um at 1 um) left the drift at 22.5 to 22.8% in band 0 and 28.2 to 29.1% in band 7 while the ring ran 18 to 40% slower. Its channel forms above threshold, after the next stage has already tripped, so it was not kept.

Resistors with a temperature coefficient in the stage
   rsil (3100 ppm/K) of 100 Ohm in each pull-down's source gave 8.5% and 13.2% of drift in bands 0 and 7 with the ring 32% slower. 300 Ohm in each pull-up's source gave 11.3% and 19.2%, 21% slower, and band 0 then tuned only 1.02 times over the window. rsil of 500 to 2000 Ohm across the gate gave 8.6 to 14.3% and 12.1 to 19.3% but cut band 0's tuning to 1.08 to 1.20 times. None was kept.

Drift loads through near-threshold switches
   The kept remedy hangs a capacitor on each stage output through an NMOS whose gate sits at vg, 0.575 of vreg (0.49 V at typical), near its threshold. Its conductance rises as its threshold falls, so the capacitor loads the output more when hot or at a fast corner, which also narrows the spread from ss to ff. In each bank weight a drift share switched by the band bit does the same for the slower bands. In hand runs at fixed vreg the first version, with shares about half of each weight, drifted 9 to 12% in band 0 and -5 to 3% in band 7 over the window, but in the ring bench, where the bias also lowers vreg when hot, bands 2 to 7 came out overcorrected by up to -8.5% (band 4 at 0.80 V). With the shares cut to a quarter to a third of each weight the largest drift is 3.13% at typical (band 4 at 0.80 V), within the row.

Stage resized for the top band cold and hot
   With the drift loads and a first resize (cross-coupled pull-up 34 um, gate halves 28 and 6 um), band 0 reached 693.0 MHz at -40 C and 688.1 MHz at 125 C at ss and 1.14 V (top band deck). The cross-coupled pull-up went to 26 um and the cross-coupled pull-down to 4 um, which runs faster but takes tuning from the gate, and the gate's NMOS half went to 20 um, since a wider one loads the output more than it speeds the top band. The gate's PMOS half is 5 um, the narrowest that keeps its share of a rising edge above 10% at the top of band 0 (4 um gave 7.0%). Band 0 then reaches 712.5 MHz at -40 C and 708.5 MHz at 125 C at ss and 1.14 V, and the largest gain inside 250 to 500 MHz is 413.6 MHz/V at fast.

Drift decks singular when cold
   The drift sweeps at -40 C stopped twice on a singular matrix. Once it was the drift share's node, which floats at DC while its band switch is off, and a 0.15/4 um leaker from that node to vss with its gate at vg now gives it a path. Once it was a node inside the regulator's resistor, with the operating point started from the 27 C values, and the bench now solves start values at -40 and 125 C as well.

Regulator bench stopped at slow
   With this ring the regulator bench at slow stops in its output impedance run: the first Newton attempt of the operating point reports a singular matrix at the bandgap's npn13G2 before gmin stepping, which the bench's log check fails. The ring also draws more current and moves more with vreg: its incremental supply resistance at slow is about 109 Ohm (from 1.831 and 2.014 mA at 0.84 and 0.86 V in that bench), against 186 Ohm before, which raises regulator_impedance's ratio. Not mended here, since the regulator and its bench belong to that block. With the repaired regulator and bias merged beside this ring, the regulator bench at slow runs through and meets its rows (vreg 0.8382 V, impedance ratio 0.662, rejection at least 29.3 dB).

Loop bench on the repaired ring
-------------------------------

Lock run started before the drift loads settled
   With the ring's drift loads in place, the loop bench at slow read lock_frequency 0.133% against 0.1 and one correction-sign error. Over the ten lock cycles the phase error fell from +150 ps by about 40 ps a cycle to -113 ps, the trace of a ring about 0.2% fast, although the probe in the pause had read it 0.002% slow. The whole loop run open to 300 ns from the same start read the master ring at 499.3 MHz over 20 to 40 ns and at 500.8 to 500.9 MHz from 60 ns on, with vref, vreg and the loop's tune flat, because each drift load's coupled node finds its running level over the first 50 to 60 ns. The first pause now comes at 72 ns instead of 32 ns, so the probe reads the settled ring. The loop bench at slow then gave 0.044% and no sign error, with the phase error going from +150 to +70 ps over the ten cycles, for about 100 s more CPU a corner. Note that the ring and top band benches time cycles within the first 40 ns, so their frequencies read up to about 0.3% under the settled ring at slow.

Planted band bit swap stopped the ring bench at typ
   With band bits 1 and 2 exchanged at every bank (the planted fault band_bits_swapped), the ring bench at typ stopped in its operating points at -40 C, because ngspice reported a singular matrix at a bank switch's gate node on its first Newton step, and the bench fails on that report. The same deck gave the same operating point without the fault, where the netlist names its nodes in another order. The fault then failed band_overlap only at slow and fast, and a stop is no catch. A guess of 0 V on the drift loads' nodes moved the report to a node of the tunebuf's resistor. The operating-point decks now go straight to gmin stepping (``.options noopiter``), which gave the same node voltages to the printed digit on the faulty and the healthy deck. The ring bench at typ then read band_overlap -28.9% with the fault and 9.62% without it, and every figure of the healthy run was unchanged.

Top band at slow and cold
-------------------------

Band 0 misses 705 MHz at ss and -40 C
   With the repaired bias, vreg is 0.858 V at ss, 1.14 V and -40 C and 0.838 V at 125 C. Band 0 at the top of the tune window then reads 665.5 MHz at -40 C and 710.9 MHz at 125 C (top band deck at slow). The stage was sized for 712.5 and 708.5 MHz while vref still sat 24 mV high when cold. The row stays missed, and the schematics are left as they were. The table gives single changes to the present ring, each applied to both halves of every stage and run on the top band deck at slow.

   ==========================================================  ===========  ===========
   Change                                                      -40 C, MHz   125 C, MHz
   ==========================================================  ===========  ===========
   none                                                        665.5        710.9
   drift load's NMOS 12 um instead of 8 um                     650.0        661.3
   drift load's NMOS in two fingers                            672.3        726.2
   drift load's NMOS 4 um with a 12 by 12 um capacitor         678.2        752.4
   vg at 0.543 of vreg instead of 0.575                        670.3        729.1
   cross-coupled pull-down 2 um instead of 4 um                683.6        730.3
   cross-coupled pull-down 1 um                                no output    no output
   gate's NMOS half 26 um instead of 20 um                     651.5        697.9
   gate's NMOS half 16 um                                      671.0        713.6
   pull-down 45 um instead of 35 um                            677.9        734.7
   pull-up 32 um instead of 26 um                              657.2        710.0
   pull-up 22 um                                               664.6        703.8
   cross-coupled pull-up 32 um in two fingers                  666.0        709.2
   cross-coupled pull-up 26 um in four fingers                 675.3        721.3
   cross-coupled pull-up 34 um in four fingers                 701.7        736.7
   cross-coupled pull-up 38 um in four fingers                 708.0        737.8
   bank switches at 0.8 of their width                         675.8        721.4
   ==========================================================  ===========  ===========

   More drift load costs the cold band about a third of what it takes from the hot one, because the drift load's NMOS still conducts at ss and -40 C. It cannot buy speed at -40 C, so the cold figure needs a faster stage. With a cross-coupled pull-down of 1 um the clock gave no edge within the deck's 30 ns. At 2 um its eighth edge came 1.6 ns later at 125 C, and with the pull-down also at 50 um it gave no edge at 125 C, so the cross-coupled pull-down stays at 4 um.

Kit PMOS wider than about 16 um a finger
   In a hand deck at ss and -40 C, with 0.858 V of gate drive and 0.43 V on the drain, an sg13_lv_pmos of 40 um in two fingers draws 0.99 mA, the same as 26 um in two fingers (1.01 mA), while 40 um in four fingers draws 1.56 mA. One finger of 16 um draws 0.57 mA, so the model stops adding current somewhere between 16 and 20 um a finger. With the pull-down at 50 um, the gate's NMOS half at 16 um, the drift load's NMOS in two fingers and the bank switches at 0.85 of their width, a cross-coupled pull-up of 40 um in two fingers gave 625.0 and 708.9 MHz against 766.4 and 815.2 MHz in four fingers. Keep every PMOS finger below 16 um. The present cross-coupled pull-up, 13 um a finger, draws within 1% of what four fingers of the same width draw.

Candidates run on the ring bench
   Each candidate below passed or came near the top band deck at slow, and the ring bench then ran at fast and slow, and at typical for the third.

   ===  ===========================================================  ==============  =========================================================================
   No.  Change from the present ring                                 Band 0, MHz     Ring bench
   ===  ===========================================================  ==============  =========================================================================
   1    cross-coupled pull-up 38 um in four fingers                  708.0, 737.8    range_low 270.5 MHz at fast, gate share 8.42% at fast and 8.31% at slow
   2    cross-coupled pull-up 32 um in four fingers, gate halves     713.0, 747.0    range_low 264.1 MHz at fast, band_overlap 4.13% at slow, bank Q 10.6
        16 um (NMOS) and 6 um (PMOS), bank switches 3.5, 4.1 and
        4.4 um
   3    cross-coupled pull-up 26 um in four fingers, drift load's    690.5, 745.4    every row met at fast and slow (range_low 245.6 MHz, band_overlap 5.35%
        NMOS in two fingers, bank switches 3.5, 4.1 and 4.4 um                       at slow, bank Q 10.6 at slow, Kvco 431.7 MHz/V at fast), but ring_drift
                                                                                     4.40% at typical (band 0 at 0.425 V)
   4    as 3 with the drift load's NMOS in one finger                683.6, 729.7    not run, since band 0 misses by more than 3%
   ===  ===========================================================  ==============  =========================================================================

   Band 0 is given at -40 and 125 C at ss and 1.14 V. None was kept.

Why the top band stays short
   Band 0 at ss and -40 C and band 7 at ff and -40 C move together under every change that speeds the stage, and the stage's drives moved band 7 at fast as much or more. Candidate 1 took band 0 up 6.4% and band 7 at fast up 11.8%. Band 0 alone gains only from less fixed load on the stage outputs. Less switch off-capacitance narrows the step from band 0 to band 1 and the bank's Q, and less drift load raises the drift at typical above 4%. The ring has 3.4% left on range_low at fast and 125 C and needs 5.9% more at ss and -40 C, so the plan needs about 2.5% more span from band 7 at fast to band 0 at slow and cold. With the present tuning per band, the overlaps at slow (6.90%) leave no room for a wider bank to take it.

CI over its aim after the repairs
   The CI run on a clean clone after the repairs of ring, regulator, tile path and broadcast (commit 7f454d0, 8 cores, empty HOME) took 1848 s, 48 s over the 30 minutes that CI aims at, with a spec group of 1222 s, planted faults of 617 s and a CPU total of 13,041 s. The run before the repairs took 27.9 minutes and about 11,700 s. The extra CPU comes from the tile bench, the regulator bench's runs at -40 and 125 C, the ring bench's drift sweeps over the whole window, the loop bench's later first pause and the planted gate stuck open. The faults' wall time ends with the bypassed R1's model bench at fast, which waits for its run at typ. Not mended yet.


Loop filter with its zero far below crossover
---------------------------------------------

N step at fast with the first lower-zero filter
   R1 went from 9.4 to 24.2 kOhm and the pump's unit from 1.04 to 0.42 uA, with C1 at 100 pF and C2 cut to 0.2 pF so that R1 x C2 stayed near the first filter's. The model bench then gave 2.38 us for the step from N = 5 to 6 at typical, the whole run, against 2 us. After an N step the phase error stands at 8 to 14 ns and decays at R1 x C1 (2.3 us), so each reference cycle's pump pulse moved single ring cycles by more than 1%. With C2 back at 0.5 pF the step took 0.72 us at typical. The decay does not depend on the pump current, so boosts of 2, 3 and 3.3 times held for 25 to 100 cycles all left the step at 2.38 us with C2 at 0.22 pF.

Highest bandwidth near 3 MHz
   With the pump's unit at 0.42 uA and R1 at 24.2 kOhm, Icp x R1 was 3.5% above the first filter's, and the lower zero adds some peaking, so ``bandwidth_high`` read 2.961 MHz at typical. R1 is now 23.4 kOhm and the unit 0.39 uA (14 reference units), which centres the trimmed spread between 1 and 3 MHz again.

Boost end with a standing phase error
   With C2 at 0.5 pF the steps from N = 5 to 6 still missed 2 us at slow (2.149 us) and at fast (the whole 2.4 us run). At slow, halving the trim at the boost's end while the phase error stood near 14 ns cut the pump's share of the tune by about 0.12 V, the ring fell about 5% and slipped cycles for 1.5 us. At fast the pulses of the standing error moved single ring cycles by 1.1%. The sequencer now holds twice the trim for 40 reference cycles and then steps it down by one every 3 cycles, and C2 is 0.75 pF. In hand runs of the model's N-step decks, holds of 25 to 80 cycles with steps every 1 to 3 cycles and C2 of 0.5 to 1.0 pF gave 0.3 to 2.4 us. Only the 40-cycle hold with a step every 3 cycles settled every step at every corner, at both 0.75 and 0.85 pF, within 0.86 us.

Cold start at N = 5 at slow
   With the lower zero the cold start at N = 5 at slow did not lock within the bench's 82 us. The preset reached C1 through R1, 2.9 us at slow against the 0.64 us that the sequencer holds it at the middle tap, so the loop was released from 0.66 V and slewed to its lock tune of 0.37 V until about 10 us after the release. The first 1024-cycle window, 2.56 us after the release, counted the slewing, and lock needed two more windows. The preset switch now closes onto C1, the pump boost of an N change is also applied at the release, and acquisition waits 384 reference cycles before the first window.

Loop settling run
-----------------

Start error 50 ps short
   The loop bench started its reference pulse at the intended edge time, and the pulse crosses mid-supply half its 100 ps rise later, so the step landed at 1950 ps instead of 2000 (150 instead of 200 in the lock form). The pulse now starts 50 ps ahead, and the runs land at 1998 to 2003 ps.

First pause below 500 MHz
   At a target other than 500 MHz the feedback edge after the first pause can come anywhere in its divider period, and an edge less than the start error and 3 ns after the pause left no room for the clearing edge. The run now goes on past such an edge and pauses again.

Start frequency read on a settling ring
   At typical the open-loop master ring still moved by 0.04% between 66 and 86 ns, and one divider period of 20 ns read the same ring up to 0.01% apart at windows 4 ns apart, since each edge is placed within about 2 ps. In the model, 0.0039% of start frequency moves the swing-back by 8 ps. Two transistor runs at typical whose start read -0.0117% and -0.0078% swung back to -29.5 and -52.0 ps. The first pause now comes at 150 ns, the frequency is read over three divider periods, and the model's ring starts at the frequency that the transistors' ring ran at.

Model's pump fitted on wide pulses
   With the 23.4 kOhm R1 the pump delivers 87% (up) and 95% (dn) of its DC charge on pulses below 0.5 ns at typical, but 68% and 86% from 0.5 to 2 ns, and the model's switch nodes were fitted on the wide pulses (275 and 92 fF). The model then settled in 440 to 460 ns against 300 to 320 ns on transistors at typical. Fitted on the narrow pulses (79 and 28 fF) it settled in 340 ns against 320 ns, with the overshoot within 8%.

Model's pump charge taken at N = 10 for N = 5
   Calibration gives band 3 at N = 5 at slow a trim of 18 at a lock tune of 0.375 V, where the pump's charge at zero error is +0.30 fC. A charge run at the N = 10 lock point (trim 24 at 0.646 V) gives -0.88 fC. With that charge the model settled onto +28 ps and never swung back past the pump's static error, against -198 ps on transistors. The loop bench now runs the charge at its own N's trim and lock tune.

Model against transistors at slow
   At slow the transistors' error sinks below the model's after about 0.4 us and stays there, while at typical and fast the two agree within 13%. At N = 10 the transistors swing back to -30 ps and sit at -21 ps over the last ten cycles, the model to +30 and +31 ps, and the model settles in 280 ns against 380 ns (model_settling 26.3%, model_overshoot 41.4%). At N = 5 the transistors reach -199 ps against -156 ps and settle in 400 against 420 ns (model_overshoot_low 28.9%). The cause is not found. The pump's share falls from 87% below 0.5 ns to 67% from 0.5 to 2 ns at slow, which one switch-node capacitance cannot follow: fitted on the wide pulses the model settles in 400 ns at N = 10 but swings back to +14 ps (30%), and at typical that fit is 40% slow. The pump's charge at zero error moves by only 0.04 fC (about 7 ps of static error) over the 10 mV that tune swings at N = 5, the divider's delay at a 4 ns input period is 790.8 ps against 793.6 ps at 2 ns, a 5.7% larger ring gain at N = 5, from the gain-shape run, made the model settle in the transistors' 400 ns but swing back only to -148 ps, and at N = 10 a slower ring response (a lag of 10, 30 or 60 ns against the fitted 2 ns) matched the transistors' fifth cycle at 30 ns but then settled in 240 ns and swung back to -35 ps. model_settling and model_overshoot at slow and model_overshoot_low stay missed.

Planted bypassed R1 stopped the model bench at slow
   In the first CI run of the settling form the planted fault of a bypassed R1 was not caught, because its model bench stopped at slow. The pump fit's log held the line ``OSDI(debug) n.Warning: singular matrix``, in which ngspice's warning that gmin stepping had got past a singular matrix shared a line with a Verilog-A model's debug print, and the fit library took any line that did not begin with the warning for an error. The check now accepts the warning behind such a fragment and still fails an error that names a singular matrix (``bench::gmin_warning``, with its tests).

CI time with the settling run
   The CI runs on clean clones of commits 988f14e and da0b6f6, the first with the whole transistor loop's settling run at every corner and at N = 5 at slow, took 1487 and 1492 s on 8 cores (spec group 1076 and 1114 s, planted faults 403 and 370 s, CPU total 9,964 and 10,092 s), back within the 30 minutes that CI aims at. The regulator's rejection runs in a bench of its own at -40 and 125 C, and the ring sweeps no longer rerun band 0 at 0.80 V. Those save about 1,100 s of CPU. The rest of the drop against the earlier run's 13,041 s, with the settling runs added, was not traced.

Pump mismatch at fast and hot with the smaller unit
   A run of the pump bench alone at the crossings, after the unit fell from 1.04 to 0.39 uA, read 15.36% of mismatch at fast_hot_low (ff, 1.14 V, 125 C) at trim 10 and 0.30 V, against 10%, where the first pump gave 6.01%. The up source gives 4.75 uA and the dn sink 4.07 uA there. The other crossings and the sign-off corners stay within 8.8%. The cause is not traced and the row stands pending.

Preset and calibration
----------------------

Trim counted before the preset settled
   Moving the preset switch onto C1 took R1 out of the preset path but left the tap ladder in it. Each tap sees 14 to 22 kOhm of ladder, and the 4 um NMOS switch, whose gate drive at the high tap is vdd less about 0.66 V, adds more there. Into C1's 100 pF that gave fitted time constants of 1.5 and 2.4 us at typ (1.9 and 3.2 us at slow) against the 32-cycle hold of 0.64 us. Stepped as calibration steps it, on transistors, the count windows saw 0.772, 0.692 and 0.836 of the tap span at typ, slow and fast, so the trim came out 1.30, 1.45 and 1.20 times its settled value. The model had taken the taps as settled (a default 2 kOhm and 1 kOhm), so its bandwidth and margin rows were computed at trims that the circuit would not choose. With the preset path fitted on transistors, the model bench read bandwidth_high 3.86 MHz at typ and 4.03 MHz at slow, and phase_margin 49.6 deg at slow. A longer hold alone would not do: 256 cycles still left 0.925 of the span at slow. The taps now reach the switch through a unity-gain buffer (tapbuf, on only while preset is high), and the switch is 80 um wide. The count windows then see 0.9996 of the span at slow and all of it at typ and fast, and 0.984 at slow_cold.

Tap buffer's mirror in one wide finger
   The first tap buffer drew its PMOS mirror as one 160 um finger. In the kit's models the threshold of a single finger rises with its width beyond about 10 um (0.35 V at 10 um, 0.51 V at 40 um and 0.64 V at 320 um for the PMOS at typ), so the mirror's gate sat 0.66 V below vdd and the input device at the high tap lost its drain voltage. Every wide device of the buffer is now drawn in 10 um fingers.


Band 7 at fast and hot
----------------------

Band 7 above 250 MHz at ff, 1.26 V and 125 C
   The project's corners pair fast transistors with -40 C and 1.26 V, and its crossings pair them with 125 C at 1.14 V only, so range_low was never taken at ff, 1.26 V and 125 C, which lies inside the specification's supply and temperature ranges. There the ring bench read 254.4 MHz for band 7 at the bottom of the window (row range_low_fast_hot, at most 250), against 242.0 MHz at -40 C and 248.3 MHz at 1.14 V and 125 C. Band 7 at the bottom of the window runs about 5% faster at 125 C than at -40 C at fast, and vreg rises with vdd: in an open-loop run of the master at ff and 125 C it read 0.830 V at 1.14 V and 0.838 V at 1.26 V, and band 7 at 0.30 V 246.8 and 251.3 MHz. Holding vreg against vdd would take back at most the 1.8% between the two supplies and still leave band 7 within about 1% of 250 MHz, so the bank takes the step.

Banks tried
   Each bank ran on the ring bench at fast and 125 C, at slow and at typical (schematic). Areas are against the bank before; C1 to C3 are the weights 1, 2 and 4 and C4 to C6 their drift shares. Single changes of 10% on C1, C2 and C3 and of 40% on C4 and C5 were run first to find each one's effect. 10% more on C1 took the overlap from band 0 to 1 at slow from 6.83 to 4.64%, and 10% more on C2 that from band 1 to 2 from 6.66 to 2.79%, so the weights have little room. A drift share couples through a switch biased near its threshold, so it loads the ring more when hot and at fast, and little at slow. The drift share of weight 2 also slowed bands 2, 3, 6 and 7 when hot at typical, which lowered ring_drift there.

   ===  ==============================================  =============================  =======================  ====================  =============================================
   No.  Bank                                            Band 7 at fast and 125 C, MHz  band_overlap at slow, %  ring_drift at typ, %  Other
   ===  ==============================================  =============================  =======================  ====================  =============================================
   0    bank before                                     254.4                          6.66                     3.82                  ring_kvco 449.6 MHz/V at fast_slow_passives
   1    all six capacitors 6% larger                    244.3                          5.30                                           every other ring row met; ring_drift not kept
   2    C1, C2, C3 4.6, 2.9 and 7.2% larger             247.5                          5.84                     4.27                  band 7 drifts 4.3% at 0.30 V
   3    C6 30% larger                                   246.8                          6.72                     5.20                  band 4 drifts -5.2% at 0.80 V
   4    C3 2.6%, C4 40%, C5 100% larger                 243.5                          6.91                     3.17
   5    C3 4.9%, C4 20%, C5 80%, C6 15% larger          239.7                          6.42                     3.65
   6    C3 3.8%, C4 30%, C5 90%, C6 7% larger (kept)    241.4                          6.90                     3.18                  ring_kvco 458.1 MHz/V at fast_slow_passives
   7    C1 1%, C3 5.9%, C4 100%, C5 30%, C6 11% larger  241.3                          5.99                     3.20                  ring_kvco 451.9 MHz/V at fast_slow_passives
   8    as 7 with C1 2% larger                          241.2                          6.06                     3.20                  ring_kvco 454.0 MHz/V at fast_slow_passives
   9    C3 5.9%, C4 60%, C6 15% larger                  244.2                          5.25                     3.55                  ring_kvco 451.1 MHz/V at fast_slow_passives
   10   C3 7.7%, C4 80%, C6 18% larger                  241.7                          4.13                     3.65                  ring_kvco 453.4 MHz/V at fast_slow_passives
   ===  ==============================================  =============================  =======================  ====================  =============================================

   Bank 6 also takes band 0 at the top of the window at ss and -40 C from 665.5 to 664.5 MHz (top band deck), since its larger drift shares load the ring a little through their off switches; ring_top_band stays missed.

   Bank 6 is kept: band 7 starts at 241.4 MHz at fast and 125 C, 3.4% inside the row, as the bank before had 3.2% at fast and -40 C, and at fast and -40 C it starts at 232.3 MHz. ring_drift at typical reads 3.18% and the smallest overlap at slow 6.90%, against 3.82 and 6.66% before, and every ring row at typ, slow and fast holds. At fast_hot_low band 7 starts at 235.8 MHz.

Regulator start met a singular matrix at typ
   On bank 6 the regulator bench's start run at typ met ngspice's singular-matrix warning in the regulator's snubber resistor on its first Newton step. The run went on from the operating point that gmin stepping found, but the bench stopped on the warning, so four regulator rows gave no value in CI. A nodeset of 0.85 V on vreg and the ring's supply in every regulated deck removed the warning there and gave the same vref, vreg and pass gate, but the next CI run met the same warning in the rejection bench's ripple run at slow and -40 C, at the regulator's tap. Every bench now takes a singular-matrix warning that gmin stepping gets past as a warning, as the fits already did, and prints it; an error, a time step too small or the warning behind other text on its line still stops the bench. The nodeset is gone, and the regulator bench at typ reads the same figures as with it (vreg 0.8492 V).

model_settling at slow on bank 6
   The CI run on the buffered preset taps with the bank before met model_settling at every corner. On bank 6 the loop bench at slow reads 22.2%, the transistors settling in 360 ns against the model's 280 ns, four reference cycles apart; the same bank with C4 at its earlier size, which leaves band 1's own capacitors as they were, gave the same 22.2% (loop bench at slow, run alone, schematic against model). The row stays pending with the cause recorded there, the model settling faster than the transistors at slow.

ring_kvco at fast_slow_passives
   The largest gain inside 250 to 500 MHz with fast transistors and slow passives lies in band 3 between 0.55 and 0.675 V, whose curve starts there just under 500 MHz, and read 449.6 MHz/V with the bank before, on the row's 450. With bank 6 it reads 458.1 MHz/V, and banks 7 to 10, which grew C5 less or not at all, read 451.1 to 454.0 MHz/V, while 9 and 10 cost the band 3 to 4 overlap at slow. The rise of 1.9% is not shown above the bench's own error: each of its frequencies is timed over two cycles and can sit up to 0.6% off a ten-cycle run (ring bench), which near 500 MHz and over the 0.125 V between tune points allows up to about 50 MHz/V in a local gain. So the bench does not show whether the bank changed that gain or the figure moved within its error, and the row sat on its limit before. The row is missed there, outside CI, and stands in ``signoff/pending`` (``crossing_ring_fast_slow_passives``). Not mended.
