* cells for the finders of device currents
.subckt bias vdd vss iref pbias
xmiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10
+ l=2 nf=1
xmtie vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1
xrload vdd pbias vss sky130_fd_pr__res_high_po w=1 l=3
.ends bias

.subckt rail vdd vss vlogic
xrrail vlogic vdd vss sky130_fd_pr__res_high_po w=1 l=3
xclamp vlogic vlogic vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20
.ends rail

.subckt threshold vdd vss tail vth clear
XM3 vth clear vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1 w=1
XM4 vss clear tail vss sky130_fd_pr__nfet_01v8 l=2 nf=1 w=2
XM5 tail clear vss vss sky130_fd_pr__nfet_01v8 l=2 nf=1 w=2
.ends threshold
