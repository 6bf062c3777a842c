threshold level with the tail node held at 0.4 V
.include spice/threshold.spice
.include spice/bias.spice

* the chip bias feeds the replica's source and the follower's 10 uA, as in the top
vsupply vdd 0 {vdd}
ibias vdd iref 10u
vtail tail 0 0.4
vclear clear 0 0

xbias vdd 0 iref pbias vdd vth pweak bias
xdut vdd 0 tail vth pweak clear threshold

.control
set num_threads=1
save v(vth) v(vdd) v(xdut.top)
tran 1n 1u 0 1n

let level = -1
let top = -1
meas tran level avg v(vth) from=0.9u to=1u
meas tran top avg v(xdut.top) from=0.9u to=1u
if level gt 0 and top gt 0
  let headroom = (v(vdd)[0] - top) * 1000
  echo "vth_v = $&level"
  echo "source_headroom_mv = $&headroom"
else
  echo "threshold: no level measured"
  quit 1
end
.endc
.end
