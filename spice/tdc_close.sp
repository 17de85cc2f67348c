* Both fronts share the starve devices, so the ring's ninth stage delays like the other eight.
* Only the line front's inner node is clamped during the reset; the ring front is static in
* operation.
.subckt tdc_close VDD VSS A B Y T ENA ENAB ENR ENRB RN RP VBN VBP

* PMOS STACK
XMPS VDD VBP P1 VDD sg13_lv_pmos w=32u l=0.13u ng=16   ; starve, as in the gated cell
XMPWA P1 ENAB P2A VDD sg13_lv_pmos w=16u l=0.13u ng=8  ; line front switch
XMPIA Y A P2A VDD sg13_lv_pmos w=4u l=0.13u ng=2       ; line front inverter
XMPWR P1 ENRB P2R VDD sg13_lv_pmos w=16u l=0.13u ng=8  ; ring front switch
XMPIR Y B P2R VDD sg13_lv_pmos w=4u l=0.13u ng=2       ; ring front inverter

* NMOS STACK
XMNIA Y A N2A VSS sg13_lv_nmos w=2u l=0.13u            ; line front, as the gated cell
XMNWA N2A ENA N1 VSS sg13_lv_nmos w=8u l=0.13u ng=4    ; line front switch
XMNIR Y B N2R VSS sg13_lv_nmos w=2u l=0.13u            ; ring front, as the gated cell
XMNWR N2R ENR N1 VSS sg13_lv_nmos w=8u l=0.13u ng=4    ; ring front switch
XMNS N1 VBN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8    ; starve, shared by both fronts

* RESET
XMRN Y RN VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; as the gated cell
XMRP Y RP VDD VDD sg13_lv_pmos w=1u l=0.13u            ; as the gated cell; the unused one is tied off

* INNER NODE RESET
XMKN RPX RP VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; as the gated cell
XMKP RPX RP VDD VDD sg13_lv_pmos w=0.45u l=0.13u       ; 1.5 times the NMOS
XMCN N2A RPX VSS VSS sg13_lv_nmos w=0.15u l=0.3u       ; clamp, far weaker than the output reset
XMLN RNX RN VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; as the gated cell
XMLP RNX RN VDD VDD sg13_lv_pmos w=0.45u l=0.13u       ; 1.5 times the NMOS
XMCP P2A RNX VDD VDD sg13_lv_pmos w=0.3u l=0.3u        ; clamp, twice the NMOS

* TAP BUFFER
XMTN T Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u           ; tap buffer, as the gated cell
XMTP T Y VDD VDD sg13_lv_pmos w=0.45u l=0.13u          ; tap buffer
CW Y VSS 0.7f                                          ; estimated wire, longer for the ring return
.ends tdc_close
