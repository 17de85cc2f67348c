* Each front is a whole gated-cell stack with starve devices of its own. In ring mode both line
* front inverter devices are held off through their own gate nodes, so none of its stack nodes
* joins the output. Its inverter devices are half a cell's and their drains still load the
* output, so the ring front's starve devices carry a quarter more current than a cell's, and the
* ring's ninth stage delays like the other eight. The pass gates and the narrow line front slow
* the closing cell in line mode, which a copy of the head must hold.
* Only the line front's inner node is clamped during the reset; the ring front is static in
* operation.
.subckt tdc_close VDD VSS A B Y T ENA ENAB ENR ENRB RN RP VBN VBP

* PMOS STACK
XMPSA VDD VBP P1A VDD sg13_lv_pmos w=32u l=0.13u ng=16 ; line front starve, as in the gated cell
XMPWA P1A ENAB P2A VDD sg13_lv_pmos w=16u l=0.13u ng=8 ; line front switch
XMPIA Y AP P2A VDD sg13_lv_pmos w=2u l=0.13u           ; line front inverter, half the cell's: its drain loads the ring
XMPSR VDD VBP P1R VDD sg13_lv_pmos w=40u l=0.13u ng=20 ; ring front starve, 1.25 times the cell's for the idle front's drains
XMPWR P1R ENRB P2R VDD sg13_lv_pmos w=16u l=0.13u ng=8 ; ring front switch
XMPIR Y B P2R VDD sg13_lv_pmos w=4u l=0.13u ng=2       ; ring front inverter

* NMOS STACK
XMNIA Y AN N2A VSS sg13_lv_nmos w=1u l=0.13u           ; line front inverter, half the cell's: its drain loads the ring
XMNWA N2A ENA N1A VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; line front switch
XMNSA N1A VBN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8  ; line front starve, as in the gated cell
XMNIR Y B N2R VSS sg13_lv_nmos w=2u l=0.13u            ; ring front, as the gated cell
XMNWR N2R ENR N1R VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; ring front switch
XMNSR N1R VBN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 ; ring front starve, 1.25 times the cell's for the idle front's drains

* LINE FRONT INPUT
XMAPN A ENRB AP VSS sg13_lv_nmos w=1u l=0.13u          ; pass gate, a few ps into the inverter gate
XMAPP A ENR AP VDD sg13_lv_pmos w=2u l=0.13u           ; pass gate, twice the NMOS
XMAPH AP ENRB VDD VDD sg13_lv_pmos w=0.5u l=0.13u      ; PMOS inverter device off in ring mode
XMANN A ENRB AN VSS sg13_lv_nmos w=1u l=0.13u          ; pass gate, as the PMOS side's
XMANP A ENR AN VDD sg13_lv_pmos w=2u l=0.13u           ; pass gate, twice the NMOS
XMANL AN ENR VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ; NMOS inverter device off in ring mode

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
