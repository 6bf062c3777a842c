tail mirror, output at the floor reference
.include spice/tail.spice

* 50 uA into the reference diode, one twentieth of the 1.0 mA floor, with the tail node at 0.4 V
vsupply vdd 0 {vdd}
iref vdd ref 50u
ven en 0 {vdd}
vfast fast 0 0
vtail tail 0 0.4

xdut 0 ref gate tail en fast tail

.control
set num_threads=1
op
let floor = -i(vtail) * 1000
if floor gt 0
  echo "i_floor_ma = $&floor"
else
  echo "tail: no current at the floor reference"
  quit 1
end
.endc
.end
