stand-in comparator of known delay for the decision measure
.param vdd=1.8 vcm=0.9

vsupply vdd 0 {vdd}
vrail vlogic 0 1.7

* the output moves one delay after each strobe's edge at the pin, in the order that sign asks for,
* or in the opposite order with swap=-1
vcmp cmp 0 pulse({0.85-0.85*swap*sign} {0.85+0.85*swap*sign} {first+period+100p+delay} 100p 100p {period-100p} {2*period})
