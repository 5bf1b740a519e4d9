* ABETRA slave tile clock

.subckt slave itune iref b0 b1 b2 en clk vdd vss

* Tune and supply, made against this tile's ground
xtunefilt itune ring_tune vss tunefilt
xreg en iref vreg vdd vss reg

* Ring, level restore and tile buffer
xring ring_tune b0 b1 b2 outp outn vreg vss ring
xlvlsh outp outn ring_clk vreg vdd vss lvlsh
xtilebuf ring_clk clk vdd vss tilebuf

* Wire loads
xwring ring_clk vss cparasitic c=5f
.ends slave
