* kit-style cell, ports in upper case
.subckt cell_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1_2# A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=1e+06u l=150000u
X2 Y a_1_2# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends cell_inv
