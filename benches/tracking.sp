detector against threshold replica at the knee amplitude
.include spice/peak_det.spice
.include spice/threshold.spice
.include spice/bias.spice
.include spice/strongarm.spice
.include spice/wires.spice

* knee tank, differential peak of the typical staircase at its knee code
.param vcm=1.1 vpeak=1.215 fosc=2.44g
.param stop=400n window=100n
.csparam stop={stop} from={stop-window}

* supply through its package resistance
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* chip bias, 10 uA into iref from a source of 10 Mohm
ibias vdd iref 10u
rbias vdd iref 10meg

* tank nodes from a stiff bench source
vtankp tankp 0 sin({vcm} {vpeak/2} {fosc} 0 0 0)
vtankn tankn 0 sin({vcm} {vpeak/2} {fosc} 0 0 180)
rtankp tankp outp 20
rtankn tankn outn 20

* enable and fast through kit cells, as in the top
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
ren en_src en_pin 100
xbuf_en en_pin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xinv_clear en 0 0 vdd vdd clear sky130_fd_sc_hd__inv_1

* fast stays high, as it is through every strobe of the search, because with the bleed off
* det creeps toward the crest (about 100 mV above vth by 300 ns) and no longer tracks
vfast fast_src 0 pwl(0 0 5n 0 5.2n {vdd})
rfast fast_src fast_pin 100
xbuf_fast fast_pin 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2

xbias vdd 0 iref pbias bleed vth bias
xdet vdd 0 outp outn det bleed fast clear peak_det
xthr vdd 0 outp outn vth threshold
xwires 0 outp outn 0 0 det vth 0 wires

* comparator inputs as the load, held in precharge
xload vdd 0 vth det 0 cmp cmpb strongarm

.control
set num_threads=1
save v(vth) v(det)
tran 10p $&stop 0 10p

* a failed measure keeps its old value, so it starts from one that the check rejects
let difference = v(vth) - v(det)
let offset = 1e3
meas tran offset avg difference from=$&from to=$&stop
if abs(offset) lt 0.5
  let offset_mv = 1000 * offset
  echo "vth_minus_det_mv = $&offset_mv"
else
  echo "tracking: no average of vth against det"
  quit 1
end
.endc

.end
