* knee threshold from the tail node and a replica of the pair's nmos
.subckt threshold vdd vss tail vth pweak clear

* source of the replica, near weak inversion so it holds its 120 uA with 0.1 V across it,
* because the replica's top sits only 0.13 to 0.25 V under vdd at the knee
xmsrc top pweak vdd vdd sky130_fd_pr__pfet_01v8 w=2400 l=2 nf=240 ad=348 as=351 pd=2429 ps=2449

* replica of the pair's nmos, source on the tail node
* 8/2 at 100 uA has the inversion level of the pair's 60/0.35 near the crest, and 16 um2 of gate
xmrep top gate tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48

* gate-source multiplier of 1.20 in one poly, so the ratio holds over corners
* set from staircases at the 2.440 GHz level of VCTRL at tt, ss and ff, see the design notes
xrmul top gate vss sky130_fd_pr__res_high_po w=0.7 l=32.4
xrref gate tail vss sky130_fd_pr__res_high_po w=0.7 l=161
xctop top vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* follower of four detector followers at a quarter of their density, which puts the replica's
* top about 50 mV lower and gives its source the headroom
xmf1 vdd top vth vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf2 vdd top vth vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf3 vdd top vth vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf4 vdd top vth vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold equal to the detector's, so comparator kickback moves both inputs alike
xcvth vth vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* hold cleared while disabled, as the detector's is
* the follower pulls vth up within nanoseconds but its 10 uA takes 130 ns to bring it down
* from the disabled level, which left the first bit's strobe reading vth far too high
xmclr vth clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail node held under the rail while disabled, because the replica's current would charge it to vdd
* with the drain switch open and the enable edge would lift it above
* 4/2 with its gate on the clamped rail saturates at 0.21 to 0.28 mA, above the replica's 0.12 mA,
* while a 14/2 hold of 0.78 mA let the disabled core oscillate at tt with vctrl at 1.6 V
xmhold tail clear vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends threshold
