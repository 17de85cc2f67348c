Time amplifier block: residues 0 to 4.5 Td from driven RESEN and FIRED

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/tdc_bias.sp
.include spice/tdc_cell.sp
.include spice/tdc_ta.sp
.param td={40p*(1+3*coarse)}
.param tres=1.5n edge=30p

* Window 0 settles the bias. A zero residue has FIRED 1 ns before RESEN.
.param r0=1 r1=0 r2=0.1 r3=0.3 r4=1 r5=2 r6=3 r7=4.5
.param f0={r0>0 ? tres+r0*td : tres-1n} f1={r1>0 ? tres+r1*td : tres-1n} f2={r2>0 ? tres+r2*td : tres-1n} f3={r3>0 ? tres+r3*td : tres-1n}
.param f4={r4>0 ? tres+r4*td : tres-1n} f5={r5>0 ? tres+r5*td : tres-1n} f6={r6>0 ? tres+r6*td : tres-1n} f7={r7>0 ? tres+r7*td : tres-1n}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {coarse*vdd}
xbias vdd 0 iref range 0 0 0 0 vdd vbn vbp vbt tdc_bias

* RESEN AND FIRED
* RESEN falls as a window opens and FIRED falls 0.5 ns later, as the line's reset clears the tap.
vres ress 0 pulse(0 {vdd} {tres-edge/2} {edge} {edge} {10n-tres-edge} 10n)
xres resen ress vdd 0 sg13g2_buf_1
vfir firs 0 pwl(0 0
+ {0*10n+f0-edge/2} 0 {0*10n+f0+edge/2} {vdd} {1*10n+0.5n-edge/2} {vdd} {1*10n+0.5n+edge/2} 0
+ {1*10n+f1-edge/2} 0 {1*10n+f1+edge/2} {vdd} {2*10n+0.5n-edge/2} {vdd} {2*10n+0.5n+edge/2} 0
+ {2*10n+f2-edge/2} 0 {2*10n+f2+edge/2} {vdd} {3*10n+0.5n-edge/2} {vdd} {3*10n+0.5n+edge/2} 0
+ {3*10n+f3-edge/2} 0 {3*10n+f3+edge/2} {vdd} {4*10n+0.5n-edge/2} {vdd} {4*10n+0.5n+edge/2} 0
+ {4*10n+f4-edge/2} 0 {4*10n+f4+edge/2} {vdd} {5*10n+0.5n-edge/2} {vdd} {5*10n+0.5n+edge/2} 0
+ {5*10n+f5-edge/2} 0 {5*10n+f5+edge/2} {vdd} {6*10n+0.5n-edge/2} {vdd} {6*10n+0.5n+edge/2} 0
+ {6*10n+f6-edge/2} 0 {6*10n+f6+edge/2} {vdd} {7*10n+0.5n-edge/2} {vdd} {7*10n+0.5n+edge/2} 0
+ {7*10n+f7-edge/2} 0 {7*10n+f7+edge/2} {vdd} {8*10n+0.5n-edge/2} {vdd} {8*10n+0.5n+edge/2} 0)
xfir fired firs vdd 0 sg13g2_buf_1

* TIME AMPLIFIER
xta vdda 0 vbt vbn vbp resen fired out tdc_ta
xload outl out vdd vdd 0 sg13g2_and2_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out resen fired xta.d1 xta.d3 xta.cap xta.capr xta.t xta.gab vdda#branch
tran 2p 80n
wrdata ta_block.txt v(out) v(resen) v(fired) v(xta.d1) v(xta.d3) v(xta.cap) v(xta.capr) v(xta.t) v(xta.gab) vdda#branch
.endc
.end
