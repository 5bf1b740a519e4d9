* Tile leg of the tune broadcast

* One tile's end of an itune output: its tune filter and about 1 mm of
* minimum-width wire. Every deck loads the tunebuf outputs that it does not
* use with one of these, so the mirror gate always carries all 17 outputs
* and their loads, and every lag is the full chip's.
.subckt tile_leg itune vreg vss
xtunefilt itune tile_tune vreg vss tunefilt
xwire itune vss cparasitic c=150f
.ends tile_leg
