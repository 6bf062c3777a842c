cal_sar cosimulation, fast seen at the bridge
.param vdd=1.8

* stimulus as in the system bench, off the clock grid
vclk clk 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
vrst rst_n 0 pwl(0 0 25n 0 25.2n {vdd})
ven en 0 pwl(0 0 53.3n 0 53.5n {vdd})
vcal cal_en 0 {vdd}
vhalf half 0 {vdd/2}

* comparator result 1 1 0 1 0 at the five strobe ends, so code 26
vcmp cmp 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 660n 0 660.1n {vdd} 820n {vdd} 820.1n 0)

* logic
alogic_in [cmp cal_en en rst_n clk] [cmp_d cal_en_d en_d rst_n_d clk_d] logic_in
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
save en half done cmp_clk fast code4 code3 code2 code1 code0
tran 50p 1.1u

* a missing fast is a result here, so only en and done must cross
let en_time = -1
let done_time = -1
let fast_start = -1
let fast_time = -1
meas tran en_time when v(en)=v(half) rise=1
meas tran done_time when v(done)=v(half) rise=1
if en_time < 0 or done_time < 0
  echo "error: en or done never crossed"
  quit 1
end

let last = length(time) - 1
let level = v(half)[last]
let fast_high = v(fast) gt level
let fast_rose = vecmax(fast_high)
if fast_rose > 0
  meas tran fast_start when v(fast)=v(half) rise=1
  meas tran fast_time when v(fast)=v(half) fall=1
end
let code = 16*(v(code4)[last] gt level) + 8*(v(code3)[last] gt level)
let code = code + 4*(v(code2)[last] gt level) + 2*(v(code1)[last] gt level)
let code = code + (v(code0)[last] gt level)
let high = v(cmp_clk) gt level
let steps = high[1,last] - high[0,last-1]
let strobes = mean(steps gt 0)*last
let fast_rise_ns = (fast_start - en_time)*1e9
let fast_fall_ns = (fast_time - en_time)*1e9
let done_ns = (done_time - en_time)*1e9
echo "fast_rose = $&fast_rose"
echo "code = $&code"
echo "strobes = $&strobes"
echo "done_ns = $&done_ns"
if fast_rose > 0
  echo "fast_rise_ns = $&fast_rise_ns"
  echo "fast_fall_ns = $&fast_fall_ns"
end
.endc

.end
