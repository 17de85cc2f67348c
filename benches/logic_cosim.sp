TDC digital logic in d_cosim with the ring divider

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/tdc_ringdiv.sp

.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4 xtrtol=7

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vclk a_clk 0 pulse(0 {vdd} 0 20p 20p 4.98n 10n)
vrst a_rst_n 0 pwl(0 0 42n 0 42.02n {vdd} 3552n {vdd} 3552.02n 0 3582n 0 3582.02n {vdd})
vcoarse a_coarse 0 pwl(0 {vdd} 3302n {vdd} 3302.02n 0)
vbypass a_cal_bypass 0 pwl(0 0 3560n 0 3560.02n {vdd})
vtrim4 a_trim_in4 0 {vdd}
vtrim3 a_trim_in3 0 0
vtrim2 a_trim_in2 0 {vdd}
vtrim1 a_trim_in1 0 {vdd}
vtrim0 a_trim_in0 0 0

* STAGE BITS
* Each stage steps one START cycle after another, from the edge that latches it.
vs1_t3 a_s1_t3 0 pwl(0 {vdd} 3815.3n {vdd} 3815.32n 0 3835.3n 0 3835.32n {vdd} 3845.3n {vdd} 3845.32n 0)
vs1_t5 a_s1_t5 0 pwl(0 0 3815.3n 0 3815.32n {vdd} 3825.3n {vdd} 3825.32n 0 3845.3n 0 3845.32n {vdd})
vs2_t3 a_s2_t3 0 pwl(0 {vdd} 3820.3n {vdd} 3820.32n 0)
vs2_t5 a_s2_t5 0 pwl(0 0 3830.3n 0 3830.32n {vdd} 3840.3n {vdd} 3840.32n 0 3850.3n 0 3850.32n {vdd})
vs3_t3 a_s3_t3 0 pwl(0 {vdd} 3825.3n {vdd} 3825.32n 0 3855.3n 0 3855.32n {vdd})
vs3_t5 a_s3_t5 0 pwl(0 0 3825.3n 0 3825.32n {vdd} 3835.3n {vdd} 3835.32n 0 3845.3n 0 3845.32n {vdd} 3855.3n {vdd} 3855.32n 0)
vb1 a_b1 0 pwl(0 {vdd} 3830.3n {vdd} 3830.32n 0 3840.3n 0 3840.32n {vdd})
vb2 a_b2 0 pwl(0 {vdd} 3830.3n {vdd} 3830.32n 0 3840.3n 0 3840.32n {vdd})
vb3 a_b3 0 pwl(0 {vdd} 3830.3n {vdd} 3830.32n 0 3840.3n 0 3840.32n {vdd})
vb4 a_b4 0 pwl(0 {vdd} 3830.3n {vdd} 3830.32n 0 3840.3n 0 3840.32n {vdd} 3850.3n {vdd} 3850.32n 0 3860.3n 0 3860.32n {vdd})
vb5 a_b5 0 pwl(0 0 3840.3n 0 3840.32n {vdd} 3850.3n {vdd} 3850.32n 0 3860.3n 0 3860.32n {vdd})
vb6 a_b6 0 pwl(0 0 3840.3n 0 3840.32n {vdd} 3850.3n {vdd} 3850.32n 0 3860.3n 0 3860.32n {vdd})
vb7 a_b7 0 pwl(0 0 3840.3n 0 3840.32n {vdd} 3850.3n {vdd} 3850.32n 0)
vb8 a_b8 0 pwl(0 0 3840.3n 0 3840.32n {vdd} 3850.3n {vdd} 3850.32n 0)
vb9 a_b9 0 pwl(0 0 3840.3n 0 3840.32n {vdd} 3850.3n {vdd} 3850.32n 0)

* FAKE RING
* Ring mode only runs while RING is high, as the stage 1 line does.
vring a_ring_osc 0 pulse(0 {vdd} 0 40p 40p 322p 725p)
xringand ro_gated a_ring_osc ring vdd 0 sg13g2_and2_1
xringbuf ro ro_gated vdd 0 sg13g2_buf_1
xdivider vdd 0 ro gate q0 q1 tdc_ringdiv

* LOGIC
ainputs [a_rst_n a_coarse a_cal_bypass a_trim_in4 a_trim_in3 a_trim_in2 a_trim_in1 a_trim_in0
+ q1 q0 a_s1_t3 a_s1_t5 a_s2_t3 a_s2_t5 a_s3_t3 a_s3_t5
+ a_b9 a_b8 a_b7 a_b6 a_b5 a_b4 a_b3 a_b2 a_b1 a_clk]
+ [d_rst_n d_coarse d_cal_bypass d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0
+ d_q1 d_q0 d_s1_t3 d_s1_t5 d_s2_t3 d_s2_t5 d_s3_t3 d_s3_t5
+ d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_clk] to_digital

alogic [d_rst_n d_coarse d_cal_bypass d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0
+ d_q1 d_q0 d_s1_t3 d_s1_t5 d_s2_t3 d_s2_t5 d_s3_t3 d_s3_t5
+ d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_clk]
+ [d_range d_ring d_gate d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_valid d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] tdc_logic

