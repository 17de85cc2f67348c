Line of ten gated cells at trim codes 0, 16 and 31, its memory of the enable, and the bias settling after a trim step

.include spice/tdc_cell.sp
.param code=16 from=16 step=1u launch=6.3n
.func bit(value, index) {floor(value/pow(2, index)) - 2*floor(value/pow(2, index + 1))}
vdd vdd 0 {vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {coarse*vdd}

* TRIM CODE
* The bits hold the code "from" until the step, then the code "code". The step stays beyond the
* delay runs: a flat step at 10 ns inside the 10.37 ns run stopped ngspice at its last point
* with a timestep too small.
vb0 tr0 0 pwl(0 {bit(from, 0)*vdd} {step} {bit(from, 0)*vdd} {step+50p} {bit(code, 0)*vdd})
vb1 tr1 0 pwl(0 {bit(from, 1)*vdd} {step} {bit(from, 1)*vdd} {step+50p} {bit(code, 1)*vdd})
vb2 tr2 0 pwl(0 {bit(from, 2)*vdd} {step} {bit(from, 2)*vdd} {step+50p} {bit(code, 2)*vdd})
vb3 tr3 0 pwl(0 {bit(from, 3)*vdd} {step} {bit(from, 3)*vdd} {step+50p} {bit(code, 3)*vdd})
vb4 tr4 0 pwl(0 {bit(from, 4)*vdd} {step} {bit(from, 4)*vdd} {step+50p} {bit(code, 4)*vdd})
xbias vdd 0 iref range tr0 tr1 tr2 tr3 tr4 vbn vbp vbt tdc_bias

* RESET, THEN ENABLE AT 1 NS
* The enable drivers are the stage's, so the switch edges are as slow as in the stage.
vrst rst 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0)
vrstb rstb 0 pwl(0 0 0.6n 0 0.65n {vdd})
vrun run 0 pwl(0 0 1n 0 1.05n {vdd})
xrun run4 run vdd 0 sg13g2_buf_4
xen en run4 vdd 0 sg13g2_buf_16
xen2 en run4 vdd 0 sg13g2_buf_16
xenb enb run4 vdd 0 sg13g2_inv_16
xenb2 enb run4 vdd 0 sg13g2_inv_16

* LINE
vin inp 0 pwl(0 0 {launch} 0 {launch+50p} {vdd})
rin inp ins 50
xdrv a0 ins vdd 0 sg13g2_buf_1
x1 vdd 0 a0 a1 t1 en enb 0 rstb vbn vbp tdc_cell
x2 vdd 0 a1 a2 t2 en enb rst vdd vbn vbp tdc_cell
x3 vdd 0 a2 a3 t3 en enb 0 rstb vbn vbp tdc_cell
x4 vdd 0 a3 a4 t4 en enb rst vdd vbn vbp tdc_cell
x5 vdd 0 a4 a5 t5 en enb 0 rstb vbn vbp tdc_cell
x6 vdd 0 a5 a6 t6 en enb rst vdd vbn vbp tdc_cell
x7 vdd 0 a6 a7 t7 en enb 0 rstb vbn vbp tdc_cell
x8 vdd 0 a7 a8 t8 en enb rst vdd vbn vbp tdc_cell
x9 vdd 0 a8 a9 t9 en enb 0 rstb vbn vbp tdc_cell
x10 vdd 0 a9 a10 t10 en enb rst vdd vbn vbp tdc_cell
x11 vdd 0 a10 a11 t11 en enb 0 rstb vbn vbp tdc_cell

.control
set num_threads=1
save a2 a10 en vbn vbp vbt

* DELAY AT THREE CODES, LAUNCHED ABOUT 5 NS AFTER THE ENABLE
foreach code 0 31 16
  alterparam code = $code
  alterparam from = $code
  reset
  tran 4p 10.37n 0 4p
  meas tran enabled when v(en)=0.5*{vdd} rise=1
  meas tran t2 when v(a2)=0.5*{vdd} cross=1 td=6n
  meas tran t10 when v(a10)=0.5*{vdd} cross=1 td=6n
  let td = (t10 - t2)/8*1e12
  echo "td_ps_code$code = $&td"
end

* MEMORY AT CODE 16
* Earlier launches against the latest one, whose line has rested longest on its switches.
* Waits count from the enable net's own crossing, not from its source, because the x16
* drivers take a few hundred picoseconds. Values are kept in variables, because each
* transient opens a plot of its own.
set reference = "$&td"
set enabled = "$&enabled"
set memory = 0
foreach wait 300 600 1200 2500
  let start = $enabled + $wait*1e-12
  set launch = "$&start"
  let stop = start + 3.97e-9
  set stop = "$&stop"
  alterparam launch = $launch
  reset
  tran 4p $stop 0 4p
  meas tran t2 when v(a2)=0.5*{vdd} cross=1 td=$launch
  meas tran t10 when v(a10)=0.5*{vdd} cross=1 td=$launch
  let td = (t10 - t2)/8*1e12
  echo "td_ps_wait$wait = $&td"
  let deviation = abs(td/$reference - 1)*100
  if deviation > $memory
    set memory = "$&deviation"
  end
end
echo "td_memory_pct = $memory"

* SETTLING AFTER A TRIM STEP
* Steps 15 to 16 (every bit flips), 0 to 31 and 31 to 0, taken 9 ns after the line is enabled,
* with no edge in the line. Each level is judged against its operating point at the new code.
alterparam launch = 1u
alterparam step = 10n
set settle = 0
foreach start 15 0 31
  let final = 31 - $start
  set final = "$&final"
  alterparam code = $final
  alterparam from = $final
  reset
  op
  let level = v(vbn)
  set vbn_final = "$&level"
  let level = v(vbp)
  set vbp_final = "$&level"
  let level = v(vbt)
  set vbt_final = "$&level"
  alterparam from = $start
  reset
  tran 20p 80n 0 20p
  let after = time gt 10n
  let late = after*(abs(v(vbn) - $vbn_final) gt 0.002*$vbn_final)*time
  let worst = vecmax(late)
  let late = after*(abs(v(vbp) - $vbp_final) gt 0.002*$vbp_final)*time
  let worst = max(worst, vecmax(late))
  let late = after*(abs(v(vbt) - $vbt_final) gt 0.002*$vbt_final)*time
  let worst = max(worst, vecmax(late))
  let worst = max(worst - 10n, 0)*1e9
  echo "bias_settle_ns_from$start = $&worst"
  if worst > $settle
    set settle = "$&worst"
  end
end
echo "bias_settle_ns = $settle"
.endc
.end
