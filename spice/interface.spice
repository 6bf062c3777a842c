* input networks, interface cells and tank holds between the search logic and the analog leaves
.subckt interface vdd vss vlogic clamp_lo en fast cmp_clk code0 code1 code2 code3 code4 cmp_int outp outn
+ en_int fast_int clk_int clear codeb0 codeb1 codeb2 codeb3 codeb4 cmp

* input networks of two rc poles, about 3 ns each, so every edge starts with no slope
* the shunt holds the high level 3% under the pin, because a gate at the logic's own 1.98 V has
* no margin to the oxide limit against an inner node that dips below ground
* each shunt is written as the 35 series bars of 18 um (630 um in all) that the layout draws,
* so LVS pairs them bar for bar and the simulation carries every bar's heads
xr1_en en en_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs1_en en_a en_s1 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs2_en en_s1 en_s2 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs3_en en_s2 en_s3 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs4_en en_s3 en_s4 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs5_en en_s4 en_s5 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs6_en en_s5 en_s6 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs7_en en_s6 en_s7 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs8_en en_s7 en_s8 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs9_en en_s8 en_s9 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs10_en en_s9 en_s10 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs11_en en_s10 en_s11 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs12_en en_s11 en_s12 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs13_en en_s12 en_s13 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs14_en en_s13 en_s14 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs15_en en_s14 en_s15 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs16_en en_s15 en_s16 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs17_en en_s16 en_s17 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs18_en en_s17 en_s18 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs19_en en_s18 en_s19 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs20_en en_s19 en_s20 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs21_en en_s20 en_s21 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs22_en en_s21 en_s22 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs23_en en_s22 en_s23 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs24_en en_s23 en_s24 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs25_en en_s24 en_s25 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs26_en en_s25 en_s26 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs27_en en_s26 en_s27 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs28_en en_s27 en_s28 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs29_en en_s28 en_s29 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs30_en en_s29 en_s30 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs31_en en_s30 en_s31 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs32_en en_s31 en_s32 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs33_en en_s32 en_s33 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs34_en en_s33 en_s34 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs35_en en_s34 vss vss sky130_fd_pr__res_high_po w=0.35 l=18
xc1_en en_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_en en_a en_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_en en_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_fast fast fast_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs1_fast fast_a fast_s1 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs2_fast fast_s1 fast_s2 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs3_fast fast_s2 fast_s3 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs4_fast fast_s3 fast_s4 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs5_fast fast_s4 fast_s5 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs6_fast fast_s5 fast_s6 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs7_fast fast_s6 fast_s7 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs8_fast fast_s7 fast_s8 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs9_fast fast_s8 fast_s9 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs10_fast fast_s9 fast_s10 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs11_fast fast_s10 fast_s11 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs12_fast fast_s11 fast_s12 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs13_fast fast_s12 fast_s13 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs14_fast fast_s13 fast_s14 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs15_fast fast_s14 fast_s15 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs16_fast fast_s15 fast_s16 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs17_fast fast_s16 fast_s17 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs18_fast fast_s17 fast_s18 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs19_fast fast_s18 fast_s19 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs20_fast fast_s19 fast_s20 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs21_fast fast_s20 fast_s21 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs22_fast fast_s21 fast_s22 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs23_fast fast_s22 fast_s23 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs24_fast fast_s23 fast_s24 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs25_fast fast_s24 fast_s25 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs26_fast fast_s25 fast_s26 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs27_fast fast_s26 fast_s27 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs28_fast fast_s27 fast_s28 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs29_fast fast_s28 fast_s29 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs30_fast fast_s29 fast_s30 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs31_fast fast_s30 fast_s31 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs32_fast fast_s31 fast_s32 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs33_fast fast_s32 fast_s33 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs34_fast fast_s33 fast_s34 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs35_fast fast_s34 vss vss sky130_fd_pr__res_high_po w=0.35 l=18
xc1_fast fast_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_fast fast_a fast_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_fast fast_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_clk cmp_clk clk_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs1_clk clk_a clk_s1 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs2_clk clk_s1 clk_s2 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs3_clk clk_s2 clk_s3 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs4_clk clk_s3 clk_s4 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs5_clk clk_s4 clk_s5 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs6_clk clk_s5 clk_s6 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs7_clk clk_s6 clk_s7 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs8_clk clk_s7 clk_s8 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs9_clk clk_s8 clk_s9 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs10_clk clk_s9 clk_s10 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs11_clk clk_s10 clk_s11 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs12_clk clk_s11 clk_s12 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs13_clk clk_s12 clk_s13 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs14_clk clk_s13 clk_s14 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs15_clk clk_s14 clk_s15 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs16_clk clk_s15 clk_s16 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs17_clk clk_s16 clk_s17 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs18_clk clk_s17 clk_s18 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs19_clk clk_s18 clk_s19 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs20_clk clk_s19 clk_s20 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs21_clk clk_s20 clk_s21 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs22_clk clk_s21 clk_s22 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs23_clk clk_s22 clk_s23 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs24_clk clk_s23 clk_s24 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs25_clk clk_s24 clk_s25 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs26_clk clk_s25 clk_s26 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs27_clk clk_s26 clk_s27 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs28_clk clk_s27 clk_s28 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs29_clk clk_s28 clk_s29 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs30_clk clk_s29 clk_s30 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs31_clk clk_s30 clk_s31 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs32_clk clk_s31 clk_s32 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs33_clk clk_s32 clk_s33 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs34_clk clk_s33 clk_s34 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs35_clk clk_s34 vss vss sky130_fd_pr__res_high_po w=0.35 l=18
xc1_clk clk_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_clk clk_a clk_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_clk clk_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* code inverters sit on the full supply, so their shunts go to the clamp's lower node, which
* lifts the low level about 15 mV off ground against an output pushed above vdd
xr1_c0 code0 c0_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs1_c0 c0_a c0_s1 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs2_c0 c0_s1 c0_s2 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs3_c0 c0_s2 c0_s3 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs4_c0 c0_s3 c0_s4 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs5_c0 c0_s4 c0_s5 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs6_c0 c0_s5 c0_s6 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs7_c0 c0_s6 c0_s7 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs8_c0 c0_s7 c0_s8 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs9_c0 c0_s8 c0_s9 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs10_c0 c0_s9 c0_s10 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs11_c0 c0_s10 c0_s11 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs12_c0 c0_s11 c0_s12 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs13_c0 c0_s12 c0_s13 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs14_c0 c0_s13 c0_s14 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs15_c0 c0_s14 c0_s15 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs16_c0 c0_s15 c0_s16 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs17_c0 c0_s16 c0_s17 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs18_c0 c0_s17 c0_s18 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs19_c0 c0_s18 c0_s19 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs20_c0 c0_s19 c0_s20 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs21_c0 c0_s20 c0_s21 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs22_c0 c0_s21 c0_s22 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs23_c0 c0_s22 c0_s23 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs24_c0 c0_s23 c0_s24 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs25_c0 c0_s24 c0_s25 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs26_c0 c0_s25 c0_s26 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs27_c0 c0_s26 c0_s27 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs28_c0 c0_s27 c0_s28 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs29_c0 c0_s28 c0_s29 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs30_c0 c0_s29 c0_s30 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs31_c0 c0_s30 c0_s31 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs32_c0 c0_s31 c0_s32 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs33_c0 c0_s32 c0_s33 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs34_c0 c0_s33 c0_s34 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs35_c0 c0_s34 clamp_lo vss sky130_fd_pr__res_high_po w=0.35 l=18
xc1_c0 c0_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_c0 c0_a c0_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_c0 c0_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_c1 code1 c1_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs1_c1 c1_a c1_s1 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs2_c1 c1_s1 c1_s2 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs3_c1 c1_s2 c1_s3 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs4_c1 c1_s3 c1_s4 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs5_c1 c1_s4 c1_s5 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs6_c1 c1_s5 c1_s6 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs7_c1 c1_s6 c1_s7 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs8_c1 c1_s7 c1_s8 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs9_c1 c1_s8 c1_s9 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs10_c1 c1_s9 c1_s10 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs11_c1 c1_s10 c1_s11 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs12_c1 c1_s11 c1_s12 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs13_c1 c1_s12 c1_s13 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs14_c1 c1_s13 c1_s14 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs15_c1 c1_s14 c1_s15 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs16_c1 c1_s15 c1_s16 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs17_c1 c1_s16 c1_s17 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs18_c1 c1_s17 c1_s18 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs19_c1 c1_s18 c1_s19 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs20_c1 c1_s19 c1_s20 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs21_c1 c1_s20 c1_s21 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs22_c1 c1_s21 c1_s22 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs23_c1 c1_s22 c1_s23 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs24_c1 c1_s23 c1_s24 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs25_c1 c1_s24 c1_s25 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs26_c1 c1_s25 c1_s26 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs27_c1 c1_s26 c1_s27 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs28_c1 c1_s27 c1_s28 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs29_c1 c1_s28 c1_s29 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs30_c1 c1_s29 c1_s30 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs31_c1 c1_s30 c1_s31 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs32_c1 c1_s31 c1_s32 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs33_c1 c1_s32 c1_s33 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs34_c1 c1_s33 c1_s34 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs35_c1 c1_s34 clamp_lo vss sky130_fd_pr__res_high_po w=0.35 l=18
xc1_c1 c1_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_c1 c1_a c1_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_c1 c1_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_c2 code2 c2_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs1_c2 c2_a c2_s1 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs2_c2 c2_s1 c2_s2 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs3_c2 c2_s2 c2_s3 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs4_c2 c2_s3 c2_s4 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs5_c2 c2_s4 c2_s5 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs6_c2 c2_s5 c2_s6 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs7_c2 c2_s6 c2_s7 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs8_c2 c2_s7 c2_s8 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs9_c2 c2_s8 c2_s9 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs10_c2 c2_s9 c2_s10 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs11_c2 c2_s10 c2_s11 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs12_c2 c2_s11 c2_s12 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs13_c2 c2_s12 c2_s13 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs14_c2 c2_s13 c2_s14 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs15_c2 c2_s14 c2_s15 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs16_c2 c2_s15 c2_s16 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs17_c2 c2_s16 c2_s17 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs18_c2 c2_s17 c2_s18 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs19_c2 c2_s18 c2_s19 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs20_c2 c2_s19 c2_s20 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs21_c2 c2_s20 c2_s21 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs22_c2 c2_s21 c2_s22 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs23_c2 c2_s22 c2_s23 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs24_c2 c2_s23 c2_s24 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs25_c2 c2_s24 c2_s25 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs26_c2 c2_s25 c2_s26 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs27_c2 c2_s26 c2_s27 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs28_c2 c2_s27 c2_s28 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs29_c2 c2_s28 c2_s29 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs30_c2 c2_s29 c2_s30 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs31_c2 c2_s30 c2_s31 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs32_c2 c2_s31 c2_s32 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs33_c2 c2_s32 c2_s33 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs34_c2 c2_s33 c2_s34 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs35_c2 c2_s34 clamp_lo vss sky130_fd_pr__res_high_po w=0.35 l=18
xc1_c2 c2_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_c2 c2_a c2_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_c2 c2_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_c3 code3 c3_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs1_c3 c3_a c3_s1 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs2_c3 c3_s1 c3_s2 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs3_c3 c3_s2 c3_s3 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs4_c3 c3_s3 c3_s4 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs5_c3 c3_s4 c3_s5 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs6_c3 c3_s5 c3_s6 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs7_c3 c3_s6 c3_s7 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs8_c3 c3_s7 c3_s8 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs9_c3 c3_s8 c3_s9 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs10_c3 c3_s9 c3_s10 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs11_c3 c3_s10 c3_s11 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs12_c3 c3_s11 c3_s12 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs13_c3 c3_s12 c3_s13 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs14_c3 c3_s13 c3_s14 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs15_c3 c3_s14 c3_s15 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs16_c3 c3_s15 c3_s16 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs17_c3 c3_s16 c3_s17 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs18_c3 c3_s17 c3_s18 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs19_c3 c3_s18 c3_s19 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs20_c3 c3_s19 c3_s20 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs21_c3 c3_s20 c3_s21 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs22_c3 c3_s21 c3_s22 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs23_c3 c3_s22 c3_s23 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs24_c3 c3_s23 c3_s24 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs25_c3 c3_s24 c3_s25 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs26_c3 c3_s25 c3_s26 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs27_c3 c3_s26 c3_s27 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs28_c3 c3_s27 c3_s28 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs29_c3 c3_s28 c3_s29 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs30_c3 c3_s29 c3_s30 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs31_c3 c3_s30 c3_s31 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs32_c3 c3_s31 c3_s32 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs33_c3 c3_s32 c3_s33 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs34_c3 c3_s33 c3_s34 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs35_c3 c3_s34 clamp_lo vss sky130_fd_pr__res_high_po w=0.35 l=18
xc1_c3 c3_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_c3 c3_a c3_slow vss sky130_fd_pr__res_high_po w=0.35 l=18
xc2_c3 c3_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_c4 code4 c4_a vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs1_c4 c4_a c4_s1 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs2_c4 c4_s1 c4_s2 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs3_c4 c4_s2 c4_s3 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs4_c4 c4_s3 c4_s4 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs5_c4 c4_s4 c4_s5 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs6_c4 c4_s5 c4_s6 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs7_c4 c4_s6 c4_s7 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs8_c4 c4_s7 c4_s8 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs9_c4 c4_s8 c4_s9 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs10_c4 c4_s9 c4_s10 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs11_c4 c4_s10 c4_s11 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs12_c4 c4_s11 c4_s12 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs13_c4 c4_s12 c4_s13 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs14_c4 c4_s13 c4_s14 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs15_c4 c4_s14 c4_s15 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs16_c4 c4_s15 c4_s16 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs17_c4 c4_s16 c4_s17 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs18_c4 c4_s17 c4_s18 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs19_c4 c4_s18 c4_s19 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs20_c4 c4_s19 c4_s20 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs21_c4 c4_s20 c4_s21 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs22_c4 c4_s21 c4_s22 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs23_c4 c4_s22 c4_s23 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs24_c4 c4_s23 c4_s24 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs25_c4 c4_s24 c4_s25 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs26_c4 c4_s25 c4_s26 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs27_c4 c4_s26 c4_s27 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs28_c4 c4_s27 c4_s28 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs29_c4 c4_s28 c4_s29 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs30_c4 c4_s29 c4_s30 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs31_c4 c4_s30 c4_s31 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs32_c4 c4_s31 c4_s32 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs33_c4 c4_s32 c4_s33 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs34_c4 c4_s33 c4_s34 vss sky130_fd_pr__res_high_po w=0.35 l=18
xrs35_c4 c4_s34 clamp_lo vss sky130_fd_pr__res_high_po w=0.35 l=18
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
