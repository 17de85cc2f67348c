.subckt tdc_comp VDD VSS INP INN VBT OUT

* BIAS
XMB BIAS VBT VSS VSS sg13_lv_nmos w=1u l=4u         ; long copy of the VBT unit, about Isum/3
XMBD BIAS BIAS VDD VDD sg13_lv_pmos w=1u l=0.5u     ; diode for the tail and load copies

* INPUT STAGE
XM5 TAIL BIAS VDD VDD sg13_lv_pmos w=1u l=0.5u      ; tail, same as the diode
XM1 D1 INN TAIL VDD sg13_lv_pmos w=2u l=0.13u       ; input pair, small for little kickback
XM2 D2 INP TAIL VDD sg13_lv_pmos w=2u l=0.13u
XM3 D1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u        ; mirror load, small gate on D2
XM4 D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u

* OUTPUT STAGE
* XM6 carries twice XM4's current at balance, which matches the 2x pull-up: no systematic offset.
XM6 OUT D2 VSS VSS sg13_lv_nmos w=0.6u l=0.3u       ; common source, 2x XM4
XM8 OUT BIAS VDD VDD sg13_lv_pmos w=2u l=0.5u       ; current-source load, 2x the tail for the edge rate
.ends tdc_comp
