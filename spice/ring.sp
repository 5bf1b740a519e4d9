* Four-stage ring with band banks

.subckt ring tune b0 b1 b2 outp outn vreg vss

* stages, outputs crossed at the wrap
x1 outn outp p1 n1 tune vreg vss vg ring_stage
x2 p1 n1 p2 n2 tune vreg vss vg ring_stage
x3 p2 n2 p3 n3 tune vreg vss vg ring_stage
x4 p3 n3 outp outn tune vreg vss vg ring_stage

* one bank on every stage output, its drift share biased from the stages' vg
xbank1p p1 b0 b1 b2 vss vg band_bank
xbank1n n1 b0 b1 b2 vss vg band_bank
xbank2p p2 b0 b1 b2 vss vg band_bank
xbank2n n2 b0 b1 b2 vss vg band_bank
xbank3p p3 b0 b1 b2 vss vg band_bank
xbank3n n3 b0 b1 b2 vss vg band_bank
xbank4p outp b0 b1 b2 vss vg band_bank
xbank4n outn b0 b1 b2 vss vg band_bank

* wire loads of the nets that run past all four stages
xwtune tune vss cparasitic c=20f
xwb0 b0 vss cparasitic c=10f
xwb1 b1 vss cparasitic c=10f
xwb2 b2 vss cparasitic c=10f
xwvg vg vss cparasitic c=10f

.ends ring
