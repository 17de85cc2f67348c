Time amplifier block: gain, offset and linearity over the residue sweep

.include spice/tdc_bias.sp
.include spice/tdc_ta.sp
.option chgtol=1e-16
.param td={40p*(1+3*coarse)}
.param tres=1.5n edge=30p

* Window k carries residue rk; window 0 settles the bias, window 8 checks the swing at 5 Td.
* A zero residue has FIRED 0.2 ns before RESEN.
.param r0=1 r1=0 r2=0.1 r3=0.3 r4=1 r5=2 r6=3 r7=4.5 r8=5
.param f0={r0>0 ? tres+r0*td : tres-0.2n} f1={r1>0 ? tres+r1*td : tres-0.2n} f2={r2>0 ? tres+r2*td : tres-0.2n} f3={r3>0 ? tres+r3*td : tres-0.2n} f4={r4>0 ? tres+r4*td : tres-0.2n} f5={r5>0 ? tres+r5*td : tres-0.2n} f6={r6>0 ? tres+r6*td : tres-0.2n} f7={r7>0 ? tres+r7*td : tres-0.2n} f8={r8>0 ? tres+r8*td : tres-0.2n}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {coarse*vdd}
vtrim tr4 0 {vdd}
xbias vdd 0 iref range 0 0 0 0 tr4 vbn vbp vbt tdc_bias

* RESET, RESEN AND FIRED
* RESEN falls 0.3 ns before the next reset; FIRED falls early in the reset.
vrst rsts 0 pulse(0 {vdd} 0.1n {edge} {edge} {0.35n-edge} 10n)
xrst rst rsts vdd 0 sg13g2_buf_1
vres ress 0 pulse(0 {vdd} {tres-edge/2} {edge} {edge} {10n-0.2n-tres-edge} 10n)
xres resen ress vdd 0 sg13g2_buf_1
vfir firs 0 pwl(0 0
+ {0*10n+f0-edge/2} 0 {0*10n+f0+edge/2} {vdd} {1*10n+0.15n-edge/2} {vdd} {1*10n+0.15n+edge/2} 0
+ {1*10n+f1-edge/2} 0 {1*10n+f1+edge/2} {vdd} {2*10n+0.15n-edge/2} {vdd} {2*10n+0.15n+edge/2} 0
+ {2*10n+f2-edge/2} 0 {2*10n+f2+edge/2} {vdd} {3*10n+0.15n-edge/2} {vdd} {3*10n+0.15n+edge/2} 0
+ {3*10n+f3-edge/2} 0 {3*10n+f3+edge/2} {vdd} {4*10n+0.15n-edge/2} {vdd} {4*10n+0.15n+edge/2} 0
+ {4*10n+f4-edge/2} 0 {4*10n+f4+edge/2} {vdd} {5*10n+0.15n-edge/2} {vdd} {5*10n+0.15n+edge/2} 0
+ {5*10n+f5-edge/2} 0 {5*10n+f5+edge/2} {vdd} {6*10n+0.15n-edge/2} {vdd} {6*10n+0.15n+edge/2} 0
+ {6*10n+f6-edge/2} 0 {6*10n+f6+edge/2} {vdd} {7*10n+0.15n-edge/2} {vdd} {7*10n+0.15n+edge/2} 0
+ {7*10n+f7-edge/2} 0 {7*10n+f7+edge/2} {vdd} {8*10n+0.15n-edge/2} {vdd} {8*10n+0.15n+edge/2} 0
+ {8*10n+f8-edge/2} 0 {8*10n+f8+edge/2} {vdd} {9*10n+0.15n-edge/2} {vdd} {9*10n+0.15n+edge/2} 0)
xfir fired firs vdd 0 sg13g2_buf_1

* TIME AMPLIFIER
xta vdda 0 vbt rst resen fired out tdc_ta
xload outl out vdd 0 sg13g2_buf_1

.control
set num_threads=1
save out vdda#branch vdd range
tran 2p 90n
let vh = 0.5*v(vdd)[0]
let tdn = 40p
if v(range)[0] > vh
  let tdn = 160p
end
let rr = vector(9)
let ww = vector(9)
compose rlist values 1 0 0.1 0.3 1 2 3 4.5 5
let k = 0
while k < 9
  let t0 = k*10n + 1n
  meas tran tr when v(out)=$&vh rise=1 td=$&t0
  meas tran tf when v(out)=$&vh fall=1 td=$&t0
  let ww[k] = (tf - tr)/tdn
  let rr[k] = rlist[k]
  let k = k + 1
end

* FIT OVER WINDOWS 1 TO 7
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 1
while k < 8
  let sx = sx + rr[k]
  let sy = sy + ww[k]
  let sxx = sxx + rr[k]*rr[k]
  let sxy = sxy + rr[k]*ww[k]
  let k = k + 1
end
let ta_gain = (7*sxy - sx*sy)/(7*sxx - sx*sx)
let ta_offset_td = (sy - ta_gain*sx)/7
let ta_dev_td = 0
let k = 1
while k < 8
  let dev = abs(ww[k] - ta_offset_td - ta_gain*rr[k])
  if dev > ta_dev_td
    let ta_dev_td = dev
  end
  let k = k + 1
end
let dev_r5 = ww[8] - ta_offset_td - 5*ta_gain
let p_ta_uw = -1e6*v(vdd)[0]*mean(vdda#branch)
echo "ta_gain = $&ta_gain"
echo "ta_offset_td = $&ta_offset_td"
echo "ta_dev_td = $&ta_dev_td"
echo "ta_dev_r5_td = $&dev_r5"
echo "ta_power_uw = $&p_ta_uw"
let k = 0
while k < 9
  let rk = rr[k]
  let wk = ww[k]
  let ek = ww[k] - ta_offset_td - ta_gain*rr[k]
  echo "width $&rk td $&wk dev $&ek"
  let k = k + 1
end
.endc
.end
