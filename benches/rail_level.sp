clamped rail level, idle and under the mean current of the cells it feeds
.include spice/interface.spice
.include spice/strongarm.spice

* the comparator, its clock and output buffers drew 1.62, 1.39 and 2.14 uA from the rail on average
* (tt, ss, ff) in a transient of the schematic, with the logic strobing them at 50 mhz, two cycles high
* and six low, and every decision flipping, so the loaded point sinks 2.2 uA more than the static cells
.param mean_load=2.2u
.csparam mean_load={mean_load}

vsupply vdd 0 {vdd}
xdut vdd 0 vlogic clamp_lo rail

* enabled between strobes, with the code pins setting the shunt current into clamp_lo
ven en 0 {vdd}
vfast fast 0 {vdd}
vclock cmp_clk 0 0
vcode code 0 {vdd}
voutp outp 0 {vdd-0.1}
voutn outn 0 {vdd-0.1}
vinp inp 0 0.9
vinn inn 0 0.9
xio vdd 0 vlogic clamp_lo en fast cmp_clk code code code code code cmp_int outp outn
+ en_int fast_int clk_int clear codeb0 codeb1 codeb2 codeb3 codeb4 cmp interface
xcmp vlogic 0 inp inn clk_int cmp_int cmp_intb strongarm
iload vlogic 0 0

* the sr latch has a metastable operating point whose crowbar current pulls the rail down, so it is
* started with its output low
.nodeset v(cmp_int)=0 v(cmp_intb)=1.5

.control
set num_threads=1

* highest level: no switching load and every code shunt feeding clamp_lo
* each operating point is its own plot, so its figures are printed before the next one
op
let level = v(vlogic)
let lower = v(clamp_lo)
let supply = -i(vsupply) * 1e6
if level lt 0.5
  echo "rail_level: no idle operating point with the rail up"
  quit 1
end
echo "idle_v = $&level"
echo "clamp_lo_idle_v = $&lower"
echo "supply_idle_ua = $&supply"

* lowest level: the mean load and every code shunt draining clamp_lo
alter vcode dc=0
alter iload dc=$&mean_load
op
let level = v(vlogic)
let lower = v(clamp_lo)
let supply = -i(vsupply) * 1e6
if level lt 0.5
  echo "rail_level: no loaded operating point with the rail up"
  quit 1
end
echo "loaded_v = $&level"
echo "clamp_lo_loaded_v = $&lower"
echo "supply_loaded_ua = $&supply"
.endc
.end
