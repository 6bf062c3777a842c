peak detector level on a 2.6 GHz sine 0.1 V under the crest of the supply
.include spice/peak_det.spice

* tank nodes of 0.6 V peak each in antiphase, the crest 0.1 V under vdd as the pmos pair holds it
* near the knee (1.1 V common mode at 1.8 V), bleed on and the hold released
.param swing=0.6 fosc=2.6g
vsupply vdd 0 {vdd}
voutp outp 0 sin({vdd-0.1-swing} {swing} {fosc} 0 0 0)
voutn outn 0 sin({vdd-0.1-swing} {swing} {fosc} 0 0 180)
ibleed bleed 0 3u
vfast fast 0 {vdd}
vclear clear 0 0

xdut vdd 0 outp outn det bleed fast clear peak_det

.control
set num_threads=1
save v(det) v(vdd)
tran 10p 400n 0 10p

* a failed measure keeps its old value, so each starts from one that the checks reject
let level = -1
let early = -1
meas tran level avg v(det) from=350n to=400n
meas tran early avg v(det) from=300n to=350n
let drift = abs(level - early)
if level gt 0 and early gt 0 and drift lt 2m
  let drop = (v(vdd)[0] - 0.1 - level) * 1000
  echo "det_v = $&level"
  echo "drop_mv = $&drop"
else
  echo "peak_det: DET did not settle within 2 mV over the last 100 ns"
  quit 1
end
.endc
.end
