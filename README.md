# ABETRA

ABETRA is a clock generator for the compute tiles of a many-tile accelerator on IHP SG13G2 at 1.2 V. A master charge-pump PLL locks a four-stage pseudo-differential ring oscillator to a 50 MHz reference at N x 50 MHz, with N from 5 to 10 (250 to 500 MHz). The master broadcasts its tune, as a current, and its 3-bit band code to identical slave rings, one in each tile. Each tile turns the tune current back into a voltage against its own ground and runs its ring from its own PMOS-pass regulator, so it makes its clock locally without a clock spine. This is master-slave replica tuning, after the compensation scheme of Vornicu, Carmona-Galán and Rodríguez-Vázquez, "Compensation of PVT Variations in ToF Imagers with In-Pixel TDC" (Sensors, 2017), Sections 2 and 3.

```
 ref 50 MHz ─►┌─────┐ up/dn ┌────┐      ┌─────┐ tune ┌─────────┐  itune (one per ring)
              │ pfd ├──────►│ cp ├─────►│ lpf ├─────►│ tunebuf ├──┬──────────────────────► to each tile
         ┌───►└─────┘       └────┘      └─────┘      └─────────┘  ▼
         │                                                 ┌──────────┐   ┌──────────┐   ┌──────────┐
         │   ┌─────────┐   fb   ┌────────┐                 │ tunefilt ├──►│ ring (M) │◄──┤ reg (M)  │◄─ iref
         └───┤ div ÷N  │◄───────┤ lvlsh  │◄────────────────┴──────────┘   └──────────┘   └──────────┘
             └─────────┘        └────────┘
 ┌──────┐ iref, icp, vpreset
 │ bias │ ─────────────►
 └──────┘
 tile k:  itune ─► tunefilt ─► ring (S) ◄─ reg (S) ◄─ iref        ring (S) ─► lvlsh ─► tilebuf ─► clk_tile (200 fF)
```

## Results

The specification's rows and the project's own rows (marked own), as the sign-off configuration holds them. Each figure names the bench that made it and comes from the schematic. The figures of the rows are from one `signoff run signoff/abetra.toml` in CI, which ended SIGNOFF OPEN with every failing item in `signoff/pending`; the other block figures are from `signoff sim signoff/abetra.toml BENCH --corner CORNER`, except the tune bench's, which come from `tclsh benches/tune.tcl` run by hand with each corner's sign-off header, before the ring cells it then listed were netlisted. The stretch row of static phase error is missed at fast and gates nothing.

| Row | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| range_low, lowest frequency of the slowest band | at most 250 MHz | 165.4 | 126.4 | 224.7 | ring bench |
| range_high, highest frequency of the fastest band | at least 500 MHz | 774.3 | 634.7 | 979.9 | ring bench |
| band_overlap, smallest overlap of adjacent bands | at least 5% | 21.0 | 18.0 | 26.9 | ring bench |
| lock_typ_phase and lock_phase, phase error over the last ten cycles | at most 400 ps | 136.1 | 108.0 | 197.6 | loop bench |
| lock_typ_frequency and lock_frequency, frequency error over the last ten cycles | at most 0.1% | 0.025 | 0.038 | 0.047 | loop bench |
| static_phase_error (stretch), mean phase error over the last ten cycles | at most 150 ps | 112.5 | 80.1 | 153.5 (missed) | loop bench |
| power, master loop with bias and one tile | at most 16 mW | 3.52 | 2.71 | 4.47 | loop bench |
| ring_latch_start (own), latched starts that fail | 0 | 0 | 0 | 0 | ring bench |
| bias_vref (own), vref from iref x R | 0.833 to 0.867 V | 0.8504 | 0.8482 | 0.8553 | bias bench |
| regulator_output (own), vreg with a ring-like load | 0.833 to 0.867 V | 0.8501 | 0.8441 | 0.8559 | reg bench |
| pump_mismatch (own), up against dn at trim 17 | at most 10% | 6.69 | 7.17 | 1.92 | pump bench |
| detector_reset (own), reset pulse | 150 to 300 ps | 207 | 292 | 152 | pump bench |
| divider_speed (own), highest input frequency | at least 1183 MHz | 2000 | 1200 | 2500 | div bench |
| bandwidth, phase margin, N-step settling, cold start | | not built | | | model bench |
| jitter, reference spur, supply ripple, slave error | | not built | | | |
| model against transistors, logic, flow, monitor | | not built | | | |

