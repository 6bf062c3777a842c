* floor and 5-bit binary current into the tail reference diode
.subckt tail_dac vdd pbias ref codeb0 codeb1 codeb2 codeb3 codeb4

* floor, 50 uA, 1 mA at the tail, always on
xmfloor ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* binary units of 8 uA, 0.16 mA at the tail, in 8 um fingers of the 10 um, 10 uA bias device
xmu0 s0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu1 s1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmu2 s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmu3 s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xmu4 s4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2

* switches, wide enough to drop under 20 mV and keep the units saturated
xms0 ref codeb0 s0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1 ref codeb1 s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 ref codeb2 s2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xms3 ref codeb3 s3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xms4 ref codeb4 s4 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.ends tail_dac
