strongarm comparator offset

* a 0.25 mV step per 20 ns strobe over +-16 mV, up then down
.param vcm=1.0 span=16m ramp=2560n
.param start=200n top={start+ramp} turn={top+200n} bottom={turn+ramp} stop={bottom+120n}
.csparam start={start} turn={turn} stop={stop} limit={span}

vsupply vdd 0 {vdd}

* strobe
vstrobe strobe 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
xclock strobe 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* replica follower output and detector hold node
vreplica replica 0 pwl(0 {vcm-span/2} {start} {vcm-span/2} {top} {vcm+span/2} {turn} {vcm+span/2} {bottom} {vcm-span/2})
vdetector detector 0 pwl(0 {vcm+span/2} {start} {vcm+span/2} {top} {vcm-span/2} {turn} {vcm-span/2} {bottom} {vcm+span/2})
xrreplica replica inp 0 sky130_fd_pr__res_high_po w=1 l=4.98
xcreplica inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrdetector detector inn 0 sky130_fd_pr__res_high_po w=1 l=1.91
xcdetector inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

xdut vdd 0 inp inn clk out outb strongarm
xload out 0 0 vdd vdd load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(out) v(replica) v(detector) v(vdd)
tran 0.1n $&stop

let half = v(vdd)[0] / 2
let difference = v(replica) - v(detector)

* failed measures keep their old value, so each one starts from an impossible value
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

let bracketed = before lt half and before gt -1 and middle gt half and after lt half and after gt -1
let inside = abs(up) lt limit and abs(down) lt limit
if bracketed and inside
  let offset = 500 * (up + down)
  let hysteresis = 1000 * (up - down)
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
else
  echo "no offset: the ramp missed it or the output never settled"
end
.endc

.end
