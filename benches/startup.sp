vco start-up at code 0, search held by cal_en low
.include spice/vco.spice
.include benches/fixture.spice

.param tenable=53.3n vctrl_dc=0.9

xvco vdd 0 outp outn vctrl iref en_pin code0_pin code1_pin code2_pin code3_pin code4_pin fast_pin cmp_clk_pin cmp vco
xfixture vdd 0 outp outn iref xvco.xtail.drain fixture
vctrl vctrl_src 0 {vctrl_dc}
rctrl vctrl_src vctrl 1k

* logic drive of 1 kohm, as a small gate would have
rdrv0 code0 code0_pin 1k
rdrv1 code1 code1_pin 1k
rdrv2 code2 code2_pin 1k
rdrv3 code3 code3_pin 1k
rdrv4 code4 code4_pin 1k
rdrvf fast fast_pin 1k
rdrvc cmp_clk cmp_clk_pin 1k

* bench clock, reset and controls
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 25n 0 25.2n {vdd})
rrst rst_src rst_n 100
ven en_src 0 pwl(0 0 {tenable} 0 {tenable+0.2n} {vdd})
ren en_src en_pin 100
vcal cal_src 0 0
rcal cal_src cal_en 100

* search logic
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
save outp outn en_pin fast code0 code1 code2 code3 code4 xvco.gate
tran 20p 600n 0 20p

* tail gate across the enable edge
let half = 0.5*v(en_pin)[length(time)-1]
let en_time = -1
let gate_before = -1
let gate_after = -1
meas tran en_time when v(en_pin)=half rise=1
if en_time < 0
  echo "startup: enable not seen"
  quit 1
end
let t_before = en_time - 1n
let t_after = en_time + 150n
meas tran gate_before find v(xvco.gate) at=$&t_before
meas tran gate_after find v(xvco.gate) at=$&t_after
if gate_before < 0 or gate_after < 0
  echo "startup: tail gate not measured"
  quit 1
end

* code must stay at 0 with cal_en low
let last = length(time) - 1
let code = 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half)
let code = code + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
let gate_step_mv = (gate_after - gate_before)*1e3
echo "gate_before_v = $&gate_before"
echo "gate_step_mv = $&gate_step_mv"
echo "held_code = $&code"

* the steps just after a breakpoint can be finer than 1e-17 s
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata startup.txt v(outp) v(outn) v(en_pin)
.endc

.end
