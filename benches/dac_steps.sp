tail dac steps over all 32 codes into the tail reference diode
.include spice/tail.spice
.include spice/bias.spice

* 10 uA into the bias, the dac into the tail's reference through a 0 V probe,
* the tail enabled with its node held at 0.4 V
vsupply vdd 0 {vdd}
ibias vdd iref 10u
vbleed bleed 0 0.5
vfollow rfollow 0 0.5
vref ref refload 0
ven en 0 {vdd}
vfast fast 0 0
vtail tail 0 0.4

* code bits, active low at the switch gates
vcb0 codeb0 0 {vdd}
vcb1 codeb1 0 {vdd}
vcb2 codeb2 0 {vdd}
vcb3 codeb3 0 {vdd}
vcb4 codeb4 0 {vdd}

xbias vdd 0 iref pbias bleed rfollow pweak bias
xload 0 refload gate tail en fast tail
xdut vdd pbias ref codeb0 codeb1 codeb2 codeb3 codeb4 tail_dac

.control
set num_threads=1
op
let high = v(vdd)
set high = "$&high"

* one plot for the results, because every op opens a plot of its own
setplot new
set results = $curplot
let currents = vector(32) * 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = $high
    if rest - 2 * floor(rest / 2) gt 0.5
      let level = 0
    end
    alter vcb$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let value = i(vref)
  set simulated = $curplot
  setplot $results
  let currents[$code] = {$simulated}.value
end

* steps against the mean step, a step that falls counts as one of at least 1 LSB
let steps = currents[1,31] - currents[0,30]
let lsb = (currents[31] - currents[0]) / 31
if currents[0] gt 0 and lsb gt 0
  let error = vecmax(abs(steps / lsb - 1))
  let falling = mean(steps le 0) * 31
  let floor_ua = currents[0] * 1e6
  let full_ua = currents[31] * 1e6
  let lsb_ua = lsb * 1e6
  echo "floor_ua = $&floor_ua"
  echo "full_ua = $&full_ua"
  echo "lsb_ua = $&lsb_ua"
  echo "step_error_lsb = $&error"
  echo "nonmonotonic = $&falling"
else
  echo "dac_steps: no current into ref, or no rise from code 0 to code 31"
  quit 1
end
.endc
.end
