.include tdc_comp.sp
.subckt tdc_ta VDD VSS VBT VBN VBP RESEN FIRED OUT
.param wpu=8u lpu=1u cmim=2u

* UNIT MIRRORS
* The gain is the two charge units over XPD times XFD over the sink, both pairs alike.
XFD FD VBT VSS VSS sg13_lv_nmos w=1u l=1u                  ; one VBT unit, as the bias diode's
XFL PG PG FX VSS sg13_lv_nmos w=4u l=0.5u ng=2            ; level shift, puts FX near the capacitors' level
XFC FX VBT FD VSS sg13_lv_nmos w=4u l=0.5u ng=2           ; self-cascode, as the bias diode's
XPD PD PG VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=2        ; PMOS diode, unit
XPDS PG VON PD VDD sg13_lv_pmos w=1u l=0.3u                ; half a charge switch, holds PD at T's level
XPC1 T PG VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=2        ; charge unit one
XPC2 T PG VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=2        ; charge unit two

* SWITCH LEVEL
* The charge switches conduct saturated with their gates on VON, so T keeps its level whichever
* side takes the current. VON follows VDD, which keeps the charge units out of triode at 1.08 V.
XVF VON VBT VSS VSS sg13_lv_nmos w=1u l=2u                 ; about half a VBT unit
XVD VON VON VDD VDD sg13_lv_pmos w=0.5u l=2u               ; weak diode, overdrive above the switches'
XCVON VON VSS cap_cmim w=4u l=4u                           ; about 30 fF against the switch gates

* CHARGE
* The charge current sits on the main capacitor from the reset until the window closes, so the
* window opens by the precharge switch alone and no switch edge enters it at the start.
XSA CAP GA T VDD sg13_lv_pmos w=2u l=0.3u                  ; to the capacitor
XSD VSS GAB T VDD sg13_lv_pmos w=2u l=0.3u                 ; to dump
XGAP GA D3 VDD VDD sg13_lv_pmos w=1u l=0.13u               ; capacitor switch off at VDD
XGAN GA D3 VON VSS sg13_lv_nmos w=1u l=0.13u               ; on at VON
XGBP GAB TD3 VDD VDD sg13_lv_pmos w=1u l=0.13u             ; dump switch off at VDD
XGBN GAB TD3 VON VSS sg13_lv_nmos w=1u l=0.13u             ; on at VON

* DISCHARGE
* Each sink stays on its capacitor from the reset until its own trip, so the main one nets I/2
* upwards while it charges. Its drain follows the capacitor through both slopes alike.
XNS SM VBT VSS VSS sg13_lv_nmos w=1u l=1u                  ; main sink, one unit
XNC YM VBT SM VSS sg13_lv_nmos w=4u l=0.5u ng=2           ; self-cascode, as the feed's
XNW CAP TRIPBM YM VSS sg13_lv_nmos w=1u l=0.13u            ; to the capacitor
XNWD VDD TRIPM YM VSS sg13_lv_nmos w=1u l=0.13u           ; dump near the capacitor's level
XNSR SR VBT VSS VSS sg13_lv_nmos w=1u l=1u                 ; replica sink, one unit
XNCR YR VBT SR VSS sg13_lv_nmos w=4u l=0.5u ng=2          ; as the main self-cascode
XNWR CAPR TRIPBR YR VSS sg13_lv_nmos w=1u l=0.13u          ; as the main switch
XNWDR VDD TRIPR YR VSS sg13_lv_nmos w=1u l=0.13u          ; as the main dump
XSXR CAPR VDD VDD VDD sg13_lv_pmos w=2u l=0.3u             ; off copy of the charge switch

* CAPACITORS AND PRECHARGE
* While RESEN is low both capacitors sit on VP, which takes the main's net I/2 and gives the
* replica's, so VP carries no net current. A tripped capacitor is returned to VP and held.
XC CAP VSS cap_cmim w={cmim} l={cmim}                      ; about 15 fF, 20 fF with the switches
XCR CAPR VSS cap_cmim w={cmim} l={cmim}                    ; replica, same
XRM CAP RESENB VP VSS sg13_lv_nmos w=2u l=0.13u            ; precharge, low resistance
XRMP CAP RB VP VDD sg13_lv_pmos w=2u l=0.13u               ; PMOS half, returns the NMOS charge
XRR CAPR RESENB VP VSS sg13_lv_nmos w=2u l=0.13u           ; replica, as the main
XRRP CAPR RB VP VDD sg13_lv_pmos w=2u l=0.13u              ; replica, as the main
XKM CAP TRIPM VP VSS sg13_lv_nmos w=0.3u l=0.13u          ; holds a tripped capacitor
XKR CAPR TRIPR VP VSS sg13_lv_nmos w=0.3u l=0.13u         ; replica, as the main

* COMPARATOR BIAS
* Each comparator takes its load current from a diode of its own, so neither the charge switches'
* edges nor the replica's trip move the bias of a comparator that is still running.
XFPM PCM VBT VSS VSS sg13_lv_nmos w=1u l=1u                ; one VBT unit, for a fast trip
XPPM PCM PCM VDD VDD sg13_lv_pmos w=1u l=0.13u           ; one unit, the shape of the comparator's load
XFPR PCR VBT VSS VSS sg13_lv_nmos w=1u l=1u                ; replica, as the main
XPPR PCR PCR VDD VDD sg13_lv_pmos w=1u l=0.13u           ; replica, as the main

* PRECHARGE LEVEL
* VP is the comparators' input device at twice their current, so it sits a fixed step above
* the trip point at every corner and range.
XVPF VP PG VDD VDD sg13_lv_pmos w=4u l=1u ng=2           ; half a unit, as a comparator's load
XVPD VP VP VSS VSS sg13_lv_nmos w=0.3u l=0.5u              ; narrower than the comparators' input
XCVP VP VSS cap_cmim w=6u l=6u                             ; about 60 fF against the returned charge

* COMPARATORS
XCM VDD VSS CAP PCM RESENB RB TRIPM TRIPBM tdc_comp         ; main
XCR2 VDD VSS CAPR PCR RESENB RB TRIPR TRIPBR tdc_comp       ; replica, identical
XOUT OUT TRIPBR TRIPM VDD VSS sg13g2_nor2_1                ; replica tripped, main not yet

* CHARGE WINDOW
* The window opens when the precharge switches release, through an and2 and two buffers, and
* closes three cells after DONE = RESEN AND FIRED. The added buffer takes out most of the
* fixed time that the comparators and switch drivers add, so K comes near six cells.
XSTART START RESEN VDD VDD VSS sg13g2_and2_1               ; as DONE, so both window edges pass one and2
XSD STARTD START VDD VSS sg13g2_buf_1                       ; opens the window later by the gates after the cells
XBR RB STARTD VDD VSS sg13g2_buf_1                          ; precharge PMOS gates
XRB RESENB RB VDD VSS sg13g2_inv_1                         ; precharge NMOS gates and resets
XDONE DONE RESEN FIRED VDD VSS sg13g2_and2_1               ; a tap fired before RESEN gives zero
XD1 VDD VSS DONE D1 TD1 VDD VSS VSS VDD VBN VBP tdc_cell   ; window cell one, always enabled
XD2 VDD VSS D1 D2 TD2 VDD VSS VSS VDD VBN VBP tdc_cell     ; window cell two
XD3 VDD VSS D2 D3 TD3 VDD VSS VSS VDD VBN VBP tdc_cell     ; window cell three
.ends tdc_ta
