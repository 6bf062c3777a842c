vco with its search logic, enable to the settled code
.include spice/vco.spice
.include benches/fixture.spice

.param tenable=53.3n vctrl_dc=0.9

xvco vdd 0 outp outn vctrl iref en_pin code0_pin code1_pin code2_pin code3_pin code4_pin fast_pin cmp_clk_pin cmp vco
xfixture vdd 0 outp outn iref xvco.xtail.drain fixture
vctrl vctrl_src 0 {vctrl_dc}
rctrl vctrl_src vctrl 1k

* logic drive of 1 kohm, as a small gate would have
* the bare bridge ramp into the interface cells stalled the time step at a code change
rdrv0 code0 code0_pin 1k
rdrv1 code1 code1_pin 1k
rdrv2 code2 code2_pin 1k
rdrv3 code3 code3_pin 1k
rdrv4 code4 code4_pin 1k
rdrvf fast fast_pin 1k
rdrvc cmp_clk cmp_clk_pin 1k

* bench clock, reset and controls, off the clock grid
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 25n 0 25.2n {vdd})
rrst rst_src rst_n 100
ven en_src 0 pwl(0 0 {tenable} 0 {tenable+0.2n} {vdd})
ren en_src en_pin 100
vcal cal_src 0 {vdd}
rcal cal_src cal_en 100

* search logic behind bridges on its own side of the interface cells
alogic_in [cmp cal_en en_pin rst_n clk] [cmp_d cal_en_d en_d rst_n_d clk_d] logic_in
alogic [cmp_d cal_en_d en_d rst_n_d clk_d]
+ [done_d cmp_clk_d fast_d code4_d code3_d code2_d code1_d code0_d] cal_sar_logic
alogic_out [done_d cmp_clk_d fast_d code4_d code3_d code2_d code1_d code0_d]
+ [done cmp_clk fast code4 code3 code2 code1 code0] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model cal_sar_logic d_cosim(simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/cosim/cal_sar_cosim.vvp"])
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=200p t_fall=200p)

.control
set num_threads=1
save outp outn done fast en_pin cmp code0 code1 code2 code3 code4 i(v.xfixture.vsupply) xvco.gate xvco.det xvco.vth
tran 20p 1.42u 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata system.txt v(outp) v(outn) v(xvco.det) v(xvco.vth) v(xvco.gate) v(cmp) v(fast) v(code4) v(code3) v(code2) v(code1) v(code0)

let half = 0.5*v(en_pin)[length(time)-1]
let en_time = -1
let done_time = -1
let fast_time = -1
meas tran en_time when v(en_pin)=half rise=1
meas tran done_time when v(done)=half rise=1
meas tran fast_time when v(fast)=half fall=1
if en_time < 0 or done_time < 0 or fast_time < 0
  echo "system: enable, done or fast fall not seen"
  quit 1
end

* window of 200 ns, 200 ns after fast falls
let t0 = fast_time + 200n
let t1 = t0 + 200n
if t1 > 1.42u
  echo "system: run ends before the window"
  quit 1
end
let vd = v(outp) - v(outn)
let vd_max = -1
let vd_min = 1
let isupply = 0
let gate_done = -1
let gate_end = -1
meas tran vd_max max vd from=$&t0 to=$&t1
meas tran vd_min min vd from=$&t0 to=$&t1
meas tran isupply avg i(v.xfixture.vsupply) from=$&t0 to=$&t1
let t_gate = done_time + 200n
meas tran gate_done find v(xvco.gate) at=$&t_gate
meas tran gate_end avg v(xvco.gate) from=$&t0 to=$&t1
if vd_max < 0 or vd_min > 0 or gate_done < 0 or gate_end < 0
  echo "system: a window measure failed"
  quit 1
end

let last = length(time) - 1
let code = 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half)
let code = code + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
let window_start_ns = t0*1e9
let window_stop_ns = t1*1e9
let idd_ma = -isupply*1e3
let cal_time_ns = (done_time - en_time)*1e9
let gate_drift_mv = (gate_done - gate_end)*1e3
echo "window_start_ns = $&window_start_ns"
echo "window_stop_ns = $&window_stop_ns"
echo "cal_time_ns = $&cal_time_ns"
echo "idd_ma = $&idd_ma"
echo "code = $&code"
echo "gate_drift_mv = $&gate_drift_mv"
.endc

.end
