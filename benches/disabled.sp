vco held disabled, a kick on the tank and the swing left after it
.include spice/vco.spice
.include benches/fixture.spice

.param vctrl_dc=1.6

* vctrl at 1.6 V, the end where the core is nearest to starting, since a 14/2 hold of about 0.76 mA
* let it oscillate there at tt but not at 0.2 V
xvco vdd 0 outp outn vctrl iref en code0 code1 code2 code3 code4 fast cmp_clk cmp vco
vctrl vctrl_src 0 {vctrl_dc}
rctrl vctrl_src vctrl 1k

* the fixture's kick is fired by a bench step, because with en low the tail's drain never rises
xfixture vdd 0 outp outn iref kick fixture
vkick kick_src 0 pwl(0 0 50n 0 50.2n 0.1)
rkick kick_src kick 100

* en, fast and the comparator clock low, code 0, as the cleared logic holds them
ven en_src 0 0
ren en_src en 100
vfast fast_src 0 0
rfast fast_src fast 100
vclk clk_src 0 0
rclk clk_src cmp_clk 100
vcode code_src 0 0
rcode0 code_src code0 100
rcode1 code_src code1 100
rcode2 code_src code2 100
rcode3 code_src code3 100
rcode4 code_src code4 100

.control
set num_threads=1
save outp outn xvco.tail i(v.xfixture.vsupply)
* supply share probes
tran 10p 400n 0 10p
* supply shares

* kick seen in the 20 ns after it, swing over the last 100 ns
let vd = v(outp) - v(outn)
let t_kick = 50n
let t_seen = t_kick + 20n
let kick_max = -1
let kick_min = 1
let late_max = -1
let late_min = 1
let isupply = 1
let tail_node = -1
meas tran kick_max max vd from=$&t_kick to=$&t_seen
meas tran kick_min min vd from=$&t_kick to=$&t_seen
meas tran late_max max vd from=300n to=400n
meas tran late_min min vd from=300n to=400n
meas tran isupply avg i(v.xfixture.vsupply) from=300n to=400n
meas tran tail_node avg v(xvco.tail) from=300n to=400n
if kick_max < 0 or kick_min > 0 or late_max < -0.5 or late_min > 0.5 or isupply > 0 or tail_node < 0
  echo "disabled: a measure of the kick, the late window, the supply or the tail node failed"
  quit 1
end

* shares, each the mean of its devices over the same window
let bias_mean = 1e3
let rail_mean = 1e3
let hold_mean = 1e3
let replica_mean = 1e3
let clear_mean = 1e3
meas tran bias_mean avg bias from=300n to=400n
meas tran rail_mean avg rail from=300n to=400n
meas tran hold_mean avg hold from=300n to=400n
meas tran replica_mean avg replica from=300n to=400n
meas tran clear_mean avg clear from=300n to=400n
if abs(bias_mean) > 1 or abs(rail_mean) > 1 or abs(hold_mean) > 1 or abs(replica_mean) > 1 or abs(clear_mean) > 1
  echo "disabled: a supply share was not measured"
  quit 1
end

* a kick that never fired would leave a still tank and pass
let kick_mv = (kick_max - kick_min)/2*1e3
if kick_mv < 0.1
  echo "disabled: the kick was not seen on the tank"
  quit 1
end
let swing_mv = (late_max - late_min)/2*1e3
let idd_ua = -isupply*1e6
let bias_ua = abs(bias_mean)*1e6
let rail_ua = abs(rail_mean)*1e6
let hold_ua = abs(hold_mean)*1e6
let replica_ua = abs(replica_mean)*1e6
let clear_ua = abs(clear_mean)*1e6
let tail_node_v = tail_node
echo "kick_mv = $&kick_mv"
echo "swing_mv = $&swing_mv"
echo "idd_ua = $&idd_ua"
echo "bias_ua = $&bias_ua"
echo "rail_ua = $&rail_ua"
echo "hold_ua = $&hold_ua"
echo "replica_ua = $&replica_ua"
echo "clear_ua = $&clear_ua"
echo "tail_node_v = $&tail_node_v"
.endc

.end
