Line of ten gated cells at trim codes 0, 16 and 31, and its memory of the enable

.include spice/tdc_cell.sp
.param b0=0 b1=0 b2=0 b3=0 b4=1 launch=6.3n
vdd vdd 0 {vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {coarse*vdd}
vb0 tr0 0 {b0*vdd}
vb1 tr1 0 {b1*vdd}
vb2 tr2 0 {b2*vdd}
vb3 tr3 0 {b3*vdd}
vb4 tr4 0 {b4*vdd}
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
save a2 a10 en

* DELAY AT THREE CODES, LAUNCHED ABOUT 5 NS AFTER THE ENABLE
foreach code 0 31 16
  let c = $code
  let b = c
  let bit0 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit1 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit2 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit3 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit4 = b - 2*floor(b/2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  tran 4p 10.37n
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
  tran 4p $stop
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
.endc
.end
