Line of ten gated cells at trim codes 0, 16 and 31

.include spice/tdc_cell.sp
.param b0=0 b1=0 b2=0 b3=0 b4=1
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

* LINE
* Launch through a kit buffer with the cells enabled, after a reset that sets the rest levels.
vin inp 0 pulse(0 {vdd} 6n 50p 50p 20n 40n)
rin inp ins 50
xdrv a0 ins vdd 0 sg13g2_buf_1
vrst rst 0 pulse({vdd} 0 4n 50p 50p 20n 40n)
vrstb rstb 0 pulse(0 {vdd} 4n 50p 50p 20n 40n)
x1 vdd 0 a0 a1 t1 vdd 0 0 rstb vbn vbp tdc_cell
x2 vdd 0 a1 a2 t2 vdd 0 rst vdd vbn vbp tdc_cell
x3 vdd 0 a2 a3 t3 vdd 0 0 rstb vbn vbp tdc_cell
x4 vdd 0 a3 a4 t4 vdd 0 rst vdd vbn vbp tdc_cell
x5 vdd 0 a4 a5 t5 vdd 0 0 rstb vbn vbp tdc_cell
x6 vdd 0 a5 a6 t6 vdd 0 rst vdd vbn vbp tdc_cell
x7 vdd 0 a6 a7 t7 vdd 0 0 rstb vbn vbp tdc_cell
x8 vdd 0 a7 a8 t8 vdd 0 rst vdd vbn vbp tdc_cell
x9 vdd 0 a8 a9 t9 vdd 0 0 rstb vbn vbp tdc_cell
x10 vdd 0 a9 a10 t10 vdd 0 rst vdd vbn vbp tdc_cell
x11 vdd 0 a10 a11 t11 vdd 0 0 rstb vbn vbp tdc_cell

.control
set num_threads=1
save a2 a4 a6 a8 a10 vbn vbp
foreach code 0 16 31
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
  tran 2p 14n 5n
  meas tran t2 when v(a2)=0.5*{vdd} cross=1
  meas tran t10 when v(a10)=0.5*{vdd} cross=1
  let td = (t10 - t2)/8*1e12
  echo "td_ps_code$code = $&td"
  meas tran vbn_v find v(vbn) at=5.9n
  meas tran vbp_v find v(vbp) at=5.9n
  echo "vbn_code$code = $&vbn_v"
  echo "vbp_code$code = $&vbp_v"
end
.endc
.end
