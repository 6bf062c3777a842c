two-stage stress case on stand-in kit devices, for the ngspice listing
.include stress_models.spice
.include stress_cells.spice

xtop vdd 0 in out core
xbench in 0 0 vdd vdd spare cell_inv
vsupply vdd 0 1.8
vin in 0 pulse(0 1.8 1n 100p 100p 2n 4n)

.subckt core vdd vss in out
xinv in vss vss vdd vdd mid cell_inv
xvar ctrl mid ctrl vss sky130_fd_pr__nfet_01v8
+ w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xthick out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xres mid out vss sky130_fd_pr__res_high_po w=0.35 l=10
xlvt out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends core

.control
set num_threads=1
listing e > stress_listing.txt
quit 0
.endc
.end
