* 2.4 GHz complementary lc vco with its calibration front end
.include wires.spice
.subckt vco vdd vss outp outn vctrl iref en code0 code1 code2 code3 code4 fast cmp_clk cmp

* input edges slowed to about 3 ns, because a faster edge bumps the buffers' inner node
* above the rail through their first stage's gate-drain capacitance
xren en en_slow vss sky130_fd_pr__res_high_po w=0.35 l=66
xcen en_slow vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrfast fast fast_slow vss sky130_fd_pr__res_high_po w=0.35 l=66
xcfast fast_slow vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrclk cmp_clk clk_slow vss sky130_fd_pr__res_high_po w=0.35 l=66
xcclk clk_slow vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* interface cells, so every analog input sees a real edge
xbuf_en en_slow vss vss vdd vdd en_int sky130_fd_sc_hd__buf_2
xbuf_fast fast_slow vss vss vdd vdd fast_int sky130_fd_sc_hd__buf_2
xbuf_clk clk_slow vss vss vdd vdd clk_int sky130_fd_sc_hd__buf_2
xinv_c0 code0 vss vss vdd vdd codeb0 sky130_fd_sc_hd__inv_2
xinv_c1 code1 vss vss vdd vdd codeb1 sky130_fd_sc_hd__inv_2
xinv_c2 code2 vss vss vdd vdd codeb2 sky130_fd_sc_hd__inv_2
xinv_c3 code3 vss vss vdd vdd codeb3 sky130_fd_sc_hd__inv_2
xinv_c4 code4 vss vss vdd vdd codeb4 sky130_fd_sc_hd__inv_2

xinv_clear en_int vss vss vdd vdd clear sky130_fd_sc_hd__inv_1
xbuf_cmp cmp_int vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

* tank and core
xcoil outp outn coil
xpair vdd vss outp outn tail xcp
xvar outp outn vctrl vss varactor
xtail vss ref gate tail en_int fast_int tail
xdac vdd pbias ref codeb0 codeb1 codeb2 codeb3 codeb4 tail_dac
xbias vdd vss iref pbias bleed vth pweak bias

* knee detection
xdet vdd vss outp outn det bleed fast_int clear peak_det
xthr vdd vss tail vth pweak threshold
xcmp vdd vss vth det clk_int cmp_int cmp_intb strongarm

xwires vss outp outn tail gate det vth ref wires

.ends vco
