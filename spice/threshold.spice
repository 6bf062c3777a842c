* dc replica of the tank common mode, shifted to the knee crest and down by a detector follower
.subckt threshold vdd vss vth rstack

* one fifteenth of a pair side at a 3 mA knee, 100 uA
xmp cm cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn cm cm rstack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* knee crest at 0.149 of the way from vdd to the common mode, set from the typical staircase
xrtop vdd crest vss sky130_fd_pr__res_high_po w=1 l=45.8
xrbot crest cm vss sky130_fd_pr__res_high_po w=1 l=262.2

* follower matched to the detector's, at its crest current density
xmf vdd crest vth vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold equal to the detector's, so comparator kickback moves both inputs alike
xcvth vth vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends threshold
