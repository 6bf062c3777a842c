strongarm decisions at +-2 mV
.include spice/strongarm.spice

* four strobes at +2 mV and four at -2 mV about 0.9 V, inputs changed while the clock is low
.param vcm=0.9 step=2m
vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clk_src clk 100
vinp inp 0 pwl(0 {vcm+step/2} 89n {vcm+step/2} 89.2n {vcm-step/2})
vinn inn 0 pwl(0 {vcm-step/2} 89n {vcm-step/2} 89.2n {vcm+step/2})

xdut vdd 0 inp inn clk out outb strongarm
xload out 0 0 vdd vdd load sky130_fd_sc_hd__buf_2
xloadb outb 0 0 vdd vdd loadb sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(out) v(outb) v(vdd)
tran 0.05n 170n
let half = v(vdd)[0] / 2
let wrong = 0
let count = 0
foreach strobe 0 1 2 3 4 5 6 7
  let at = 19.5e-9 + $strobe * 20e-9
  let level = -1
  meas tran level find v(out) at=$&at
  if level lt 0
    echo "strongarm: no output at strobe $strobe"
    quit 1
  end
  let high = level gt half
  let expected = $strobe lt 4
  if high ne expected
    let wrong = wrong + 1
  end
  let count = count + 1
end
echo "wrong_decisions = $&wrong"
echo "decisions = $&count"
.endc
.end
