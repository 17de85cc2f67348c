Front end against stage 1's effective head: PULSE width less the interval, against the pulse that just brings stage 1's edge to cell 1

.param code=16 interval=5
.func bit(value, index) {floor(value/pow(2, index)) - 2*floor(value/pow(2, index + 1))}
.param cell={(1 + 3*coarse)*40p}
vdd vdd 0 {vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {coarse*vdd}
vb0 tr0 0 {bit(code, 0)*vdd}
vb1 tr1 0 {bit(code, 1)*vdd}
vb2 tr2 0 {bit(code, 2)*vdd}
vb3 tr3 0 {bit(code, 3)*vdd}
vb4 tr4 0 {bit(code, 4)*vdd}
xbias vdd 0 iref range tr0 tr1 tr2 tr3 tr4 vbn vbp vbt tdc_bias

* CLOCK LOW UNTIL 2 NS, THEN HIGH
* The low phase clears the front end's flip-flops and resets stage 1's line, so the operating
* point is taken in reset, with every held node defined; stage 1's window opens after the rise.
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd})
xphf phf clk vdd 0 sg13g2_buf_2
xph1 ph1 clk vdd 0 sg13g2_buf_4

* START AT 3.5 NS, STOP A SET NUMBER OF NOMINAL CELLS LATER
vstart startp 0 pwl(0 0 3.5n 0 3.55n {vdd})
rstart startp start 50
vstop stopp 0 pwl(0 0 {3.5n + interval*cell} 0 {3.55n + interval*cell} {vdd})
rstop stopp stop 50

xfront vdd 0 start stop phf vbn vbp pulse tdc_front
xs1 vdd 0 pulse ph1 0 vbn vbp vbt out t3 t5 ro tdc_stage

.control
set num_threads=1
save vdd start stop pulse xs1.en xs1.c0 xs1.c1 xs1.c2 xs1.c3 xs1.c4 xs1.c5
* 42 nominal coarse cells after the start: stage 1's edge reaches cell 3 at the slow corner in
* the coarse range, where a code-16 cell is 1.4 times nominal.
tran 2p 10.2n 0 2p
meas tran t_start when v(start)=0.5*{vdd} rise=1
meas tran t_stop when v(stop)=0.5*{vdd} rise=1
meas tran pulse_rise when v(pulse)=0.5*{vdd} rise=1
meas tran pulse_fall when v(pulse)=0.5*{vdd} fall=1
set rise = "$&pulse_rise"
set fall = "$&pulse_fall"
meas tran enable_rise when v(xs1.en)=0.5*{vdd} rise=1 td=$rise
meas tran enable_fall when v(xs1.en)=0.5*{vdd} fall=1 td=$fall
meas tran c0 when v(xs1.c0)=0.5*{vdd} cross=1 td=$rise
meas tran c1 when v(xs1.c1)=0.5*{vdd} cross=1 td=$rise
meas tran c3 when v(xs1.c3)=0.5*{vdd} cross=1 td=$rise
let td = (c3 - c1)/2
let width = pulse_fall - pulse_rise - (t_stop - t_start)
let reach = c0 - pulse_rise - (enable_fall - pulse_fall)
let offset = (width - reach)/td
echo "front_offset_cells = $&offset"
let t_r = enable_rise - pulse_rise
let t_f = enable_fall - pulse_fall
let td = td*1e12
let width = width*1e12
let reach = reach*1e12
let t_r = t_r*1e12
let t_f = t_f*1e12
echo "front_td_ps = $&td"
echo "front_width_ps = $&width"
echo "front_reach_ps = $&reach"
echo "front_t_r_ps = $&t_r"
echo "front_t_f_ps = $&t_f"
.endc
.end
