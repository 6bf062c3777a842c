* tail mirror with filtered gate, fast settling switch and drain-side enable
.subckt tail vss ref gate tail en fast

* reference diode, one twentieth of the tail
xmref ref ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* filter, 800 kohm against about 11 pF of gate (tail device and four mos capacitors)
* corner near 18 kHz: at 100 kohm and 5.5 pF the resistor and the bias's noise at 1 MHz set the
* tail's noise and the phase noise to -104 dBc/Hz, see the design notes
* drawn as 32 series bars of 27.5 um
xrfilt1 ref filt1 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt2 filt1 filt2 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt3 filt2 filt3 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt4 filt3 filt4 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt5 filt4 filt5 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt6 filt5 filt6 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt7 filt6 filt7 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt8 filt7 filt8 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt9 filt8 filt9 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt10 filt9 filt10 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt11 filt10 filt11 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt12 filt11 filt12 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt13 filt12 filt13 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt14 filt13 filt14 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt15 filt14 filt15 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt16 filt15 filt16 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt17 filt16 filt17 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt18 filt17 filt18 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt19 filt18 filt19 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt20 filt19 filt20 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt21 filt20 filt21 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt22 filt21 filt22 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt23 filt22 filt23 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt24 filt23 filt24 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt25 filt24 filt25 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt26 filt25 filt26 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt27 filt26 filt27 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt28 filt27 filt28 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt29 filt28 filt29 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt30 filt29 filt30 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt31 filt30 filt31 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt32 filt31 gate vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xcfilt1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=9 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcfilt2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=9 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcfilt3 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=9 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcfilt4 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=9 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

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
