* The keeper holds a tripped comparator until the next reset, so a held capacitor has one
* defined state at rest whatever its level.
.subckt tdc_comp VDD VSS INP INN PB CLR ABOVE

* INPUT STAGE
XM5 TAIL PB VDD VDD sg13_lv_pmos w=12u l=1u ng=3         ; tail, copy of the amplifier unit bias
XM1 D1 INN TAIL VDD sg13_lv_pmos w=2u l=0.3u        ; PMOS pair for inputs near 0.45 VDD
XM2 D2 INP TAIL VDD sg13_lv_pmos w=2u l=0.3u                 ; pair, as XM1
XM3 D1 D1 VSS VSS sg13_lv_nmos w=1u l=0.5u          ; mirror load
XM4 D2 D1 VSS VSS sg13_lv_nmos w=1u l=0.5u                   ; mirror output, as XM3

* LATCH
XMK D2 ABOVE VDD VDD sg13_lv_pmos w=0.3u l=0.5u     ; keeper, beats the tail once tripped
XMC D2 CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; reset, beats the keeper

* OUTPUT
XAP ABOVE D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; small first inverter, light load on D2
XAN ABOVE D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u             ; half the PMOS width
.ends tdc_comp
