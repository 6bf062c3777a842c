* bench surroundings of the vco: coil, supply, chip bias, divider loads and the start kick
.param iref_bias=10u

* lumped tank coil, 2 nH with a Q of 10 at 2.44 GHz, an external part across the tank pins
* ideal elements stand only here, because the coil is no part of the drawn ip
.subckt coil outp outn
lcoil outp mid 2n
rcoil mid outn 3.07
.ends coil

.subckt fixture vdd vss outp outn iref tail

xcoil outp outn coil

* supply through its package resistance
vsupply supply vss {vdd}
rsupply supply vdd 0.2

* chip bias, 10 uA into iref from a source of 10 Mohm
ibias vdd iref {iref_bias}
rbias vdd iref 10meg

* divider inputs
xdivp outp vss vss vdd vdd divp sky130_fd_sc_hd__inv_1
xdivn outn vss vss vdd vdd divn sky130_fd_sc_hd__inv_1

* 1 mV differential kick, because ngspice devices are silent in transient
* a 0.1 V step through 20 fF puts 2 fC on each side of a 2 pF tank
* a step, because a falling edge right after it stalled the cosimulated runs
* it fires once the tail conducts, which takes 8 to 26 ns after enable across the corners, so
* it is set off by the tail device's own drain (tail, at 0 V while disabled) passing 30 mV
* the trigger charges one way only, so a later dip of the drain cannot take the kick back
btrig vss trig i = 5m*(1 + tanh((v(tail) - 0.03)/2m))*(1 - v(trig))
ctrig trig vss 1p
rtrig trig vss 1g
bkick kick vss v = 0.1*v(trig)
bkickn kickn vss v = -0.1*v(trig)
rkickp kick kickp 1k
ckickp kickp outp 20f
rkickn kickn kickn2 1k
ckickn kickn2 outn 20f

.ends fixture
