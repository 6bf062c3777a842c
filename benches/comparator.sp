strongarm comparator offset
.include spice/strongarm.spice
.include spice/rail.spice

* differential ramp of 0.25 mV a strobe over +-16 mV, up then down, about the typical knee
* vcm is DET at the knee code of the typical staircase at the 2.440 GHz level of VCTRL (0.922 V)
.param vcm=0.92 span=16m ramp=2560n
.param start=200n top={start+ramp} turn={top+200n} bottom={turn+ramp} stop={bottom+120n}
.csparam start={start} turn={turn} stop={stop} limit={span}

vsupply vdd 0 {vdd}

* the comparator and its clock buffer run on the clamped rail, as in the top
xrail vdd 0 vlogic clamp_lo rail

* 50 mhz strobe from a logic drive of 1 kohm through the top's clock input network and buffer
vstrobe strobe_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rdrive strobe_src clk_pin 1k
xr1_clk clk_pin clk_a 0 sky130_fd_pr__res_high_po w=0.35 l=18
xrs_clk clk_a 0 0 sky130_fd_pr__res_high_po w=0.35 l=630
xc1_clk clk_a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_clk clk_a clk_slow 0 sky130_fd_pr__res_high_po w=0.35 l=18
xc2_clk clk_slow 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbuf_clk clk_slow 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2

* replica follower, about 3 kohm, onto its mim
vreplica replica 0 pwl(0 {vcm-span/2} {start} {vcm-span/2} {top} {vcm+span/2} {turn} {vcm+span/2} {bottom} {vcm-span/2})
xrreplica replica inp 0 sky130_fd_pr__res_high_po w=1 l=8.5
xcreplica inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* detector follower, about 5 kohm, onto the 2 pf hold
vdetector detector 0 pwl(0 {vcm+span/2} {start} {vcm+span/2} {top} {vcm-span/2} {turn} {vcm-span/2} {bottom} {vcm+span/2})
xrdetector detector inn 0 sky130_fd_pr__res_high_po w=1 l=14.5
xcdetector inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

xdut vlogic 0 inp inn clk out outb strongarm
xload out 0 0 vlogic vlogic load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(out) v(replica) v(detector) v(vlogic)
tran 0.1n $&stop

let half = v(vlogic)[0] / 2
let difference = v(replica) - v(detector)

* a failed measure keeps its old value, so each starts from one that the checks reject
let before = -1
let middle = -1
let after = -1
let up = 1
let down = 1
meas tran before find v(out) at=$&start
meas tran middle find v(out) at=$&turn
meas tran after find v(out) at=$&stop
meas tran up find difference when v(out)=$&half rise=1 td=$&start
meas tran down find difference when v(out)=$&half fall=1 td=$&turn

let settled = before gt -0.5 and before lt half and middle gt half and after gt -0.5 and after lt half
let inside = abs(up) lt limit and abs(down) lt limit
if settled and inside
  let offset = 500 * (up + down)
  let hysteresis = 1000 * (up - down)
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
else
  echo "comparator: the ramp missed the offset or the output never settled"
  quit 1
end
.endc

.end
