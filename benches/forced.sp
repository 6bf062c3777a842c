vco at a forced code, enable edge and fast released, for tuning and oxide stress
.include spice/vco.spice
.include benches/fixture.spice

.param tenable=20n tfast=200n vctrl_dc=0.9
.param bit0=1 bit1=1 bit2=1 bit3=1 bit4=1

xvco vdd 0 outp outn vctrl iref en code0 code1 code2 code3 code4 fast cmp_clk cmp vco
xfixture vdd 0 outp outn iref xvco.xtail.drain fixture
vctrl vctrl_src 0 {vctrl_dc}
rctrl vctrl_src vctrl 1k

* fast rises with enable and falls after tfast, as in a search
ven en_src 0 pwl(0 0 {tenable} 0 {tenable+0.2n} {vdd})
ren en_src en 100
vfast fast_src 0 pwl(0 0 {tenable} 0 {tenable+0.2n} {vdd} {tenable+tfast} {vdd} {tenable+tfast+0.2n} 0)
rfast fast_src fast 100
vclk clk_src 0 0
rclk clk_src cmp_clk 100

* code held from the operating point on
vcode0 c0 0 {bit0*vdd}
vcode1 c1 0 {bit1*vdd}
vcode2 c2 0 {bit2*vdd}
vcode3 c3 0 {bit3*vdd}
vcode4 c4 0 {bit4*vdd}
rcode0 c0 code0 100
rcode1 c1 code1 100
rcode2 c2 code2 100
rcode3 c3 code3 100
rcode4 c4 code4 100

.control
set num_threads=1
save outp outn
tran 10p 400n 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata forced.txt v(outp) v(outn)
.endc

.end
