tail gate after power-up, EN and FAST low, reference at the floor's 50 uA
.include spice/tail.spice

* while EN is low the logic holds FAST low, so after power-up the gate charges through the
* filter alone; the reference current is switched on at t = 0 with the reference diode empty
vsupply vdd 0 {vdd}
iref vdd ref dc 50u pwl(0 0 10n 50u)
ven en 0 0
vfast fast 0 0
vtail tail 0 0.4

xdut 0 ref gate tail en fast tail
* a test current into the gate, for the filter's resistance and corner at the settled level
igate 0 gate dc 0 ac 1

.control
set num_threads=1
* the settled gate, from the operating point with the reference on
op
let settled = v(gate)
echo "gate_settled_v = $&settled"
let band = settled - 1e-3
set band_v = "$&band"
ac dec 20 10 10meg
let z = mag(v(gate))
let r_mohm = z[0] / 1e6
echo "filter_r_mohm = $&r_mohm"
let half_power = z[0] / sqrt(2)
meas ac f_corner when z=$&half_power cross=1
let corner_khz = f_corner / 1e3
echo "filter_corner_khz = $&corner_khz"
let gate_pf = 1e12 / (2 * pi * f_corner * z[0])
echo "gate_pf = $&gate_pf"
* from zero: the transient's own operating point takes the source's value at t = 0
tran 50n 300u
let start = v(gate)[0]
if start gt 0.01
  echo "tail_power_up: the gate does not start from zero"
  quit 1
end
meas tran t_gate_1mv when v(gate)=$band_v cross=last
let t_us = t_gate_1mv * 1e6
echo "t_gate_1mv_us = $&t_us"
.endc
.end
