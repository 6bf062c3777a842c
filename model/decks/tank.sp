model block: varactors, fixed bank and tank loads driven by a sine of stepped amplitude about a common mode, and the coil
.include benches/fixture.spice
.include spice/wires.spice
.param fdrive=2.44g vcm=1.1 vctrl_dc=0.9

vsupply vdd 0 {vdd}
xvar outp outn vctrl 0 varactor
xwires 0 outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wires
xdivp outp 0 0 vdd vdd divp sky130_fd_sc_hd__inv_1
xdivn outn 0 0 vdd vdd divn sky130_fd_sc_hd__inv_1
xdet vdd 0 outp outn det bleed 0 0 peak_det
vbleed bleed 0 0
vctrl vctrl 0 {vctrl_dc}

* each side driven about the common mode
* amplitude steps
vsensep outp drivep 0
vsensen outn driven 0
vcmsrc cm 0 {vcm}
bdrivep drivep 0 v = v(cm) + 0.5*v(amp)*sin(2*3.14159265358979*fdrive*time)
bdriven driven 0 v = v(cm) - 0.5*v(amp)*sin(2*3.14159265358979*fdrive*time)

* coil on its own, for its series resistance and inductance
xcoil coilp 0 coil
vcoil coilp 0 dc 0 ac 1

.control
set num_threads=1
* tank runs
.endc

.end
