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

Bias and regulator
------------------

Bandgap core latched
   The amplifier's tail was fed from the core's PMOS gate, which held a second stable state near 0.24 V. The tail now has its own long-channel PMOS feed.

Reference moved 1% over corners
   The bandgap amplifier's tail was only about 0.2 uA, so junction leakage at 125 C set its offset. The tail is larger and the loads are matched in current density.

Mirror outputs 2 to 3% low
   The outputs sat near the edge of saturation and moved with vdd. Units of 40/2 um and 40 kOhm in series with the core drains match their drain voltages.

Regulator rejected only 15 dB
   The pass device's gate-drain capacitance kept the gate from following vdd. The pass device is 2 um long, its gate has 5.4 pF to vdd, and the output has 60 pF.

Regulator amplifier offset
   Its loads were too small for their current. They are 20/4 um now.

Regulator drew 82 uA
   The bleed that keeps the loop defined at light load was too large. It is 8 uA now.

Dropout sweep failed at slow
   A DC sweep of the supply hit a singular matrix. The bench ramps the supply slowly in a transient instead.

Tune broadcast and tile buffer
------------------------------

Current ratios set by width
   A 16/2 um NMOS carried 7 times a 4/2 um one instead of 4 times, and the amplifier settled with both fold nodes collapsed. Every ratio is now a count of identical unit devices.

PMOS drawn with drain and source exchanged
   The first netlists of the tune buffer had drain and source exchanged on every PMOS, because the kit's PMOS symbol has its source on top. The schematics were corrected against the kit's symbol.

Amplifier offset of 1.3 to 2.3 mV
   A plain NMOS mirror load gave a systematic offset. Cascoding it brought the offset to 0.1 to 0.2 mV.

Tune buffer peaking
   The first sizing had a phase margin of 32 to 48 degrees and 3 to 8 dB of peaking, set by the pole at the current-setting resistor. A smaller tail, larger fold sources and a shorter input pair give at least 50 degrees at fast.

Bench vectors named like an error
   The bench support scans each log for error lines without regard to case, so vectors named ``error0`` failed the run. They were renamed.

Filter time constant
   A 10.6 um capacitor gave 9.3 ns. The 11.1 um one gives 10.06 ns.

Tile buffer rise at slow
   A 16/36 um last stage rose in 82 ps at slow. 18/40 um rises in 77 ps.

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
