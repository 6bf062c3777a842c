varactor bank, small-signal differential capacitance at both ends of vctrl
.include spice/varactor.spice

* tank nodes held at the 1.0 V common mode through chokes, test current at 2.44 GHz
.param vcm=1.0 fosc=2.44g
.csparam fosc={fosc}

vsupply vdd 0 {vdd}
vcm cm 0 {vcm}
lcmp outp cm 1
lcmn outn cm 1
vtune vctrl 0 0.2
itest outn outp dc 0 ac 1

xdut outp outn vctrl 0 varactor

.control
set num_threads=1
let omega = 2 * 3.14159265 * fosc
ac lin 1 $&fosc $&fosc
let cmax = imag(1 / (v(outp) - v(outn))) / omega * 1e12
alter vtune dc=1.6
ac lin 1 $&fosc $&fosc
let cmin = imag(1 / (v(outp) - v(outn))) / omega * 1e12
let cmax = ac1.cmax
if cmax gt 0 and cmin gt 0
  let ratio = cmax / cmin
  echo "c_max_pf = $&cmax"
  echo "c_min_pf = $&cmin"
  echo "c_ratio = $&ratio"
else
  echo "varactor: the capacitance measure failed"
  quit 1
end
.endc
.end
