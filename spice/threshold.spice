* knee threshold from the supply and the tank's own common mode, shifted down by a detector follower
.subckt threshold vdd vss outp outn vth

* common mode of the tank, 23 kohm a side, 46 kohm across a tank of about 300 ohm
xrsp outp cm vss sky130_fd_pr__res_high_po w=0.35 l=22
xrsn outn cm vss sky130_fd_pr__res_high_po w=0.35 l=22
xccm cm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* knee crest at 0.149 of the way from vdd to the common mode, set from the typical staircase
* the sense resistors count in the ratio, and all three are the same poly, so it holds over corners
xrtop vdd crest vss sky130_fd_pr__res_high_po w=0.35 l=34.4
xrbot crest cm vss sky130_fd_pr__res_high_po w=0.35 l=185.7

* follower matched to the detector's, at its crest current density
xmf vdd crest vth vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold equal to the detector's, so comparator kickback moves both inputs alike
xcvth vth vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends threshold
