vco at a forced code with trains of charge impulses into the tank and the tail node
.include spice/vco.spice
.include benches/fixture.spice

.param tenable=20n tfast=200n vctrl_dc=0.9
.param bit0=1 bit1=1 bit2=1 bit3=1 bit4=1
* estimated period, which must be within about 0.1% of the oscillation's for the
* impulses to spread over the cycle
.param period=409.8p
.param charge_diff=20f
.param charge_tail=40f

* each train steps 1/phases of a cycle an impulse, and the two trains interleave, so
* cycles/2 quiet cycles follow every impulse, and the first comes 30 ns after fast falls
.param cycles=32 phases=16 tfirst=250n rise=1p flat=2p
.param spacing={(cycles + 1/phases)*period}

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

* impulse trains of 4 ps pulses
* idiff moves the charge from outn to outp, and itail from ground into the tail node
* ngspice reads a pulse width of 0 as the whole run, so the pulses have a 2 ps flat top
idiff outn outp pulse(0 {charge_diff/(rise + flat)} {tfirst} {rise} {rise} {flat} {spacing})
itail 0 xvco.tail pulse(0 {charge_tail/(rise + flat)} {tfirst + spacing/2} {rise} {rise} {flat} {spacing})

* 5 ps steps, because ngspice restarts with fine steps at every pulse corner, and those alone
* advance the phase by about 5e-4 rad an impulse at 10 ps (a tenth of the tail's mean shift)
* and 1e-4 rad at 5 ps, while the crossings scatter by only 1 fs and 0.5 fs
* the run stops a cycle before the next differential pulse
.tran 1p {tfirst + phases*spacing - period} 0 5p

.control
set num_threads=1
save outp outn @idiff[current] @itail[current]
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata isf.txt v(outp) v(outn) @idiff[current] @itail[current]
.endc

.end