Figures of the block benches, also from the schematic:

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| vbg (the bandgap's ladder top), V | 0.8004 | 0.7954 | 0.8083 | bias bench |
| iref, uA | 10.26 | 9.12 | 11.57 | bias bench |
| vref in a regulator, V | 0.8504 | 0.8482 | 0.8553 | bias bench |
| preset taps, V | 0.425, 0.550, 0.675 | 0.423, 0.547, 0.671 | 0.428, 0.555, 0.682 | bias bench |
| vreg with a ring-like load, V | 0.8501 | 0.8441 | 0.8559 | reg bench |
| regulator rejection at 20 MHz, dB | 21.95 | 23.5 | 19.82 | reg bench |
| pump up/dn at trim 17, uA | 16.45 / 17.09 | 16.19 / 16.88 | 17.05 / 17.32 | pump bench |
| pump mismatch over 0.30 to 0.80 V, % | 6.69 | 7.17 | 1.92 | pump bench |
| detector reset pulse, ps | 207 | 292 | 152 | pump bench |
| divider, highest input frequency, MHz | 2000 | 1200 | 2500 | div bench |
| tune copy error at 0.30 V, mV | 1.80 | 3.52 | 1.07 | tune bench |
| tune filter time constant, ns | 10.06 | 12.34 | 8.13 | tune bench |
| tile buffer rise / fall into 200 fF, ps | 51.8 / 47.0 | 76.8 / 71.2 | 35.4 / 33.3 | tune bench |
| lock point: band, tune, Kvco, trim | 1, 0.590 V, 817 MHz/V, 7 | 0, 0.546 V, 757 MHz/V, 8 | 2, 0.543 V, 818 MHz/V, 7 | loop bench |
| tile against master in lock, % | -0.0006 | -0.0012 | -0.0205 | loop bench |

Every figure comes from the schematic: transistors of the kit with junction areas from the kit's models and estimated wire loads, nothing extracted. Figures marked "not built" stand in `signoff/pending` with their reason.

## Getting started

You need the machine image's EDA tools (ngspice, xschem, OpenVAF, Icarus Verilog), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the closed loop at typical (about 25 minutes on one core):

```
make loop
```

Install the packages, build everything and run the tests and every sign-off configuration, as CI does:

```
bash .ci/run
```

`make test` runs the same tests and configurations without the installation step. While designing, `make sim BENCH=ring CORNER=slow` runs one bench at one corner.

## Operation

After reset the control logic (not built yet) enables the bias and regulators, presets tune from one of three taps of the bandgap, searches the band whose ring count matches the reference, trims the pump current to hold the loop bandwidth, and then releases the preset and enables the pump. The master loop then holds its ring at N x fref. Every slave ring receives the same band code and a copy of the tune current, so it runs at the master's frequency to within its mismatch.

The ring's gain is positive: a higher tune runs the ring faster, so the detector drives the pump without exchange. Band code 0 is the fastest band.

## Blocks

Leaf cells are xschem schematics in `design/`. The levels above them are hand-written SPICE in `spice/`. The build netlists each leaf into `build/spice/`.

| Cell | Ports | Function |
|---|---|---|
| pfd | ref fb up upb dn dnb vdd vss | Tri-state detector of dynamic flip-flops, 150 to 300 ps reset pulse |
| cp | up upb dn dnb trim0..trim5 en icp out vdd vss | Current-steering pump, 1 uA x trim, amplifier holds the dummy node at out |
| lpf | tune preset vpreset vss | R1 12 kOhm rppd in series with C1 40 pF, C2 2 pF, preset switch |
| tunebuf | tune itune0..itune2 en vdd vss | Amplifier forces tune across an rppd, mirrored to one current per ring |
| tunefilt | in out vss | Matched rppd and cap_cmim, 10 ns, turns itune back into tune |
| ring_stage | inp inn outp outn tune vreg vss | Delay stage with cross-coupled pair and tuned foot |
| band_bank | node b0 b1 b2 vss | Binary cap_cmim bank switched by NMOS |
| lvlsh | inp inn out vreg vdd vss | Restores the ring's swing to vdd |
| tspc_dff, tspc_cnt, tspc_and4 | see the schematics | TSPC flip-flop, counter bit and flag flip-flop of the divider |
| bias | en psel0 psel1 vpreset icp iref0..iref2 vdd vss | npn13G2 bandgap, reference currents and preset taps |
| reg | en iref vreg vdd vss | PMOS-pass regulator, vref = iref x rppd against its own vss |
| tilebuf | in out vdd vss | Inverter chain for the 200 fF tile clock |
| ring | tune b0 b1 b2 outp outn vreg vss | Four stages crossed at the wrap, one bank on each output |
| div | clk n0..n3 out vdd vss | Divide by 5 to 10, TSPC only |
| master | ref n0..n3 b0..b2 trim0..trim5 preset psel0 psel1 en cp_en fb tune itune1 itune2 iref1 iref2 vdd vss | The PLL around the master ring, with bias and tune broadcast |
| slave | itune iref b0 b1 b2 en clk vdd vss | One tile's clock |
| abetra | ref n0..n3 b0..b2 trim0..trim5 preset psel0 psel1 en cp_en fb tune clk_tile vdd vss | Master with one tile and a dummy load for a second |

The master has more ports than its first plan: `cp_en` enables the pump apart from the bias, and `itune1`, `itune2`, `iref1` and `iref2` carry the broadcast to the tiles.

## Benches

Each bench is a Tcl command bench in `benches/` that writes plain ngspice decks around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Clocks come from a source with a series resistance and 100 ps edges, and each block is loaded by its next stage.

| Bench | What it runs |
|---|---|
| ring | Every band at both ends of the tune window, the ring loaded by its level shifter; starts from the latched state |
| pump | Detector into pump into filter; pump current against trim and output voltage, reset pulse, charge at lock, preset |
| div | Every N at 500 MHz, highest input frequency, power |
| bias | Bandgap, reference currents, preset taps and a regulator's vref |
| reg | Regulator with a ring-like load: vreg, dropout, 20 MHz rejection |
| tune | Tune broadcast accuracy, tunefilt time constant, tile buffer edges (no row yet, so `signoff run` does not run it; run it with `make sim BENCH=tune`) |
| loop | Whole transistor loop with one tile (see below) |
| model | Behavioural loop of Verilog-A ring, pump and filter with XSPICE detector and divider, typical parameters only |

### Closed loop

The loop bench first searches the band and tune at which the ring alone runs at 500 MHz at its corner, and sets the trim from the ring's measured gain there (trim = 17 x 350 MHz/V / Kvco). It then runs the ring behind its regulator and bias until the regulator has settled, and starts the whole loop from that state, with the pump disabled and the reference running. The pump is enabled just before the reference edge that leads the feedback edge by 2 ns, and the loop runs 110 reference cycles (2.2 us). The figures are taken over the last ten reference cycles. No ideal element stands between the blocks: the only ideal parts are the supply, the reference source behind 50 Ohm, the pump enable behind 1 kOhm and the 200 fF tile load (a cap_cpara).

500 ns of the whole loop took 253 s of CPU at typical, with 55 accepted time points in each ring cycle. The 2.26 us settling run takes 23 to 27 minutes of CPU a corner, under the 30 minutes a corner that the specification allows for the direct form, so CI runs the whole transistor loop at every corner. The whole CI run took 36 minutes on 8 cores. Closed loop on transistors, in `doc/`, has the details and the loop's response.

## Measurement scripts

`scripts/measure.tcl` finds edges, periods, frequency, phase error between two edge trains and supply power in ngspice's `wrdata` output. `scripts/loop_linear.tcl` computes crossover, phase margin, closed-loop bandwidth and peaking of the linear loop. Both are tested by `tests/all.tcl` on signals with known answers, on a file written by ngspice, and on missing or garbled input. A test listed in `tests/misses.txt` is printed as a miss and does not fail the run.

## Documents

The folder `doc/` holds three documents:

- Design review lists the faults that the review of the plan found, their fixes and the bench or run that covers each.
- Design failures keeps each design failure with its cause and fix.
- Closed loop on transistors describes the loop bench, its run time and its result at typical.
