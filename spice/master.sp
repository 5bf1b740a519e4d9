* ABETRA master loop

* The ring's Kvco is positive, so a late feedback edge (up) must raise tune and
* the detector drives the pump straight. A ring with a negative Kvco would need
* up and dn exchanged at the pump.
.subckt master ref n0 n1 n2 n3 b0 b1 b2 trim0 trim1 trim2 trim3 trim4 trim5
+ preset psel0 psel1 en cp_en fb tune
+ itune1 itune2 itune3 itune4 itune5 itune6 itune7 itune8
+ itune9 itune10 itune11 itune12 itune13 itune14 itune15 itune16
+ iref1 iref2 vdd vss

* Bias and references
xbias en psel0 psel1 tap icp iref0 iref1 iref2 vdd vss bias
xtapbuf tap en preset vpreset vdd vss tapbuf

* Detector, pump and filter
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 cp_en icp tune vdd vss cp
xlpf tune preset vpreset vss lpf

* Tune broadcast to the master and 16 tiles, and the master's own tune filter
xtunebuf tune itune0 itune1 itune2 itune3 itune4 itune5 itune6 itune7 itune8
+ itune9 itune10 itune11 itune12 itune13 itune14 itune15 itune16 en vdd vss tunebuf
xtunefilt itune0 ring_tune vreg vss tunefilt

* Master ring behind its regulator
xreg en iref0 vreg vdd vss reg
xring ring_tune b0 b1 b2 outp outn vreg vss ring
xlvlsh outp outn clk vreg vdd vss lvlsh
xdiv clk n0 n1 n2 n3 fb vdd vss div

* Wire loads
xwfb fb vss cparasitic c=10f
xwtune tune vss cparasitic c=10f
xwref ref vss cparasitic c=5f
xwclk clk vss cparasitic c=5f
.ends master
