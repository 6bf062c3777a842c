* tail mirror with filtered gate, fast settling switch and drain-side enable
.subckt tail vss ref gate tail en fast

* reference diode, one twentieth of the tail
xmref ref ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* filter, 1.5 to 2.2 Mohm over the resistor corners (1.8 at tt) against about 7 pF of gate at the floor
* (tail device and two mos capacitors), a corner of 11 to 15 kHz; with EN and FAST low after power-up the
* gate comes within 1 mV of its level in under 90 us (tail_power_up bench)
* at 100 kohm the resistor's and the bias's noise at 1 MHz set the phase noise to -104 dBc/Hz, and
* longer mos capacitors settled too slowly through the bypass at ss, see the design notes
* drawn as 64 series bars of 27.5 um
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
xrfilt32 filt31 filt32 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt33 filt32 filt33 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt34 filt33 filt34 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt35 filt34 filt35 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt36 filt35 filt36 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt37 filt36 filt37 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt38 filt37 filt38 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt39 filt38 filt39 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt40 filt39 filt40 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt41 filt40 filt41 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt42 filt41 filt42 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt43 filt42 filt43 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt44 filt43 filt44 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt45 filt44 filt45 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt46 filt45 filt46 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt47 filt46 filt47 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt48 filt47 filt48 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt49 filt48 filt49 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt50 filt49 filt50 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt51 filt50 filt51 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt52 filt51 filt52 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt53 filt52 filt53 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt54 filt53 filt54 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt55 filt54 filt55 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt56 filt55 filt56 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt57 filt56 filt57 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt58 filt57 filt58 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt59 filt58 filt59 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt60 filt59 filt60 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt61 filt60 filt61 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt62 filt61 filt62 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt63 filt62 filt63 vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrfilt64 filt63 gate vss sky130_fd_pr__res_high_po w=0.35 l=27.5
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
