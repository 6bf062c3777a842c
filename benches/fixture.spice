* bench surroundings of the vco: supply, chip bias, divider loads and the start kick
.subckt fixture vdd vss outp outn iref tkick=10n

* supply through its package resistance
vsupply supply vss {vdd}
rsupply supply vdd 0.2

* chip bias, 10 uA into iref from a source of 10 Mohm
ibias vdd iref 10u
rbias vdd iref 10meg

* divider inputs
xdivp outp vss vss vdd vdd divp sky130_fd_sc_hd__inv_1
xdivn outn vss vss vdd vdd divn sky130_fd_sc_hd__inv_1

* 1 mV differential kick, because ngspice devices are silent in transient
* a 0.1 V step through 20 fF puts 2 fC on each side of a 2 pF tank
* a step, because a falling edge right after it stalled the cosimulated runs
vkick kick vss pulse(0 0.1 {tkick} 100p 100p 1 2)
rkickp kick kickp 1k
ckickp kickp outp 20f
vkickn kickn vss pulse(0 -0.1 {tkick} 100p 100p 1 2)
rkickn kickn kickn2 1k
ckickn kickn2 outn 20f

.ends fixture
