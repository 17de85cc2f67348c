* A PMOS on the input against an NMOS mirror of a shared reference branch, whose PMOS sits on
* VTH, so the trip point is VTH at every corner and range, with no bias from the amplifier.
* The keeper holds a tripped comparator until the next reset, whatever the input returns to.
.subckt tdc_comp VDD VSS INP NREF CLR ABOVE

* INPUT STAGE
XP BELOW INP VDD VDD sg13_lv_pmos w=1u l=0.5u        ; as the reference PMOS, about 12 uA at VTH (tt)
XN BELOW NREF VSS VSS sg13_lv_nmos w=1u l=0.5u       ; mirror of the reference diode

* LATCH
XK BELOW ABOVE VDD VDD sg13_lv_pmos w=0.15u l=0.5u   ; keeper, beats the mirror's pull once tripped
XC BELOW CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; reset, beats the keeper

* OUTPUT
XAP ABOVE BELOW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; weak PMOS puts the threshold near the mirror level
XAN ABOVE BELOW VSS VSS sg13_lv_nmos w=1u l=0.13u    ; strong NMOS, fast trip edge
.ends tdc_comp
