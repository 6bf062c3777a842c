* lumped tank coil, 2 nH with a Q of 10 at 2.44 GHz
* ideal elements are allowed here only, because the coil stays off the drawn core
.subckt coil outp outn
lcoil outp mid 2n
rcoil mid outn 3.07
.ends coil
