model block: cross-coupled pairs on their tail, threshold and bias, driven by a differential sine of stepped amplitude
.param iref_bias=10u fdrive=2.44g

vsupply vdd 0 {vdd}
ibias vdd iref {iref_bias}
rbias vdd iref 10meg

* the pair on its own supply source, so its current is the pmos half's
vpair vdd_pair 0 {vdd}
xpair vdd_pair 0 outp outn tail xcp
xtail 0 ref gate tail en fast tail
xdac vdd pbias ref codeb0 codeb1 codeb2 codeb3 codeb4 tail_dac
xbias vdd 0 iref pbias bleed vth pweak bias
xthr vdd 0 tail vth pweak clear threshold

* enabled, filter resistor in, as after the search
ven en 0 {vdd}
vfast fast 0 0

* no dc current flows in the filter, so the settled gate sits at the reference, but the drain's
* steps couple onto the gate and would take the filter's 9 us to leak off, so it is held there
egate gate_hold 0 ref 0 1
rgate gate_hold gate 10
vclear clear 0 0
vcodeb0 codeb0 0 {vdd}
vcodeb1 codeb1 0 {vdd}
vcodeb2 codeb2 0 {vdd}
vcodeb3 codeb3 0 {vdd}
vcodeb4 codeb4 0 {vdd}

* floating drive, so the pair sets its own common mode
* amplitude steps
vsense outp drive 0
bdrive drive outn v = v(amp)*sin(2*3.14159265358979*fdrive*time)

.control
set num_threads=1
* code runs
.endc

.end
