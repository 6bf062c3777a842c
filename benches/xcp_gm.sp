cross-coupled pairs, negative conductance at the floor current less the threshold's share
.include spice/xcp.spice

* the coil's own series loss as a parallel conductance at the bottom of the covered range,
* where the loss is largest
.param fosc=2.38g lcoil=2n rcoil=3.07
.param qcoil={2*3.14159265*fosc*lcoil/rcoil}
.csparam gtank={1/(rcoil*(1+qcoil*qcoil))}
.csparam fosc={fosc}

vsupply vdd 0 {vdd}

* what the pairs get at code 0: the floor's lowest, 0.96 mA, less the 0.12 mA that the
* threshold's replica returns into the tail node
itail tail 0 0.85m

* large chokes hold the tank nodes together at dc and leave them free at the test frequency
lcmp outp cm 1
lcmn outn cm 1

* differential test current
itest outp outn dc 0 ac 1

xdut vdd 0 outp outn tail xcp

.control
set num_threads=1
op
let vcm = v(cm)
ac lin 1 $&fosc $&fosc
let zdiff = v(outn) - v(outp)
let gneg = -real(1 / zdiff)
let ratio = gneg / gtank
let vcm = op1.vcm
echo "tank_cm_v = $&vcm"
if vcm gt 0.2 and vcm lt op1.v(vdd)
  let gneg_ms = gneg * 1000
  echo "gneg_ms = $&gneg_ms"
  echo "loss_ratio = $&ratio"
else
  echo "xcp: no operating point with the tail at the floor current"
  quit 1
end
.endc
.end
