# ABETRA

ABETRA is a clock generator for the compute tiles of a many-tile accelerator on IHP SG13G2 at 1.2 V. A master charge-pump PLL locks a four-stage pseudo-differential ring oscillator to a 50 MHz reference at N x 50 MHz, with N from 5 to 10 (250 to 500 MHz). The master broadcasts its tune, as a current, and its 3-bit band code to identical slave rings, one in each tile. Each tile turns the tune current back into a voltage against its own ground and runs its ring from its own PMOS-pass regulator, so it makes its clock locally without a clock spine. This is master-slave replica tuning, after the compensation scheme of Vornicu, Carmona-Galán and Rodríguez-Vázquez, "Compensation of PVT Variations in ToF Imagers with In-Pixel TDC" (Sensors, 2017), Sections 2 and 3. Each ring stage is tuned by a transmission-gate variable resistor placed as in that paper's delay cell (Section 2.2).

```
 ref 50 MHz ─►┌─────┐ up/dn ┌────┐      ┌─────┐ tune ┌─────────┐  itune0..16 (master, 16 tiles)
              │ pfd ├──┬───►│ cp ├─────►│ lpf ├─────►│ tunebuf ├──┬──────────────────────► to each tile
         ┌───►└─────┘  │    └────┘      └─────┘      └─────────┘  ▼
         │             │                                   ┌──────────┐   ┌──────────┐   ┌──────────┐
         │   ┌─────────┐   fb   ┌────────┐                 │ tunefilt ├──►│ ring (M) │◄──┤ reg (M)  │◄─ iref
         ├───┤ div ÷N  │◄───────┤ lvlsh  │◄────────────────┴──────────┘   └──────────┘   └──────────┘
         │   └─────────┘        └────────┘
 ┌──────┐│ iref, icp, taps ┌────────────────────────────────────────────────────────┐
 │ bias ││────────────►    │ abetra_ctrl (clk_ref, clk_fb, clk_bus): band, n, trim,  │
 └──────┘└────────────────►│ preset, psel, cp_en, clk_en, registers                 │
                           └────────────────────────────────────────────────────────┘
 tile k:  itune ─► tunefilt ─► ring (S) ◄─ reg (S) ◄─ iref    ring (S) ─► lvlsh ─► clkgate ─► tilebuf ─► clk_tile (200 fF)
```

## Results

The specification's rows and the project's own rows (marked own), as the sign-off configuration holds them. Every figure comes from the spec group of one `signoff run signoff/abetra.toml` in a CI run on a clean clone (`bash .ci/run`, commit bb43596), whose spec group ended OPEN with every failing item in `signoff/pending`. Each figure names its bench and says whether it comes from the schematic or the model. Nothing is extracted yet. Stretch rows gate nothing.

