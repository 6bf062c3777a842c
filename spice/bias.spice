* iref diode and the mirrors for the dac, the detector bleed and the threshold follower
.subckt bias vdd vss iref pbias bleed rfollow

* 10 uA reference diode, long for matching
xmiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos bias for the dac units
xmn1 pbias iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* detector bleed, 3 uA
xmbleed bleed iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* threshold follower, 10 uA, near the detector follower's density at the crest
xmfollow rfollow iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends bias
