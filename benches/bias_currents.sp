bias currents against the 10 uA reference
.include spice/bias.spice

* every output into its load at its operating point: one dac unit on pbias into the tail's
* reference level, the threshold's source on pweak 0.15 V under vdd, bleed and follower at 0.5 V
vsupply vdd 0 {vdd}
ibias vdd iref 10u
vunit unit 0 0.7
vsource source 0 {vdd - 0.15}
vbleed bleed 0 0.5
vfollow rfollow 0 0.5

xdut vdd 0 iref pbias bleed rfollow pweak bias
xmunit unit pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsource source pweak vdd vdd sky130_fd_pr__pfet_01v8 w=2400 l=2 nf=240 ad=348 as=351 pd=2429 ps=2449

.control
set num_threads=1
op

* design ratios of iref: 8/10 on pbias, 4 times 3 on pweak, 3/10 bleed, 1 follower
let reference = 10u
let unit_pct = (i(vunit) / (0.8 * reference) - 1) * 100
let weak_pct = (i(vsource) / (12 * reference) - 1) * 100
let bleed_pct = (-i(vbleed) / (0.3 * reference) - 1) * 100
let follow_pct = (-i(vfollow) / reference - 1) * 100
if i(vunit) gt 0 and i(vsource) gt 0 and -i(vbleed) gt 0 and -i(vfollow) gt 0
  let errors = vector(4)
  let errors[0] = unit_pct
  let errors[1] = weak_pct
  let errors[2] = bleed_pct
  let errors[3] = follow_pct
  let worst = vecmax(abs(errors))
  echo "pbias_error_pct = $&unit_pct"
  echo "pweak_error_pct = $&weak_pct"
  echo "bleed_error_pct = $&bleed_pct"
  echo "follow_error_pct = $&follow_pct"
  echo "worst_error_pct = $&worst"
else
  echo "bias_currents: an output carries no current into its load"
  quit 1
end
.endc
.end
