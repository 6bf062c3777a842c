strongarm decisions at +-2 mV about the knee's common mode, decision time from the logic's pin
.include spice/strongarm.spice
.include spice/rail.spice

* vcm comes from each corner of the configuration
* strobes as the logic gives them: two 50 mhz cycles high, six low
.param step=2m sign=1 cycle=20n first=40n strobes=9
.param width={2*cycle} period={8*cycle} change={first+width+10n}
.param stop={first+strobes*period}
.csparam stop={stop} strobes={strobes}

vsupply vdd 0 {vdd}
xrail vdd 0 vlogic clamp_lo rail

* logic drive of 1 kohm into the top's clock input network, then its buffer on the rail
vstrobe strobe_src 0 pulse(0 {vdd} {first} 200p 200p {width-200p} {period})
rdrive strobe_src clk_pin 1k
xr1_clk clk_pin clk_a 0 sky130_fd_pr__res_high_po w=0.35 l=18
xrs_clk clk_a 0 0 sky130_fd_pr__res_high_po w=0.35 l=630
xc1_clk clk_a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2_clk clk_a clk_slow 0 sky130_fd_pr__res_high_po w=0.35 l=18
xc2_clk clk_slow 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbuf_clk clk_slow 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2

* inputs alternate every strobe, so every decision flips the output
* the latch powers up either way, so the first strobe is judged but not timed, and sign picks the order
vreplica replica 0 pulse({vcm-sign*step/2} {vcm+sign*step/2} {change} 1n 1n {period-1n} {2*period})
vdetector detector 0 pulse({vcm+sign*step/2} {vcm-sign*step/2} {change} 1n 1n {period-1n} {2*period})

* replica follower, about 3 kohm, onto its mim
xrreplica replica inp 0 sky130_fd_pr__res_high_po w=1 l=8.5
xcreplica inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* detector follower, about 5 kohm, onto the 2 pf hold
xrdetector detector inn 0 sky130_fd_pr__res_high_po w=1 l=14.5
xcdetector inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

xdut vlogic 0 inp inn clk out outb strongarm
xbuf_cmp out 0 0 vlogic vlogic cmp sky130_fd_sc_hd__buf_2
xload cmp 0 0 vdd vdd load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk_pin) v(cmp) v(vlogic)

let wrong = 0
let worst = 0
let timed = 0
let missing = 0
foreach start 1 -1
  alterparam sign=$start
  reset
  tran 20p $&stop 0 20p

  let pin_half = vecmax(v(clk_pin)) / 2
  let half = v(vlogic)[0] / 2
  let strobe = 0
  while strobe lt strobes
    let count = strobe + 1
    let high = ($start * (2 * (strobe % 2) - 1)) gt 0

    * a failed measure keeps its old value, so each starts from one that the checks reject
    let edge = -1
    let finish = -1
    let level = -1
    meas tran edge when v(clk_pin)=$&pin_half rise=$&count
    meas tran finish when v(clk_pin)=$&pin_half fall=$&count
    if edge lt 0 or finish lt edge
      echo "strongarm_decision: strobe $&strobe not found at the pin"
      quit 1
    end
    meas tran level find v(cmp) at=$&finish
    if level lt -0.5
      echo "strongarm_decision: no output at strobe $&strobe"
      quit 1
    end
    if (level gt half) ne high
      let wrong = wrong + 1
    end

    * every strobe after the first must move the output within its own strobe
    if strobe gt 0
      let crossing = -1
      if high
        meas tran crossing when v(cmp)=$&half rise=1 td=$&edge
      else
        meas tran crossing when v(cmp)=$&half fall=1 td=$&edge
      end
      if crossing lt edge or crossing gt finish
        let missing = missing + 1
      else
        let delay = crossing - edge
        if delay gt worst
          let worst = delay
        end
        let timed = timed + 1
      end
    end
    let strobe = strobe + 1
  end
end

let decision = worst * 1e9
echo "wrong_decisions = $&wrong"
echo "decisions_timed = $&timed"
if missing gt 0
  echo "strongarm_decision: $&missing strobes left the output unmoved, so no decision time"
else
  echo "decision_ns = $&decision"
end
.endc
.end
