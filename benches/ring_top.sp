ring band 0 at the top of the tune window behind its bias and regulator
.include $ROOT/spice/ring.sp
.include $ROOT/spice/broadcast_load.sp
.options method=trap reltol=2e-3 trtol=10

* supply, bias and regulator
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
xbias en 0 0 vpreset icp iref0 iref1 iref2 vdd 0 bias
xspare1 iref1 0 0 rppd w=1u l=245.05u
xspare2 iref2 0 0 rppd w=1u l=245.05u
xpump icp icp 0 0 sg13_lv_nmos w=1u l=8u m=14
xreg en iref0 vreg vdd 0 reg

* tune path from the loop-filter node at the top of the window, the other outputs on tile legs
vloop loop 0 0.80
xtunebuf loop itune0 itune1 itune2 itune3 itune4 itune5 itune6 itune7 itune8 itune9 itune10 itune11 itune12 itune13 itune14 itune15 itune16
+ en vdd 0 tunebuf
xtunefilt itune0 tune vreg 0 tunefilt
xleg1 itune1 vdd 0 tile_leg
xleg2 itune2 vdd 0 tile_leg
xleg3 itune3 vdd 0 tile_leg
xleg4 itune4 vdd 0 tile_leg
xleg5 itune5 vdd 0 tile_leg
xleg6 itune6 vdd 0 tile_leg
xleg7 itune7 vdd 0 tile_leg
xleg8 itune8 vdd 0 tile_leg
xleg9 itune9 vdd 0 tile_leg
xleg10 itune10 vdd 0 tile_leg
xleg11 itune11 vdd 0 tile_leg
xleg12 itune12 vdd 0 tile_leg
xleg13 itune13 vdd 0 tile_leg
xleg14 itune14 vdd 0 tile_leg
xleg15 itune15 vdd 0 tile_leg
xleg16 itune16 vdd 0 tile_leg

* band 0 and the ring with its level shifter and tile buffer
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
xring tune b0 b1 b2 outp outn vreg 0 ring
xshift outp outn clk vreg vdd 0 lvlsh
xbuffer clk clk_tile vdd 0 tilebuf
xwclk clk 0 cparasitic c=5f
xtileload clk_tile 0 cparasitic c=200f

* Hold the ring in its common-mode state for the operating point, the first stage a little apart
.ic v(xring.p1)=0.61 v(xring.n1)=0.57 v(xring.p2)=0.09 v(xring.n2)=0.09 v(xring.p3)=0.59 v(xring.n3)=0.59 v(outp)=0.09 v(outn)=0.09

* Time ten cycles once the regulator has taken the ring's running current
.control
save clk vreg
tran 10p 30n 0 20p
meas tran ta when v(clk)=0.6 rise=8
meas tran tb when v(clk)=0.6 rise=18
let top_band_mhz = 10 / (tb - ta) / 1e6
print top_band_mhz
meas tran vreg_v avg v(vreg) from=$&ta to=$&tb
.endc
.end