| Row | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| range_low, lowest frequency of the slowest band | at most 250 MHz | 163.7 | 117.4 | 232.3 | ring bench, schematic |
| range_low_fast_hot (own), range_low at the fast corner but 125 C | at most 250 MHz | | | 241.4 | ring bench, schematic |
| range_high, highest frequency of the fastest band | at least 500 MHz | 899.2 | 698.0 | 1164 | ring bench, schematic |
| band_overlap, smallest overlap of adjacent bands | at least 5% | 9.85 | 6.90 | 11.74 | ring bench, schematic |
| bandwidth_low, after trim over every band and N | at least 1 MHz | 1.174 | 1.355 | 1.203 | model bench, model |
| bandwidth_high, after trim over every band and N | at most 3 MHz | 2.866 | 2.814 | 2.750 | model bench, model |
| phase_margin, after trim over every band and N | at least 50 deg | 63.5 | 59.7 | 65.7 | model bench, model |
| n_step_settling, every slave within 1% | at most 2 us | 0.302 | 0.336 | 0.819 | model bench, model |
| cold_start, N values that fail to lock | 0 | 0 | 0 | 0 | model bench, model with the logic in d_cosim |
| lock_typ_phase and lock_phase, largest phase error over the last ten cycles | at most 400 ps | 34.8 | 26.0 | 144.2 | loop bench, schematic, settling run |
| lock_typ_frequency and lock_frequency, frequency error over the last ten cycles | at most 0.1% | 0.0027 | 0.0247 | 0.0031 | loop bench, schematic, settling run |
| static_phase_error (stretch), mean phase error over the last ten cycles | at most 150 ps | 32.2 | 9.3 | 137.6 | loop bench, schematic, settling run |
| power, master loop with bias and one tile at 500 MHz | at most 16 mW | 8.26 | | | loop bench, schematic |
| model_settling and model_overshoot, model against transistors at N = 10 | at most 20% | 6.2, 8.3 | 22.2 (missed), 36.0 (missed) | 13.3, 3.2 | loop bench, schematic against model, settling run |
| model_settling_low and model_overshoot_low (own), the same at N = 5 | at most 20% | | 10.0, 30.2 (missed) | | loop_low bench, schematic against model, settling run |
| logic_bench, failed checks | 0 | 0 | | | logic bench, RTL |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic bench, RTL in Icarus |
| ring_latch_start (own), latched starts that fail within 40 ns | 0 | 0 | 0 | 0 | ring bench, schematic |
| ring_gate_share (own), smallest share of a gate half in a rising edge's charge | at least 10% | 10.86 | 11.15 | 10.88 | ring bench, schematic |
| ring_kvco (own), largest gain inside 250 to 500 MHz | at most 450 MHz/V | 399.2 | 362.7 | 422.8 | ring bench, schematic |
| ring_kvco_low (own, stretch), smallest gain inside 250 to 500 MHz | at least 150 MHz/V | 168.4 | 163.3 | 168.2 | ring bench, schematic |
| ring_gain_ratio (own), largest gain ratio within a band | at most 3 | 1.77 | 1.74 | 1.67 | ring bench, schematic |
| ring_bank_q (own), smallest Q of a band bit's capacitors at 700 MHz | at least 10 | 18.6 | 12.3 | 24.2 | ring bench, schematic |
| ring_drift (own), largest band drift from -40 to 125 C at the trim taps and the window's ends | at most 4% | 3.18 | | | ring bench, schematic |
| ring_top_band (own), band 0 at the top of the window, at -40 and 125 C | at least 705 MHz | 895.5, 919.6 | 664.5 (missed), 710.2 | 1172.7, 1154.1 | top band deck, schematic |
| bias_vref (own), vref referred to vreg | 0.833 to 0.867 V | 0.8507 | 0.8368 | 0.8585 | bias bench, schematic |
| bias_iref_headroom (own), smallest margin of the iref outputs above saturation | at least 0.1 V | 0.306 | 0.250 | 0.362 | bias bench, schematic |
| regulator_output (own), vreg with the running ring as load | 0.833 to 0.867 V | 0.8492 | 0.8383 | 0.8562 | reg bench, schematic |
| regulator_impedance (own), worst Zout over a tenth of the ring's resistance | at most 1 | 0.510 | 0.669 | 0.416 | reg bench, schematic |
| regulator_rejection_5mhz, _20mhz, _50mhz (own), worst of -40 and 125 C | at least 26 dB | 39.5, 30.6, 31.1 | 40.1, 29.1, 33.2 | 38.8, 31.4, 28.2 | rejection bench, schematic |
| regulator_rejection_corner_temp (own), smallest of the three at the corner's own temperature | at least 26 dB | 30.5 | 30.2 | 28.2 | reg bench, schematic |
| regulator_step_settle (own), vreg within 0.2 mV after a 50 mV supply step | at most 200 ns | 36.0 | 45.5 | 26.6 | reg bench, schematic |
| tune_step_share (own), share of the settled change 50 ns after a tune step | at least 0.9 | 0.986 | 0.969 | 0.967 | tunestep bench, schematic |
| preset_count_share (own), share of the tap span that the trim counts see | at least 0.97 | 1.0000 | 0.9996 | 1.0000 | preset bench, schematic |
| pump_mismatch (own), over trims 10 to 58 and the tune window | at most 10% | 4.66 | 5.95 | 8.47 | pump bench, schematic |
| detector_reset (own) | 150 to 300 ps | 211.7 | 290.1 | 160.1 | pump bench, schematic |
| pump_disable (own), charge after en falls | at most 2 ns | 1.47 | 1.50 | 1.35 | pump bench, schematic |
| divider_speed (own), highest input frequency | at least 1183 MHz | 1500 | 1200 | 1500 | div bench, schematic |
| tune_copy_error (own) | at most 5 mV | 2.90 | 4.29 | 3.58 | tune bench, schematic |
| tune_mirror_margin (own), smallest margin of the tunebuf outputs above saturation | at least 0.1 V | 0.079 (missed) | -0.013 (missed) | 0.159 | tune bench, schematic |
| tile_ground_offset (own), tile ring shift for 10 mV of ground offset at three tunes | at most 0.2% | 0.125 | 0.162 | 0.127 | tune bench, schematic |
| tile_agreement (own), two identical tiles in the same run | at most 0.02% | 0.007 | 0.010 | 0.007 | tune bench, schematic |
| tile_clock_supply (own), ring to tile clock delay against tile supply | at most 0.3 ps/mV | 0.054 | 0.134 | 0.033 | tile bench, schematic |
| tile_clock_duty (own), tile clock high time at 500 MHz | 45 to 55% | 50.8 | 52.4 | 50.0 | tile bench, schematic |
| clock_gate_glitch, clock_gate_pass and clock_gate_stop (own), short pulses and edges counted while clk_en toggles | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | tile bench, schematic |
| lock_edge_count and lock_correction_sign (own) | 0 | 0, 0 | 0, 0 | 0, 0 | loop bench, schematic |
| jitter, reference spur, supply ripple, slave error | | not built | | | |
| flow, frequency monitor, drawn slave | | not built | | | |

