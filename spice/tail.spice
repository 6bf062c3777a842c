* tail mirror with filtered gate, fast settling switch and drain-side enable
.subckt tail vss ref gate tail en fast

* reference diode, one twentieth of the tail
xmref ref ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* filter, 100 kohm against about 5.5 pF of gate (tail device and two mos capacitors)
* corner near 290 kHz, above the 100 kHz that the filter noise needs, see the design notes
* drawn as four series bars of 27.5 um
xrfilt1 ref filt1 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt2 filt1 filt2 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt3 filt2 filt3 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt4 filt3 gate vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xcfilt1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcfilt2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fast bypass, shorts the filter resistor while the code moves
* lvt, because its gate comes from the clamped rail and at ss its source sits near 0.72 V
xmfast ref fast gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail device, 20 times the reference in fingers of its geometry
* 7.5 uA/um at 6 mA, so about 0.15 V of saturation at the ss knee, where the swing leaves about 0.18 V
xmtail drain gate vss vss sky130_fd_pr__nfet_01v8 w=800 l=1 nf=80 ad=116 as=121.8 pd=823.2 ps=864.4

* enable in the drain, so the mirror keeps its channel while disabled
* 200/0.15 drops about 20 mV at 6 mA
xmen tail en drain vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=33 as=35.9 pd=206.6 ps=227.2

* tail node capacitor against second-harmonic noise
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends tail
