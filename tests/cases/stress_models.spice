* stand-ins for the kit's device subcircuits, each wrapping one mosfet as the kit does
.model nstub nmos level=1 vto=0.5 kp=200u
.model pstub pmos level=1 vto=-0.5 kp=80u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
msky130_fd_pr__nfet_01v8 d g s b nstub w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=0.15
msky130_fd_pr__pfet_01v8_hvt d g s b pstub w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__special_pfet_01v8_hvt d g s b w=1 l=0.15
msky130_fd_pr__special_pfet_01v8_hvt d g s b pstub w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=0.35
msky130_fd_pr__pfet_01v8_lvt d g s b pstub w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=0.5
msky130_fd_pr__nfet_g5v0d10v5 d g s b nstub w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__res_high_po a b sub w=0.35 l=1
r0 a b {300*l/w}
.ends