The divider row's 1183 MHz is 1.2 times the first cut's fastest ring. The repaired ring's fastest band asks for 1079, 838 and 1397 MHz at typ, slow and fast, which the divider meets at every corner. The model rows hold with KTRIM 2200, which calibration turns into trims 17 to 27 over every band and N at the three corners (model bench). The pump bench holds its rows over trims 10 to 58. Band 0 misses 705 MHz at slow and -40 C (ring_top_band, 664.5 MHz), and the tunebuf's outputs keep less than 0.1 V above saturation at typ and slow (tune_mirror_margin), because they drive the ring's lifted tune. Both rows stand in `signoff/pending` with their causes and attempts, as do model_settling and model_overshoot at slow and model_overshoot_low, where the model settles faster and swings back less than the transistors. At fast the loop's last ten cycles still lie on the swing-back, about 110 ps below the pump's static error, which it reaches only over several microseconds, so the stretch row static_phase_error reads the swing-back there (137.6 ps against its 150).

Figures of the block benches from the same run, schematic:

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| vbg (the bandgap's ladder top), V | 0.7978 | 0.7709 | 0.8091 | bias bench |
| iref slope, ppm/K | -327 | -342 | -327 | bias bench |
| regulator output impedance at 1 and 10 MHz, Ohm | 3.6, 4.3 | 6.3, 7.1 | 2.4, 2.7 | reg bench |
| tunebuf bandwidth at 0.30 V, MHz, and power at 0.55 V, uW | 17.1, 1025 | 11.2, 935 | 58.1, 1148 | tune bench |
| tune lag from a 10 mV step to the master's ring and to a tile's ring, ns | 13.0, 15.1 | 17.0, 19.6 | 11.2, 12.9 | tunestep bench |
| fitted tune-path lag to the master ring and to a tile, ns | 13.7, 16.0 | 19.8, 22.6 | 12.1, 13.9 | model bench |
| fitted R1, C1, C2 | 23.35 kOhm, 100.1 pF, 0.77 pF | 26.18 kOhm, 110.2 pF, 0.84 pF | 20.84 kOhm, 90.1 pF, 0.69 pF | model bench |
| lock point: band, tune, Kvco, trim | 2, 0.657 V, 384 MHz/V, 23 | 1, 0.639 V, 394 MHz/V, 25 | 3, 0.479 V, 432 MHz/V, 19 | loop bench |
| settling to 100 ps after a 2 ns step, transistors and model, ns | 320, 340 | 360, 280 | 300, 340 | loop bench, schematic and model |
| overshoot past the pump's static error, transistors and model, ps | 116.3, 106.7 | 145.3, 92.9 | 122.3, 118.4 | loop bench, schematic and model |
| CPU of the transistor run and of the whole bench, s | 605, 745 | 454, 730 | 592, 938 | loop bench, CPU varies with the machine's load |
| tile against master over the last ten cycles, % | -0.0006 | -0.0071 | -0.0059 | loop bench |
| power of the master loop with bias and one tile, mW | 8.21 | 6.48 | 10.32 | loop bench |

The crossings of the corner ranges (slow and cold, fast and hot at low supply, passives against transistors) are recorded in Crossings, in `doc/`, from one run of each block's shortest bench outside CI. The tune step and the preset meet every row there, and the bandgap starts at slow and cold. The pump, rerun there with its 0.39 uA unit, holds every row but its mismatch at fast and hot with a low supply (15.4% at trim 10 against 10%). At slow and cold band 0 tops at 664.5 MHz, the divider's level shifter stops toggling above 900 MHz, the tunebuf's amplifier makes a copy error of 9.1 mV at 0.30 V, and the tile clock path moves 0.35 ps a mV. At fast and hot with a low supply the gate's PMOS half carries 9.92% of a rising edge against 10. With fast transistors and slow passives the largest gain inside 250 to 500 MHz reads 458.1 MHz/V against 450. With the passives crossed vref leaves its window both ways, and band 0 tops at 639.7 MHz with slow transistors and fast passives. Each miss stands in `signoff/pending`.

## Getting started

You need the machine image's EDA tools (ngspice, xschem, OpenVAF, Icarus Verilog, Yosys), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the closed loop at typical as CI runs it, the whole transistor loop and the model from the same 2 ns phase step until both have settled:

```
make loop
```

Install the packages, build everything and run the tests and every sign-off configuration, as CI does:

```
bash .ci/run
```

`make test` runs the same tests and configurations without the installation step. While designing, `make sim BENCH=ring CORNER=slow` runs one bench at one corner. `make loop-settle CORNER=slow LOOP_BENCH=loop_low` runs the closed loop at one corner and N (10 for the bench `loop`, 5 for `loop_low`), and `make -j2 crossings`, which stays outside CI, runs each block's shortest bench at the crossings of the corner ranges.

## Operation

Hold rst_n low until vdd is within 1.14 to 1.26 V. After reset, abetra_ctrl enables the bias and regulators, closes every tile clock gate and presets tune to the middle tap of the bandgap ladder with the pump off. It then searches the band by counting feedback cycles against the reference (three steps over 128-cycle windows, then the neighbouring band), counts 512 reference cycles at the low and high taps (0.425 and 0.675 V on the ladder) to find the count difference dC, checks that the target lies within the two counts extended by dC/2 at each end, and sets trim = round(KTRIM / dC), which holds Icp x Kvco / N and with it the loop bandwidth. It then releases the preset, enables the pump with the trim boosted as after an N change (below), waits 384 reference cycles for the loop to acquire and, after two 1024-cycle windows within one count of the target, declares lock and opens the tile clock gates. The selected tap reaches C1 through the tap buffer, a unity-gain amplifier that runs only while preset is high, and an 80 um preset switch onto C1, so tune settles on each tap well inside the 32-cycle hold (fitted time constants of at most 0.17 us at the sign-off corners) and the count windows see at least 99.9% of the tap span (preset bench). The buffer's offset lifts the taps that tune settles on by 1 to 10 mV, to 0.434 and 0.676 V at typ, and calibration and the model both work from those. Every slave ring receives the same band code and a copy of the tune current, so it runs at the master's frequency to within its mismatch.

In lock, a 256-cycle window off by two counts raises loss of lock. A lost reference is detected on the feedback clock, and an over-long down pulse from the detector turns the pump off at once, so tune holds and the slaves keep their frequency. A new N is applied just after the divider's output edge. After a new N inside the band the trim is doubled, held to 63, for 40 reference cycles (0.8 us) and then stepped down by one every 3 reference cycles, so a 20% step from N = 5 to 6 settles without slipping for long and the pump's current never halves while the phase error still stands at several ns. A new N outside the band starts calibration again. The reference-loss watch is armed at the first 1024-cycle lock window, not at the release of the preset.

The ring's gain is positive: a higher tune runs the ring faster, so the detector drives the pump without exchange. Band code 0 is the fastest band.

## Registers

The register block runs on the host's clk_bus, so status stays readable when the reference stops. Addresses are word addresses.

| Address | Register | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 start, 2 auto_recal, 3 override | enable, auto_recal | start reads 0; override uses BAND and TRIM as written |
| 1 | NDIV | 3:0 | 10 | N from 5 to 10; other values are refused and flagged |
| 2 | BAND | 2:0 | 0 | Forced band; reads the band in use |
| 3 | TRIM | 5:0 | 17 | Forced trim; reads the trim in use |
| 4 | KTRIM | 11:0 | 2200 | Trim constant |
| 5 | STATUS | 0 locked, 1 lol, 2 ref_lost, 3 cal_fail, 4 busy, 5 ndiv_error, 11:8 state | 0 | lol, ref_lost, cal_fail and ndiv_error are sticky and clear on read |
| 6 | DCOUNT | 9:0 | 0 | Last count difference |
| 7, 8, 9 | MON_SEL, MON_COUNT, MON_FLAGS | 4, 9, 16 | 0 | Frequency monitor, not built yet |

A write in the first two bus clocks after reset is lost while the bus domain leaves reset.

## Blocks

Leaf cells are xschem schematics in `design/`. The levels above them are hand-written SPICE in `spice/`, and the logic is SystemVerilog in `rtl/`. The build netlists each leaf into `build/spice/`.

| Cell | Ports | Function |
|---|---|---|
| pfd | ref fb up upb dn dnb vdd vss | Tri-state detector of dynamic flip-flops, 150 to 300 ps reset pulse |
| cp | up upb dn dnb trim0..trim5 en icp out vdd vss | Current-steering pump, 0.39 uA x trim, amplifier holds the dummy node at out, en gates the switch drives |
| lpf | tune preset vpreset vss | R1 23.4 kOhm rppd in series with C1 100 pF, C2 0.75 pF, 80 um preset switch onto C1 |
| tapbuf | in en preset out vdd vss | Unity-gain follower from the selected bias tap to the preset switch, on while en and preset are both high; off, it passes the tap through so the open switch keeps its gate below both ends |
| tunebuf | tune itune0..itune16 en vdd vss | Amplifier forces tune across an rppd, and a source follower drives the mirror gates of one current output for each ring, the master and 16 tiles |
| tunefilt | in out vreg vss | Matched rppd pair and a small cap_cmim, turns itune back into tune with a 0.15 V lift from vreg |
| ring_stage | inp inn outp outn tune vreg vss vg | Delay stage with a transmission gate between pull-up and output, cross-coupled pair, a drift load on each output through a switch biased at vg, and the divider that makes vg from vreg |
| band_bank | node b0 b1 b2 vss vg | Binary cap_cmim bank switched by NMOS, each weight with a drift share that couples through a switch biased at vg |
| lvlsh | inp inn out vreg vdd vss | Restores the ring's swing to vdd with a balanced duty cycle, only its output stage on the tile supply |
| clkgate | in en out vdd vss | Glitch-free tile clock gate, the clock through one transmission gate, a short delay line timing only the latch window |
| tspc_dff, tspc_cnt, tspc_and4 | see the schematics | TSPC flip-flop, counter bit and flag flip-flop of the divider |
| bias | en psel0 psel1 vpreset icp iref0..iref2 vdd vss | npn13G2 bandgap, reference currents with a temperature slope, preset taps |
| reg | en iref vreg vdd vss | PMOS-pass regulator, vref = iref x rppd against its own vss, its amplifier's tail a resistor below the input pair |
| tilebuf | in out vdd vss | Two inverters for the 200 fF tile clock |
| ring | tune b0 b1 b2 outp outn vreg vss | Four stages crossed at the wrap, one bank on each output |
| div | clk n0..n3 out vdd vss | Divide by 5 to 10, TSPC only |
| master | ref n0..n3 b0..b2 trim0..trim5 preset psel0 psel1 en cp_en fb tune itune1..itune16 iref1 iref2 vdd vss | The PLL around the master ring, with bias, tap buffer and tune broadcast |
| slave | itune iref b0 b1 b2 en clk_en clk vdd vss | One tile's clock, gated by clk_en |
| abetra | ref n0..n3 b0..b2 trim0..trim5 preset psel0 psel1 en clk_en cp_en fb tune clk_tile vdd vss | Master with one tile, the other 15 tune outputs on tile legs (a tunefilt and 150 fF of wire each) |
| abetra_ctrl | rst_n clk_ref clk_fb clk_bus up dn bus_* bias_en psel preset cp_en band trim ndiv clk_en locked | Sequencer, band search, trim, lock detection, reference-loss detection, registers |

The master has more ports than its first plan: `cp_en` enables the pump apart from the bias, and `itune1` to `itune16`, `iref1` and `iref2` carry the broadcast to the tiles.

## Benches

Each bench is a Tcl command bench in `benches/` that writes plain ngspice decks around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, because each one searches a lock point or fits a model. Clocks come from a source with a series resistance and real edges, every block is fed from its real neighbour, and each block is loaded by its next stage.

| Bench | What it runs | CPU a corner, single runs on a shared machine |
|---|---|---|
| ring | Every band at five tunes (one deck a tune level, stepping through the bands), the ring behind its regulator and bias, tuned from the loop-filter node through tunebuf and tunefilt, loaded by its level shifter and the tile buffer; the gate halves' charge, the gain, the supply resistance, latched starts, the bank's Q at 700 MHz, and at typ the drift of every band from -40 to 125 C at the trim taps and the window's ends | 2.7 min at slow, 1.8 min at fast, 4.3 to 5.4 min at typ (two decks at once) |
| ring_top | Band 0 at the top of the tune window behind its bias, regulator, tunebuf and tunefilt, at -40 and 125 C (a plain deck) | 10 s a run |
| tunestep | A 10 mV step at the loop-filter node through tunebuf and tunefilt into the ring behind its regulator and bias: share of the settled change 50 ns after the step, Kvco behind the regulator | 2 min |
| reg | Regulator fed by the bias block and loaded by the running ring and level shifter: vreg, output impedance against the ring's own incremental resistance at 0.1, 1 and 10 MHz, rejection at 5, 20 and 50 MHz at the corner's own temperature, and vreg's settling after a 50 mV tile supply step | 3.2 min at typ |
| rejection | The regulator bench's lock point, running start and rejection at 5, 20 and 50 MHz alone, at -40 and 125 C at every corner | 1.3 min a run at typ, 2.6 min a corner |
| bias | Bandgap start, reference currents and their temperature slope, preset taps, a regulator's vref referred to vreg, and the iref outputs' headroom and output resistance from their operating points at -40 C, the corner's temperature and 125 C | under 10 s |
| preset | The bias block, tap buffer, loop filter, idle pump and loaded broadcast with psel stepped as calibration steps it (middle, low, high, middle) with the sequencer's hold and 512-cycle counts: the taps at DC, the share of the tap span that the count windows see, and a first-order fit of each step | under 20 s |
| pump | Detector into pump into filter with icp from the bias block, loaded by the tune buffer; mismatch over the trims in use and the tune window, reset pulse, pump turn-off, charge at lock, preset | 4 to 5 min |
| div | Every N, highest input frequency, power, each divider driven by a level shifter | 2 min |
| tune | Copy error and output margin of the 17-output broadcast, and four tiles on one broadcast with a tile's ground 10 mV above and below the master's at three tunes, judged with a step at which two identical tiles agree within 0.02% | 4.3 to 4.7 min at typ |
| tile | Three tiles behind their own regulators on the 17-output broadcast: the clock path's delay with the tile supply 15 mV up and down, the tile clock's duty, and the clock gate toggled at pseudo-random times with its edges counted while clk_en is low and high | 3.2 to 3.6 min at typ |
| model | Fits every block at its corner, then the linear loop over every band and N after trim, N steps and cold starts on the model with the logic in d_cosim | 13 to 17 min (two decks at once, more on idle cores, 5 min wall with four) |
| loop, loop_low | Lock point on the transistor ring, then the whole transistor loop with its tile and the model, both from a 2 ns phase step until settled and ten reference cycles more, at N = 10 at every corner (loop) and at N = 5 at slow (loop_low) | 10 to 20 min |
| logic | Reset test in Icarus, the self-checking cases in Icarus, and the cases where the analog loop matters around the model in ngspice | 5 min, once |

### Closed loop

The loop filter's zero sits about 22 times below crossover, so a 2 ns phase step settles within 100 ps in 300 to 400 ns on transistors, and CI runs the specification's first form: the whole transistor loop with its tile from a 2 ns phase step until it has settled and ten reference cycles more, at N = 10 at every corner and at N = 5 at slow, with the model fitted at the corner on the same step. The lock, static phase and power rows read the transistor run's last ten reference cycles. Settling is measured against the mean of those ten cycles, and overshoot from the pump's static error, measured on transistors at the loop's trim and tune, so that an offset shared by the model and the transistors cancels. Each loop bench prints the CPU seconds of its transistor run (`loop_cpu_s`) and of the whole bench (`bench_cpu_s`). Loop model and closed loop, in `doc/`, has the details.

### CI time

The latest CI run on a clean clone (`bash .ci/run` with an empty HOME, 8 cores, no other simulation running, commit bb43596) took 1465 s (24.4 minutes) against the 30 minutes that CI aims at. Its spec group took 1090 s and the planted faults' reruns 367 s, and `.ci/run` printed a CPU total of 10,196 s (user and system) for every process that it waited for. Of that, the whole transistor loop's settling runs took 605, 454 and 592 s at typ, slow and fast, and 517 s at N = 5 at slow, and their benches 730 to 938 s each. The regulator's rejection now runs in a bench of its own, at -40 and 125 C only, so the regulator bench no longer repeats its load and supply steps at those temperatures. The finished specification's benches will not fit a 2-core machine within CI's time, so the CPU total is stated here beside the wall time.

## Measurement scripts

`scripts/measure.tcl` finds edges, periods, frequency, pulse widths, division ratios, phase error between two edge trains, edge counts, correction signs, supply power, impedances and tones in ngspice's `wrdata` output. `scripts/loop_linear.tcl` computes crossover, phase margin, closed-loop bandwidth, peaking and the trim of the linear loop. Both are tested by `tests/all.tcl` on signals with known answers, on a file written by ngspice, and on missing or garbled input. A test listed in `tests/misses.txt` is printed as a miss and does not fail the run. The file is empty today.

## Documents

The folder `doc/` holds four documents:

- Design review lists the faults that the reviews found, their fixes and the bench or run that covers each.
- Design failures keeps each design failure with its cause and fix.
- Loop model and closed loop describes the model, its fits, the loop bench and their results.
- Crossings records each block's shortest bench at the crossings of the corner ranges.