aout [d_range d_ring d_gate d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_valid d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [l_range l_ring l_gate l_trim4 l_trim3 l_trim2 l_trim1 l_trim0
+ valid code5 code4 code3 code2 code1 code0] to_analog

* Outputs that drive analog inputs go through kit buffers.
xbrange range l_range vdd 0 sg13g2_buf_1
xbring ring l_ring vdd 0 sg13g2_buf_1
xbgate gate l_gate vdd 0 sg13g2_buf_1
xbtrim4 trim4 l_trim4 vdd 0 sg13g2_buf_1
xbtrim3 trim3 l_trim3 vdd 0 sg13g2_buf_1
xbtrim2 trim2 l_trim2 vdd 0 sg13g2_buf_1
xbtrim1 trim1 l_trim1 vdd 0 sg13g2_buf_1
xbtrim0 trim0 l_trim0 vdd 0 sg13g2_buf_1

.model tdc_logic d_cosim simulation="build/cosim/tdc_cosim.so" delay=10p
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=20p t_fall=20p)

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
save v(ro) v(gate) v(q0) v(q1) v(ring) v(range) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(a_clk) v(a_rst_n) v(a_coarse)
tran 20p 3900n
rusage time

let trim = (v(trim4) gt 0.6)*16 + (v(trim3) gt 0.6)*8 + (v(trim2) gt 0.6)*4 + (v(trim1) gt 0.6)*2 + (v(trim0) gt 0.6)
let code = (v(code5) gt 0.6)*32 + (v(code4) gt 0.6)*16 + (v(code3) gt 0.6)*8 + (v(code2) gt 0.6)*4 + (v(code1) gt 0.6)*2 + (v(code0) gt 0.6)
let failures = 0

* CALIBRATION WINDOWS
* Five coarse windows of 32 cycles come first because COARSE is high, then five fine ones.
* At 1.38 GHz a fine window holds about 110 ring cycles, so every fine trial bit is kept,
* and a coarse window holds about 441, so every coarse trial bit is cleared.
compose trials values 16 8 4 2 1 16 24 28 30 31
let k = 1
while k <= 10
  meas tran t_open when v(gate)=0.6 rise=$&k
  meas tran t_close when v(gate)=0.6 fall=$&k
  let mid = (t_open + t_close) / 2
  meas tran range_mid find v(range) at=$&mid
  meas tran trim_mid find trim at=$&mid
  let width = t_close - t_open
  let trial = trials[k - 1]
  if k <= 5
    let good = abs(width - 320e-9) lt 1e-9 & range_mid gt 0.6 & trim_mid eq trial
  else
    let good = abs(width - 80e-9) lt 1e-9 & range_mid lt 0.6 & trim_mid eq trial
  end
  if good
    echo check window$&k PASS width $&width range $&range_mid trial $&trim_mid
  else
    echo check window$&k FAIL width $&width range $&range_mid trial $&trim_mid
    let failures = failures + 1
  end
  let k = k + 1
end
let last_close = t_close

* NORMAL OPERATION AFTER CALIBRATION
meas tran ring_cal find v(ring) at=1u
meas tran valid_cal max v(valid) from=0 to=$&last_close
meas tran valid_rise when v(valid)=0.6 rise=1
meas tran gate_after max v(gate) from=3100n to=3900n
meas tran ring_after max v(ring) from=3100n to=3900n
meas tran trim_coarse find trim at=3280n
meas tran range_after find v(range) at=3280n
meas tran code_after find code at=3285n
let hold = valid_rise - last_close
if ring_cal gt 0.6 & valid_cal lt 0.6 & hold gt 180n & hold lt 220n & gate_after lt 0.6 & ring_after lt 0.6
  echo check calibration PASS valid after $&hold
else
  echo check calibration FAIL valid after $&hold
  let failures = failures + 1
end
if trim_coarse eq 0 & range_after gt 0.6 & code_after eq 31
  echo check coarse_code PASS trim $&trim_coarse code $&code_after
else
  echo check coarse_code FAIL trim $&trim_coarse code $&code_after
  let failures = failures + 1
end

* RANGE SWITCH
meas tran range_switch when v(range)=0.6 fall=2
meas tran valid_drop when v(valid)=0.6 fall=1
meas tran valid_back when v(valid)=0.6 rise=2
let before = range_switch - 1n
let after = range_switch + 1n
meas tran trim_before find trim at=$&before
meas tran trim_fine find trim at=$&after
let gap = valid_back - range_switch
let drop = valid_drop - range_switch
if drop lt 11n & gap gt 179n & gap lt 201n & trim_before eq 0 & trim_fine eq 31
  echo check range_switch PASS trim $&trim_before to $&trim_fine invalid for $&gap
else
  echo check range_switch FAIL trim $&trim_before to $&trim_fine invalid for $&gap
  let failures = failures + 1
end

* CALIBRATION BYPASS
* A START at 3810 ns steps the stage bits through codes 63, 0, 44 and 37, after a constant 31.
meas tran trim_bypass find trim at=3700n
meas tran valid_bypass when v(valid)=0.6 rise=3
meas tran valid_low min v(valid) from=3805n to=3900n
meas tran code_a find code at=3835n
meas tran code_b find code at=3839.5n
meas tran code_c find code at=3840.5n
meas tran code_d find code at=3850.5n
meas tran code_e find code at=3860.5n
meas tran code_f find code at=3870.5n
meas tran code_g find code at=3895n
if trim_bypass eq 22 & valid_bypass lt 3805n & valid_low gt 0.6
  echo check bypass PASS trim $&trim_bypass valid at $&valid_bypass
else
  echo check bypass FAIL trim $&trim_bypass valid at $&valid_bypass
  let failures = failures + 1
end
if code_a eq 31 & code_b eq 31 & code_c eq 63 & code_d eq 0 & code_e eq 44 & code_f eq 37 & code_g eq 37
  echo check codes PASS $&code_b $&code_c $&code_d $&code_e $&code_f
else
  echo check codes FAIL $&code_b $&code_c $&code_d $&code_e $&code_f
  let failures = failures + 1
end

echo check failures $&failures
.endc
.end
