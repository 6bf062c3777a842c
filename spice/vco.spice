* 2.4 GHz complementary lc vco with its calibration front end
.include wires.spice
.subckt vco vdd vss outp outn vctrl iref en code0 code1 code2 code3 code4 fast cmp_clk cmp

* clamped rail for the switching cells and the comparator
xrail vdd vss vlogic clamp_lo rail

* input networks, interface cells and tank holds
xio vdd vss vlogic clamp_lo en fast cmp_clk code0 code1 code2 code3 code4 cmp_int outp outn
+ en_int fast_int clk_int clear codeb0 codeb1 codeb2 codeb3 codeb4 cmp interface

* tank and core
xpair vdd vss outp outn tail xcp
xvar outp outn vctrl vss varactor
xtail vss ref gate tail en_int fast_int tail
xdac vdd pbias ref codeb0 codeb1 codeb2 codeb3 codeb4 tail_dac
xbias vdd vss iref pbias bleed vth pweak bias

* knee detection
xdet vdd vss outp outn det bleed fast_int clear peak_det
xthr vdd vss tail vth pweak clear threshold
xcmp vlogic vss vth det clk_int cmp_int cmp_intb strongarm

xwires vss outp outn tail det vth ref pbias bleed pweak codeb0 codeb1 codeb2 codeb3 codeb4
+ en_int fast_int clk_int clear vlogic clamp_lo cmp_int wires

.ends vco
