noise currents of the tail and the threshold's sense network into a held tail node
.param vtail=0.415 f0=2.44g bit0=0 bit1=0 bit2=1 bit3=1 bit4=0
.csparam f0={f0}

* klu breaks .noise, so the sparse solver is named in case klu is set elsewhere
.option sparse

vsupply vdd 0 {vdd}

* .noise needs an ac input to refer to, and this one drives nothing
vref noise_in 0 dc 0 ac 1
rref noise_in 0 1k

* tail, dac and bias at the code, enable high from the clamped rail and fast low, as after a search
* the bias's other outputs stay open, because their drains do not reach pbias
ibias_t vdd iref_t 10u
rbias_t vdd iref_t 10meg
xbias_t vdd 0 iref_t pbias_t bleed_t follow_t pweak_t bias
xdac vdd pbias_t tailref codeb0 codeb1 codeb2 codeb3 codeb4 tail_dac
vcodeb0 codeb0 0 {(1-bit0)*vdd}
vcodeb1 codeb1 0 {(1-bit1)*vdd}
vcodeb2 codeb2 0 {(1-bit2)*vdd}
vcodeb3 codeb3 0 {(1-bit3)*vdd}
vcodeb4 codeb4 0 {(1-bit4)*vdd}
xrail vdd 0 vlogic clamp_lo rail
xtail 0 tailref gate tail_t vlogic fast tail
vfast fast 0 0
vtail_t tail_t 0 {vtail}
htail tail_sense 0 vtail_t 1

* threshold with its own bias, clear low
ibias_h vdd iref_h 10u
rbias_h vdd iref_h 10meg
xbias_h vdd 0 iref_h pbias_h bleed_h vth pweak_h bias
xthr vdd 0 tail_h vth pweak_h clear threshold
vclear clear 0 0
vtail_h tail_h 0 {vtail}
hthr thr_sense 0 vtail_h 1

.control
set num_threads=1

* densities of the current into the tail node in A^2/Hz, at 1 MHz and at f0
noise v(tail_sense) vref lin 2 1meg $&f0
setplot previous
let density = onoise_spectrum^2
let low = density[0]
let carrier = density[1]
echo "tail_mhz = $&low"
echo "tail_carrier = $&carrier"
destroy all

noise v(thr_sense) vref lin 2 1meg $&f0
setplot previous
let density = onoise_spectrum^2
let low = density[0]
let carrier = density[1]
echo "threshold_mhz = $&low"
echo "threshold_carrier = $&carrier"
destroy all
.endc

.end
