Time amplifier block: residues 0 to 4.5 Td on driven RESEN and FIRED

.include spice/tdc_bias.sp
.include spice/tdc_cell.sp
.include spice/tdc_ta.sp
.param td={40p*(1+3*coarse)} tres=5n edge=30p early=100p

* RESIDUES IN CELLS
* Window 0 settles the levels and is not measured. A zero residue has FIRED before RESEN, as
* when the selected tap fired in the window.
.param r0=2 r1=0 r2=4.5 r3=0.5 r4=3 r5=1 r6=2 r7=4 r8=1.5
.param f0={r0>0 ? tres+r0*td : tres-early} f1={r1>0 ? tres+r1*td : tres-early} f2={r2>0 ? tres+r2*td : tres-early} f3={r3>0 ? tres+r3*td : tres-early} f4={r4>0 ? tres+r4*td : tres-early} f5={r5>0 ? tres+r5*td : tres-early} f6={r6>0 ? tres+r6*td : tres-early} f7={r7>0 ? tres+r7*td : tres-early} f8={r8>0 ? tres+r8*td : tres-early}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {coarse*vdd}
xbias vdd 0 iref range 0 0 0 0 vdd vbn vbp vbt tdc_bias

* RESEN AND FIRED
* RESEN rises 5 ns into each 10 ns period and falls at its end, FIRED falls with it.
vres ress 0 pulse(0 {vdd} {tres-edge/2} {edge} {edge} {5n-edge} 10n)
xres resen ress vdd 0 sg13g2_buf_1
vfir firs 0 pwl(0 0
+ {0*10n+f0-edge/2} 0 {0*10n+f0+edge/2} {vdd} {1*10n-edge/2} {vdd} {1*10n+edge/2} 0
+ {1*10n+f1-edge/2} 0 {1*10n+f1+edge/2} {vdd} {2*10n-edge/2} {vdd} {2*10n+edge/2} 0
+ {2*10n+f2-edge/2} 0 {2*10n+f2+edge/2} {vdd} {3*10n-edge/2} {vdd} {3*10n+edge/2} 0
+ {3*10n+f3-edge/2} 0 {3*10n+f3+edge/2} {vdd} {4*10n-edge/2} {vdd} {4*10n+edge/2} 0
+ {4*10n+f4-edge/2} 0 {4*10n+f4+edge/2} {vdd} {5*10n-edge/2} {vdd} {5*10n+edge/2} 0
+ {5*10n+f5-edge/2} 0 {5*10n+f5+edge/2} {vdd} {6*10n-edge/2} {vdd} {6*10n+edge/2} 0
+ {6*10n+f6-edge/2} 0 {6*10n+f6+edge/2} {vdd} {7*10n-edge/2} {vdd} {7*10n+edge/2} 0
+ {7*10n+f7-edge/2} 0 {7*10n+f7+edge/2} {vdd} {8*10n-edge/2} {vdd} {8*10n+edge/2} 0
+ {8*10n+f8-edge/2} 0 {8*10n+f8+edge/2} {vdd} {9*10n-edge/2} {vdd} {9*10n+edge/2} 0)
xfir fired firs vdd 0 sg13g2_buf_1

* TIME AMPLIFIER
vhalf half 0 {vdd/2}
vstep step 0 {td*1e9}
xta vdda 0 vbt vbn vbp resen fired out tdc_ta
xload outl out vdd vdd 0 sg13g2_and2_1

.control
save half step out resen fired xta.tripr xta.cap xta.capr xta.t xta.von xta.vp xta.pg xta.d1 xta.d3 vdda#branch
tran 2p 90n 0 10p
let half = v(half)[0]
let step = v(step)[0]*1e-9
meas tran w1 trig v(out) val=half rise=1 td=10n targ v(out) val=half fall=1 td=10n
meas tran w2 trig v(out) val=half rise=1 td=20n targ v(out) val=half fall=1 td=20n
meas tran w3 trig v(out) val=half rise=1 td=30n targ v(out) val=half fall=1 td=30n
meas tran w4 trig v(out) val=half rise=1 td=40n targ v(out) val=half fall=1 td=40n
meas tran w5 trig v(out) val=half rise=1 td=50n targ v(out) val=half fall=1 td=50n
meas tran w6 trig v(out) val=half rise=1 td=60n targ v(out) val=half fall=1 td=60n
meas tran w7 trig v(out) val=half rise=1 td=70n targ v(out) val=half fall=1 td=70n
meas tran w8 trig v(out) val=half rise=1 td=80n targ v(out) val=half fall=1 td=80n
* The replica's trip after RESEN in the 4.5 Td window: the time the comparator and the precharge
* release take before the output starts, which the window must also hold.
meas tran ta_trip trig v(resen) val=half rise=1 td=20n targ v(xta.tripr) val=half rise=1 td=20n
meas tran tda trig v(xta.d1) val=half fall=1 td=85n targ v(xta.d3) val=half fall=1 td=85n
let tdm = tda/2
meas tran ta_static_ua avg vdda#branch from=9n to=10n
let ta_static_ua = -1e6*ta_static_ua
* LEAST-SQUARES LINE THROUGH THE MEASURED WINDOWS
* The residues are the FIRED delays as placed; K is counted in the window cells' own delay.
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let x = 0*step
let sx = sx + x
let sy = sy + w1
let sxx = sxx + x*x
let sxy = sxy + x*w1
let x = 4.5*step
let sx = sx + x
let sy = sy + w2
let sxx = sxx + x*x
let sxy = sxy + x*w2
let x = 0.5*step
let sx = sx + x
let sy = sy + w3
let sxx = sxx + x*x
let sxy = sxy + x*w3
let x = 3*step
let sx = sx + x
let sy = sy + w4
let sxx = sxx + x*x
let sxy = sxy + x*w4
let x = 1*step
let sx = sx + x
let sy = sy + w5
let sxx = sxx + x*x
let sxy = sxy + x*w5
let x = 2*step
let sx = sx + x
let sy = sy + w6
let sxx = sxx + x*x
let sxy = sxy + x*w6
let x = 4*step
let sx = sx + x
let sy = sy + w7
let sxx = sxx + x*x
let sxy = sxy + x*w7
let x = 1.5*step
let sx = sx + x
let sy = sy + w8
let sxx = sxx + x*x
let sxy = sxy + x*w8
let ta_gain = (8*sxy - sx*sy)/(8*sxx - sx*sx)
let ta_k_cells = (sy - ta_gain*sx)/8/tdm
let td_ps = tdm*1e12
let ta_trip_ns = ta_trip*1e9
print ta_gain ta_k_cells td_ps ta_static_ua ta_trip_ns
let out_td_1 = w1/tdm
let out_td_2 = w2/tdm
let out_td_3 = w3/tdm
let out_td_4 = w4/tdm
let out_td_5 = w5/tdm
let out_td_6 = w6/tdm
let out_td_7 = w7/tdm
let out_td_8 = w8/tdm
print out_td_1 out_td_2 out_td_3 out_td_4 out_td_5 out_td_6 out_td_7 out_td_8
.endc
.end
