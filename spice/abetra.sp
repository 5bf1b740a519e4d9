* ABETRA master with one tile

* Tiles 2 to 16 stand in as their tune legs (spice/broadcast_load.sp), so the
* tune broadcast carries the full chip's load, and tile two's reference output
* ends in its reference resistor.
.subckt abetra ref n0 n1 n2 n3 b0 b1 b2 trim0 trim1 trim2 trim3 trim4 trim5
+ preset psel0 psel1 en clk_en cp_en fb tune clk_tile vdd vss

xmaster ref n0 n1 n2 n3 b0 b1 b2 trim0 trim1 trim2 trim3 trim4 trim5
+ preset psel0 psel1 en cp_en fb tune
+ itune1 itune2 itune3 itune4 itune5 itune6 itune7 itune8
+ itune9 itune10 itune11 itune12 itune13 itune14 itune15 itune16
+ iref1 iref2 vdd vss master

* Tile one
xtile1 itune1 iref1 b0 b1 b2 en clk_en clk_tile vdd vss slave

* Tiles two to 16 as tune legs, their lift from vdd
xleg2 itune2 vdd vss tile_leg
xleg3 itune3 vdd vss tile_leg
xleg4 itune4 vdd vss tile_leg
xleg5 itune5 vdd vss tile_leg
xleg6 itune6 vdd vss tile_leg
xleg7 itune7 vdd vss tile_leg
xleg8 itune8 vdd vss tile_leg
xleg9 itune9 vdd vss tile_leg
xleg10 itune10 vdd vss tile_leg
xleg11 itune11 vdd vss tile_leg
xleg12 itune12 vdd vss tile_leg
xleg13 itune13 vdd vss tile_leg
xleg14 itune14 vdd vss tile_leg
xleg15 itune15 vdd vss tile_leg
xleg16 itune16 vdd vss tile_leg

* Spare reference output, loaded as a tile regulator's reference string
xdummyref iref2 vss vss rppd w=1e-6 l=245.05e-6 b=0

* Broadcast wires to the tiles, about 1 mm of minimum-width metal each
xwitune1 itune1 vss cparasitic c=150f
xwiref1 iref1 vss cparasitic c=150f
xwiref2 iref2 vss cparasitic c=150f
xwb0 b0 vss cparasitic c=150f
xwb1 b1 vss cparasitic c=150f
xwb2 b2 vss cparasitic c=150f
xwclk_en clk_en vss cparasitic c=150f
.ends abetra
