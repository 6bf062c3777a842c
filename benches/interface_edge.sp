interface clock path from the logic's pin to the comparator's clock
.include spice/rail.spice
.include spice/strongarm.spice

vsupply vdd 0 {vdd}
xrail vdd 0 vlogic clamp_lo rail

* one strobe as the logic gives it, through its 1 kohm drive
vstrobe strobe_src 0 pulse(0 {vdd} 20n 200p 200p 40n 200n)
rclk strobe_src clk_pin 1k

* enabled, code and fast low, comparator output low
ven en_src 0 {vdd}
ren en_src en_pin 1k
vlow low 0 0

xdut vdd 0 vlogic clamp_lo en_pin low clk_pin low low low low low low vdd vdd
+ en_int fast_int clk_int clear codeb0 codeb1 codeb2 codeb3 codeb4 cmp interface

* the comparator's own clock input as the load, its inputs near the knee's common mode
vinp inp 0 0.7
vinn inn 0 0.69
xcmp vlogic 0 inp inn clk_int out outb strongarm

.control
set num_threads=1
save v(clk_pin) v(clk_int) v(vlogic)
tran 10p 120n 0 10p

* a failed measure keeps its old value, so each starts from one that the checks reject
let pin_half = vecmax(v(clk_pin)) / 2
let supply = v(vlogic)[0]
let half = supply / 2
let pin_rise = -1
let pin_fall = -1
let rise_edge = -1
let fall_edge = -1
let low_cross = -1
let high_cross = -1
let level = -1
meas tran pin_rise when v(clk_pin)=$&pin_half rise=1
meas tran pin_fall when v(clk_pin)=$&pin_half fall=1
meas tran rise_edge when v(clk_int)=$&half rise=1
meas tran fall_edge when v(clk_int)=$&half fall=1
meas tran level avg v(clk_int) from=55n to=60n
let low_mark = 0.1 * supply
let high_mark = 0.9 * supply
meas tran low_cross when v(clk_int)=$&low_mark rise=1
meas tran high_cross when v(clk_int)=$&high_mark rise=1
if pin_rise lt 0 or pin_fall lt pin_rise or rise_edge lt pin_rise or fall_edge lt pin_fall
  echo "interface_edge: clk_int never followed the pin"
  quit 1
end
if low_cross lt 0 or high_cross lt low_cross or level lt 0
  echo "interface_edge: clk_int never reached 90% of vlogic"
  quit 1
end

* the leading edge starts the decision, so its delay is the figure
* the trailing edge only resets the latch after the logic has read it
let delay = (rise_edge - pin_rise) * 1e9
let fall_delay = (fall_edge - pin_fall) * 1e9
let rise = (high_cross - low_cross) * 1e9
echo "delay_ns = $&delay"
echo "fall_delay_ns = $&fall_delay"
echo "rise_ns = $&rise"
echo "high_v = $&level"
echo "vlogic_v = $&supply"
.endc
.end
