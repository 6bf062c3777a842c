* input networks, interface cells and tank holds between the search logic and the analog leaves
.subckt interface vdd vss vlogic clamp_lo en fast cmp_clk code0 code1 code2 code3 code4 cmp_int outp outn
+ en_int fast_int clk_int clear codeb0 codeb1 codeb2 codeb3 codeb4 cmp

* input networks of two rc poles, about 3 ns each, so every edge starts with no slope
* the shunt holds the high level 3% under the pin, because a gate at the logic's own 1.98 V has
* no margin to the oxide limit against an inner node that dips below ground
xr1_en en en_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs_en en_a vss vss sky130_fd_pr__res_high_po w=0.35 l=630
xc1_en en_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_en en_a en_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_en en_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_fast fast fast_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs_fast fast_a vss vss sky130_fd_pr__res_high_po w=0.35 l=630
xc1_fast fast_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_fast fast_a fast_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_fast fast_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_clk cmp_clk clk_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs_clk clk_a vss vss sky130_fd_pr__res_high_po w=0.35 l=630
xc1_clk clk_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_clk clk_a clk_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_clk clk_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* code inverters sit on the full supply, so their shunts go to the clamp's lower node, which
* lifts the low level about 15 mV off ground against an output pushed above vdd
xr1_c0 code0 c0_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs_c0 c0_a clamp_lo vss sky130_fd_pr__res_high_po w=0.35 l=630
xc1_c0 c0_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_c0 c0_a c0_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_c0 c0_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_c1 code1 c1_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs_c1 c1_a clamp_lo vss sky130_fd_pr__res_high_po w=0.35 l=630
xc1_c1 c1_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_c1 c1_a c1_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_c1 c1_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_c2 code2 c2_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs_c2 c2_a clamp_lo vss sky130_fd_pr__res_high_po w=0.35 l=630
xc1_c2 c2_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_c2 c2_a c2_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_c2 c2_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_c3 code3 c3_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs_c3 c3_a clamp_lo vss sky130_fd_pr__res_high_po w=0.35 l=630
xc1_c3 c3_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_c3 c3_a c3_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_c3 c3_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_c4 code4 c4_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs_c4 c4_a clamp_lo vss sky130_fd_pr__res_high_po w=0.35 l=630
xc1_c4 c4_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_c4 c4_a c4_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_c4 c4_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* interface cells, so every analog input sees a real edge
xbuf_en en_slow vss vss vlogic vlogic en_drive sky130_fd_sc_hd__buf_2
xbuf_fast fast_slow vss vss vlogic vlogic fast_drive sky130_fd_sc_hd__buf_2
xbuf_clk clk_slow vss vss vlogic vlogic clk_int sky130_fd_sc_hd__buf_2
xinv_c0 c0_slow vss vss vdd vdd codeb0 sky130_fd_sc_hd__inv_2
xinv_c1 c1_slow vss vss vdd vdd codeb1 sky130_fd_sc_hd__inv_2
xinv_c2 c2_slow vss vss vdd vdd codeb2 sky130_fd_sc_hd__inv_2
xinv_c3 c3_slow vss vss vdd vdd codeb3 sky130_fd_sc_hd__inv_2
xinv_c4 c4_slow vss vss vdd vdd codeb4 sky130_fd_sc_hd__inv_2
xinv_clear en_int vss vss vlogic vlogic clear sky130_fd_sc_hd__inv_1
xbuf_cmp cmp_int vss vss vlogic vlogic cmp sky130_fd_sc_hd__buf_2

* switch gates driven through 32 kohm, about 10 ns on each, so the tail and its reference move
* slowly at enable and push no code inverter's output past its rail
xren_drive en_drive en_int vss sky130_fd_pr__res_high_po w=0.35 l=36
xrfast_drive fast_drive fast_int vss sky130_fd_pr__res_high_po w=0.35 l=36
xcfast_drive fast_int vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tank pulled a little under the supply while disabled, so the enable edge, coupled through
* the tail switch and the nmos pair, cannot lift it above the rail
xhold_p outp clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_n outn clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends interface
