vco code staircase with fast held, for the knee
.include spice/vco.spice
.include benches/fixture.spice

.param tenable=5n tstart=100n tstep=100n vctrl_dc=0.9

xvco vdd 0 outp outn vctrl iref en code0 code1 code2 code3 code4 fast cmp_clk cmp vco
xfixture vdd 0 outp outn iref xvco.xtail.drain fixture
vctrl vctrl_src 0 {vctrl_dc}
rctrl vctrl_src vctrl 1k

ven en_src 0 pwl(0 0 {tenable} 0 {tenable+0.2n} {vdd})
ren en_src en 100
vfast fast_src 0 {vdd}
rfast fast_src fast 100
vclk clk_src 0 0
rclk clk_src cmp_clk 100

* binary count from code 0, one code a step
vcode0 c0 0 pulse(0 {vdd} {tstart+tstep} 200p 200p {tstep-200p} {2*tstep})
vcode1 c1 0 pulse(0 {vdd} {tstart+2*tstep} 200p 200p {2*tstep-200p} {4*tstep})
vcode2 c2 0 pulse(0 {vdd} {tstart+4*tstep} 200p 200p {4*tstep-200p} {8*tstep})
vcode3 c3 0 pulse(0 {vdd} {tstart+8*tstep} 200p 200p {8*tstep-200p} {16*tstep})
vcode4 c4 0 pulse(0 {vdd} {tstart+16*tstep} 200p 200p {16*tstep-200p} {32*tstep})
rcode0 c0 code0 100
rcode1 c1 code1 100
rcode2 c2 code2 100
rcode3 c3 code3 100
rcode4 c4 code4 100

.control
set num_threads=1
save outp outn xvco.det xvco.vth xvco.tail xvco.xtail.drain xvco.xthr.top
* mirror current probes
tran 20p 3.3u 0 20p
* mirror currents
let det = v(xvco.det)
let vth = v(xvco.vth)
set wr_singlescale
set wr_vecnames
option numdgt=12
let tail_node = v(xvco.tail)
let tail_drain = v(xvco.xtail.drain)
let replica_top = v(xvco.xthr.top)
wrdata staircase.txt outp outn det vth tail reference tail_node tail_drain replica_top
.endc

.end
