* iref diode and the mirrors for the dac, the detector bleed and the threshold
.subckt bias vdd vss iref pbias bleed rfollow pweak

* 10 uA reference diode, long for matching
xmiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos bias for the dac units
xmn1 pbias iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos bias for the threshold's replica source, 10 uA in 200/2, near weak inversion
xmn2 pweak iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2 pweak pweak vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* detector bleed, 3 uA
xmbleed bleed iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* threshold follower, 10 uA
xmfollow rfollow iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends bias
