* clamped rail for the switching cells and the comparator
.subckt rail vdd vss vlogic clamp_lo

* the strongarm's reset lifts its latch nodes about 0.25 V above its own supply, so three lvt
* diodes hold this rail near 1.69 V at tt and ff and leave it within 15 mV of vdd at ss
xrrail vdd vlogic vss sky130_fd_pr__res_high_po w=1 l=3
xcrail vlogic vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xclamp1 vlogic vlogic clamp_hi vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xclamp2 clamp_hi clamp_hi clamp_lo vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xclamp3 clamp_lo clamp_lo vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

.ends rail
