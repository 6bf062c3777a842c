* estimated wire loads, removed leaf by leaf once a layout is extracted
.subckt wires vss outp outn tail gate det vth ref

* tank nodes, pair to coil pads and the divider
cwoutp outp vss 60f
cwoutn outn vss 60f

* mim bottom plates of the fixed bank, about 4% of the plate
cwbotp outp vss 18f
cwbotn outn vss 18f

ctail tail vss 25f
cgate gate vss 15f
cdet det vss 10f
cvth vth vss 10f
cref ref vss 15f

.ends wires
