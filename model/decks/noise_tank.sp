noise currents of the pair, the varactor and the coil into held tank nodes
.include benches/fixture.spice
.param vcm=1.1 amp=1.16 vtail=0.415 vctrl=0.9 f0=2.44g phases=16
.csparam vcm={vcm} amp={amp} f0={f0} phases={phases}

* klu breaks .noise, so the sparse solver is named in case klu is set elsewhere
.option sparse

vsupply vdd 0 {vdd}

* .noise needs an ac input to refer to, and this one drives nothing
vref noise_in 0 dc 0 ac 1
rref noise_in 0 1k

* pair, tail node held
xpair vdd 0 pair_p pair_n pair_tail xcp
vpair_p pair_p 0 {vcm}
vpair_n pair_n 0 {vcm}
vpair_tail pair_tail 0 {vtail}
hpair_p pair_sp 0 vpair_p 1
hpair_n pair_sn 0 vpair_n 1

* varactor, vctrl from a noiseless source
xvar var_p var_n vctrl 0 varactor
vvar_p var_p 0 {vcm}
vvar_n var_n 0 {vcm}
vctrl vctrl 0 {vctrl}
hvar_p var_sp 0 vvar_p 1
hvar_n var_sn 0 vvar_n 1

* coil, both ends at the common mode
xcoil coil_p coil_n coil
vcoil_p coil_p 0 {vcm}
vcoil_n coil_n 0 {vcm}
hcoil_p coil_sp 0 vcoil_p 1
hcoil_n coil_sn 0 vcoil_n 1

.control
set num_threads=1

* every figure is the density of i_p - i_n in A^2/Hz, at 1 MHz and at f0
* the coil's resistor seen through the coil at 1 MHz is no tank current near the carrier,
* so only its value at f0 is printed
noise v(coil_sp, coil_sn) vref lin 2 1meg $&f0
setplot previous
let density = onoise_spectrum^2
let carrier = density[1]
echo "coil_carrier = $&carrier"
destroy all

* phase k of phases puts outp at vcm + amp/2*cos(2*pi*k/phases) and outn opposite
let index = 0
while index < phases
  let phase = 2*pi*index/phases
  let up = vcm + amp/2*cos(phase)
  let down = vcm - amp/2*cos(phase)
  alter vpair_p dc = $&up
  alter vpair_n dc = $&down
  alter vvar_p dc = $&up
  alter vvar_n dc = $&down

  noise v(pair_sp, pair_sn) vref lin 2 1meg $&f0
  setplot previous
  let density = onoise_spectrum^2
  let low = density[0]
  let carrier = density[1]
  echo "pair_mhz_$&index = $&low"
  echo "pair_carrier_$&index = $&carrier"
  destroy all

  noise v(var_sp, var_sn) vref lin 2 1meg $&f0
  setplot previous
  let density = onoise_spectrum^2
  let low = density[0]
  let carrier = density[1]
  echo "varactor_mhz_$&index = $&low"
  echo "varactor_carrier_$&index = $&carrier"
  destroy all

  let index = index + 1
end
.endc

.end
