detection chain at the typical knee, decision point in codes
.include spice/peak_det.spice
.include spice/threshold.spice
.include spice/bias.spice
.include spice/strongarm.spice
.include spice/rail.spice
.include spice/wires.spice

* tank and tail node at codes 12 and 13 of the typical staircase at the 2.440 GHz level of VCTRL,
* the knee and the step above it
.param crest0=1.6527 trough0=0.5571 tail0=0.4401
.param crest1=1.6593 trough1=0.5223 tail1=0.4162
.param fosc=2.44g

* supply through its package resistance
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* chip bias, 10 uA into iref from a source of 10 Mohm
ibias vdd iref 10u
rbias vdd iref 10meg

* code position: code 12 held, code 13 held, then from three codes below 12 to three above 13,
* because mismatch moves the decision by more than a code
vposition position 0 pwl(0 0 300n 0 301n 1 600n 1 601n -3 700n -3 1900n 4)

* tank nodes and tail node from stiff bench sources, moved along the code position
btankp tankp 0 v = ({crest0}+{trough0})/2 + ({crest1}+{trough1}-{crest0}-{trough0})/2*v(position)
+ + (({crest0}-{trough0})/2 + ({crest1}-{trough1}-{crest0}+{trough0})/2*v(position))*sin(2*pi*{fosc}*time)
btankn tankn 0 v = ({crest0}+{trough0})/2 + ({crest1}+{trough1}-{crest0}-{trough0})/2*v(position)
+ - (({crest0}-{trough0})/2 + ({crest1}-{trough1}-{crest0}+{trough0})/2*v(position))*sin(2*pi*{fosc}*time)
rtankp tankp outp 20
rtankn tankn outn 20
btail tailsource 0 v = {tail0} + ({tail1}-{tail0})*v(position)
rtail tailsource tail 10

* enable, fast and the strobe through kit cells on the clamped rail, as in the top
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
ren en_src en_pin 100
xbuf_en en_pin 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xinv_clear en 0 0 vlogic vlogic clear sky130_fd_sc_hd__inv_1
vfast fast_src 0 pwl(0 0 5n 0 5.2n {vdd})
rfast fast_src fast_pin 100
xbuf_fast fast_pin 0 0 vlogic vlogic fast sky130_fd_sc_hd__buf_2
vstrobe strobe_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rstrobe strobe_src strobe 100
xclock strobe 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2

xrail vdd 0 vlogic clamp_lo rail
xbias vdd 0 iref pbias bleed vth pweak bias
xdet vdd 0 outp outn det bleed fast clear peak_det
xthr vdd 0 tail vth pweak clear threshold
xwires 0 outp outn 0 det vth 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wires
xcmp vlogic 0 vth det clk out outb strongarm
xload out 0 0 vlogic vlogic load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vth) v(det) v(out) v(clk) v(vlogic)
tran 20p 1900n 0 20p

let half = v(vlogic)[0] / 2
let difference = v(det) - v(vth)

* a failed measure keeps its old value, so each starts from one that the checks reject
let below = 10
let step = 0
let before = -1
let after = -1
let flip = -1
meas tran below avg difference from=200n to=300n
meas tran above avg difference from=500n to=600n
meas tran before find v(out) at=695n
meas tran after find v(out) at=1895n
meas tran flip when v(out)=$&half fall=1 td=700n

* the decision that flipped the output was taken at the last strobe edge before it
let edge = 5n + 20n * floor((flip - 5.5n) / 20n)
let decided = 10
meas tran decided find difference at=$&edge

let step = above - below
let ordered = before gt half and after lt half and flip gt 700n
let sane = abs(below) lt 0.5 and step gt 1m and abs(decided) lt 0.5
if ordered and sane
  let offset_codes = (decided - below) / step
  let step_mv = 1000 * step
  let offset_mv = 1000 * decided
  echo "offset_codes = $&offset_codes"
  echo "step_mv = $&step_mv"
  echo "comparator_input_mv = $&offset_mv"
else
  echo "chain: the decision did not flip once inside the ramp, or a hold was not measured"
  quit 1
end
.endc

.end
