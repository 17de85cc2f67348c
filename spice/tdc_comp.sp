* An NMOS on the capacitor against a PMOS load from a PMOS diode, then an inverter
* skewed to trip low on that node. A trip opens the input's source switch, so the load holds it
* until the next reset whatever the capacitor is returned to, and a tripped comparator draws
* no current.
.subckt tdc_comp VDD VSS INP PC CLR TRIP TRIPB

* INPUT STAGE
XN BELOW INP NS VSS sg13_lv_nmos w=1u l=0.5u         ; wider than the VP diode, so it trips below VP
XS NS TRIPB VSS VSS sg13_lv_nmos w=1u l=0.13u        ; source switch, opens on the trip
XP BELOW PC VDD VDD sg13_lv_pmos w=8u l=1u ng=2      ; one PMOS unit, as its diode
XC BELOW CLR VSS VSS sg13_lv_nmos w=1u l=0.13u       ; reset, beats the load

* OUTPUT
XIN TRIPB BELOW VSS VSS sg13_lv_nmos w=1u l=0.13u    ; strong NMOS, trips near 0.3 V
XIP TRIPB BELOW VDD VDD sg13_lv_pmos w=0.15u l=1u    ; weak PMOS
XO TRIP TRIPB VDD VSS sg13g2_inv_1                   ; drives the clamp, the dump and the output
.ends tdc_comp
