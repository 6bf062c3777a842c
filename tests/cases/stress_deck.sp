two-stage stress case with a kit-style cell and a 5 V device
.include stress_cells.spice

xtop vdd 0 in out core scale={ 2 * 1 }
vsupply vdd 0 1.8
vin in 0 pulse(0 1.8 1n 100p 100p 2n 4n)

.subckt core vdd vss in out scale = 1
* inverter from the cell file, then a varactor-style device and a thick-oxide one
xinv in vss vss vdd vdd mid cell_inv
xvar ctrl mid ctrl vss sky130_fd_pr__nfet_01v8
+ w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xthick out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xres mid out vss sky130_fd_pr__res_high_po w=0.35 l=10
mlvt out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w = 2 l = 0.35
.ends core

.control
save all
* x lines here are commands, not devices
.endc
.end
