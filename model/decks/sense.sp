model block: peak detector driven code by code with the model's tank swing, and the threshold against the tail node
.param iref_bias=10u fdrive=2.5g

vsupply vdd 0 {vdd}
ibias vdd iref {iref_bias}
rbias vdd iref 10meg
xbias vdd 0 iref pbias bleed vth pweak bias
xdet vdd 0 outp outn det bleed fast clear peak_det
xthr vdd 0 tail vth pweak clear threshold

* searching: bleed on, hold released
vfast fast 0 {vdd}
vclear clear 0 0

* swing of each code in turn, low codes first, so the hold only ever charges up
* swing steps
bdrivep outp 0 v = v(cm) + 0.5*v(amp)*sin(2*3.14159265358979*fdrive*time)
bdriven outn 0 v = v(cm) - 0.5*v(amp)*sin(2*3.14159265358979*fdrive*time)
vtail tail 0 0.4

.control
set num_threads=1
save v(det) v(vth)
* sense runs
.endc

.end
