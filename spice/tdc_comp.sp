* An NMOS on the capacitor against a PMOS load from a PMOS diode, then an NMOS that pulls the
* precharged output node down once BELOW rises. A trip opens the input's source switch, so the
* load holds it until the next reset whatever the capacitor is returned to, and a tripped
* comparator draws no current. The delay after the crossing is the time the load takes to lift
* BELOW to the NMOS threshold, so BELOW carries as little capacitance as the devices allow.
.subckt tdc_comp VDD VSS INP PC CLR CLRB TRIP TRIPB

* INPUT STAGE
XN BELOW INP NS VSS sg13_lv_nmos w=1u l=0.5u         ; wider than the VP diode, so it trips below VP
XS NS TRIPB VSS VSS sg13_lv_nmos w=1u l=0.13u        ; source switch, opens on the trip
XP BELOW PC VDD VDD sg13_lv_pmos w=1u l=0.13u        ; one unit, as its diode; 1 um for a small drain on BELOW, short L costs match (ta_mismatch)
XC BELOW CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; reset, beats the load; narrow, a small drain on BELOW

* OUTPUT
* TRIPB is precharged high in the reset and left floating until the trip, so no PMOS fights the
* NMOS and none loads BELOW: the node falls as soon as BELOW nears the NMOS threshold.
XIN TRIPB BELOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; pull-down; a 2 um one tripped later, its gate loading BELOW
XIP TRIPB CLRB VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; precharge while CLRB is low, refills TRIPB well inside the reset
XO TRIP TRIPB VDD VSS sg13g2_inv_1                   ; drives the clamp, the dump and the output
.ends tdc_comp
