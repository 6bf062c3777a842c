* iref diode and the mirrors for the dac, the detector bleed and the threshold
.subckt bias vdd vss iref pbias bleed rfollow pweak

* 10 uA reference diode, long for matching
xmiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos bias for the dac units
xmn1 pbias iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos bias for the threshold's replica source, 40 uA in 800/2, near weak inversion
* the source runs in triode and its drain steps couple half its gate charge onto this node,
* so the diode carries 40 uA to bring the node back within a bit's 160 ns
xmn2 pweak iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=3.48 pd=21.16 ps=25.4
xmp2 pweak pweak vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=2 nf=80 ad=116 as=117 pd=810 ps=816

* detector bleed, 3 uA
xmbleed bleed iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* threshold follower, 10 uA
xmfollow rfollow iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends bias
