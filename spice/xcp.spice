* cross-coupled pairs of the tank
.subckt xcp vdd vss outp outn tail

* pmos pair, lvt for headroom at 1.62 V and -40 C
* 120/0.35 runs near gm/id 14 at 1.5 mA per side, and L 0.35 is the lvt minimum
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=18.85 pd=123.5 ps=133.8
xmp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=18.85 pd=123.5 ps=133.8

* nmos pair, half the pmos width for a tank common mode near 1.0 V
* at the 1 mA floor (gmn+gmp)/2 is about 1.5 times the coil's parallel loss, short of the budgeted 2, see the design notes
* twelve fingers of 5 um, like the pmos pair's twelve, so both pairs interleave in mirrored order
xmn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=9.43 pd=63.48 ps=68.77
xmn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=9.43 pd=63.48 ps=68.77

.ends xcp
