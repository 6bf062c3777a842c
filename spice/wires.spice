* estimated wire loads, removed leaf by leaf once a layout is extracted
.subckt wires vss outp outn tail gate det vth ref

* tank nodes, pair to coil pads and the divider
cwoutp outp vss 60f
cwoutn outn vss 60f

* tail node between the pair and the tail cell, at the top
ctail tail vss 25f

cref ref vss 15f

.ends wires
