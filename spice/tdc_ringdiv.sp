.subckt tdc_ringdiv VDD VSS RO GATE Q0 Q1
* glitch-free gate, GATE is latched while RO is low
Xgate gclk RO GATE VDD VSS sg13g2_lgcp_1
* toggles on every gated RO edge, reset tied off so the state carries over
Xbit0 bit0 bit0_n gclk bit0_n VDD VDD VSS sg13g2_dfrbp_1
* ripple stage, clocked by Q0_N so that Q1 toggles when Q0 falls
Xbit1 bit1 bit1_n bit0_n bit1_n VDD VDD VSS sg13g2_dfrbp_1
* buffers keep the bridge and wiring load off the toggle loops
Xbuf0 Q0 bit0 VDD VSS sg13g2_buf_1
Xbuf1 Q1 bit1 VDD VSS sg13g2_buf_1
.ends tdc_ringdiv
