.include tdc_comp.sp
.subckt tdc_ta VDD VSS VBT VBN VBP RESEN FIRED OUT
.param wpu=36u lpu=2u wnu=16u lnu=8u wsp=4u lsp=0.18u wsn=4u lsn=0.5u cmim=5u

* UNIT MIRRORS
* The gain is (XPC1 + XPC2) / XPH times XND / XNS. XPD only sets the level of PG.
XMR PG VBT VSS VSS sg13_lv_nmos w=1u l=1u                  ; copy of the VBT unit
XPD PG PG VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=9        ; PMOS diode
XPH PH PG VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=9        ; PMOS unit, 72 um2 for 0.3 % matching
XPHC NG VON PH VDD sg13_lv_pmos w={wsp/2} l={lsp}          ; half switch, PH sits at the charge units' drain level
XNDC NG VNC ND VSS sg13_lv_nmos w={wsn} l={lsn}            ; copy of the sink cascode, ND sits at the sinks' drain level
XND ND NG VSS VSS sg13_lv_nmos w={wnu} l={lnu} ng=4        ; NMOS diode unit, 128 um2 for 0.35 % matching
XCNG NG VSS cap_cmim w=20u l=20u                           ; holds the sink gates against drain kicks

* SWITCH LEVELS
* VON keeps the charge switches saturated just below the units' drain limit and VNC biases
* the sink cascodes. Both diodes track threshold and current over range and corner.
XMX VON VON VDD VDD sg13_lv_pmos w=1u l=0.5u               ; VON near 0.42 V at tt, fine, code 31; 0.56 V in coarse
XNX VON VBT VSS VSS sg13_lv_nmos w=1u l=1u                 ; one VBT unit
XMY VNC VNC VSS VSS sg13_lv_nmos w=0.5u l=4u               ; VNC = Vt + 0.35 V at the fine current
XPY VNC PG VDD VDD sg13_lv_pmos w=9u l={lpu} ng=3          ; quarter unit
XCON VON VSS cap_cmim w=36u l=36u                          ; absorbs the switch gate charge
XCNC VNC VSS cap_cmim w=14u l=14u                            ; holds the cascode bias

* CHARGE
* GA steers the current from dump to the capacitor. Both switches are saturated on VON, so
* the drain T holds its level and its capacitance takes no charge.
XPC1 T PG VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=9        ; charge unit one
XPC2 T PG VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=9        ; charge unit two
XSA CAP GA T VDD sg13_lv_pmos w={wsp} l={lsp}              ; to the capacitor
XSD VSS GAB T VDD sg13_lv_pmos w={wsp} l={lsp}             ; to dump

* DISCHARGE
* Both sinks run from RESEN to their own trip, so the main one nets I/2 up while it charges.
* The switch node follows the capacitor the whole time, so it adds to both slopes alike.
XNS YM NG VSS VSS sg13_lv_nmos w={wnu} l={lnu} ng=4        ; main sink, one unit
XNC ZM VNC YM VSS sg13_lv_nmos w={wsn} l={lsn}             ; static cascode holds YM at ND; 4/0.5 um gives the sink about 8 Mohm
XNW CAP HM ZM VSS sg13_lv_nmos w=1u l=0.13u                ; to the capacitor
XNWD VDD HMB ZM VSS sg13_lv_nmos w=1u l=0.13u              ; dump keeps the sink running
XNSR YR NG VSS VSS sg13_lv_nmos w={wnu} l={lnu} ng=4       ; replica sink
XNCR ZR VNC YR VSS sg13_lv_nmos w={wsn} l={lsn}              ; replica, as the main cascode
XNWR CAPR HR ZR VSS sg13_lv_nmos w=1u l=0.13u                ; replica, as the main switch
XNWDR VDD HRB ZR VSS sg13_lv_nmos w=1u l=0.13u               ; replica, as the main dump
XSXR CAPR VDD VDD VDD sg13_lv_pmos w={wsp} l={lsp}         ; off copy of the main's charge switch

* CAPACITORS AND PRECHARGE
XC CAP VSS cap_cmim w={cmim} l={cmim}                      ; about 40 fF, 55 fF with the switches
XCR CAPR VSS cap_cmim w={cmim} l={cmim}                    ; replica, same
* Both capacitors sit on VP while RESEN is low and again once their comparator has tripped,
* so each has one defined state at rest and VP gives only the overshoot back each conversion.
XRM CAP RESENB VP VSS sg13_lv_nmos w=2u l=0.13u            ; the whole window to settle
XRR CAPR RESENB VP VSS sg13_lv_nmos w=2u l=0.13u             ; replica, as the main precharge
XRMP CAP RB VP VDD sg13_lv_pmos w=2u l=0.13u               ; PMOS half takes back most of the NMOS charge
XRRP CAPR RB VP VDD sg13_lv_pmos w=2u l=0.13u                ; replica, as the main PMOS half
XKM CAP TRIPM VP VSS sg13_lv_nmos w=0.5u l=0.13u           ; returns a tripped capacitor to VP
XKR CAPR TRIPR VP VSS sg13_lv_nmos w=0.5u l=0.13u            ; replica, as the main clamp

* LEVELS
* VTH has a divider of its own, so the charge VP gives back to a tripped capacitor does not
* move the threshold while the other comparator is still running.
XR1 VDD VP VSS rhigh w=1u l=34.3u                          ; VP near 0.405 VDD
XR2 VP VSS VSS rhigh w=1u l=23.3u                          ; 15 uA, holds VP within 20 mV of the precharge
XR4 VDD VTH VSS rhigh w=0.5u l=67u                         ; VTH near 0.33 VDD, step about 5 Td
XR5 VTH VSS VSS rhigh w=0.5u l=33u                         ; 4 uA, VTH takes only gate current
XCVP VP VSS cap_cmim w=20u l=20u                           ; about 0.6 pF against the precharge
XCTH VTH VSS cap_cmim w=20u l=20u                            ; holds the threshold against two comparators' kick

* COMPARATORS
* The step must exceed the main capacitor's fall between RESEN and the charge switch opening.
XRF NREF VTH VDD VDD sg13_lv_pmos w=1u l=0.5u              ; reference, as the comparators' input PMOS
XRD NREF NREF VSS VSS sg13_lv_nmos w=1u l=0.5u             ; reference diode, as their mirror
XCM VDD VSS CAP NREF RESENB ABOVEM tdc_comp                  ; main comparator
XCR2 VDD VSS CAPR NREF RESENB ABOVER tdc_comp                ; replica comparator, identical
XTM TRIPM ABOVEM VDD VSS sg13g2_inv_1                        ; smallest, one gate load
XOUT OUT ABOVER TRIPM VDD VSS sg13g2_nor2_1                ; replica tripped, main not yet

* CHARGE WINDOW
* The window opens on RESEN and closes four cells after DONE = RESEN AND FIRED. The switch
* drivers open it later than they close it, so a zero residue gives about 4.3 Td of output
* (ta bench, tt, fine). A held edge restarts about 1 Td after the select replica, which adds
* 2 Td to every output, and the next line's five head cells and closing cell cancel the sum.
XBR RB RESEN VDD VSS sg13g2_buf_2                          ; sharp and equal edges for the NAND
XBF FB FIRED VDD VSS sg13g2_buf_2                            ; matches the RESEN buffer
XRB RESENB RB VDD VSS sg13g2_inv_2                           ; drives the precharge gates
XFL FL FB VDD VSS sg13g2_inv_2                             ; gives FB the load of RB
XFLD FMX FB VSS VDD VSS sg13g2_and2_1                       ; FB's dummy load, as the window gate on RB
XDP1 DONEB RB VDD VDD sg13_lv_pmos w=1u l=0.13u            ; NAND with both stack orders, so
XDP2 DONEB FB VDD VDD sg13_lv_pmos w=1u l=0.13u            ; RESEN and FIRED see one delay
XDN1 DONEB RB DA VSS sg13_lv_nmos w=0.5u l=0.13u             ; NAND stack, RESEN side first
XDN2 DA FB VSS VSS sg13_lv_nmos w=0.5u l=0.13u               ; NAND stack, FIRED side second
XDN3 DONEB FB DB VSS sg13_lv_nmos w=0.5u l=0.13u             ; NAND stack, FIRED side first
XDN4 DB RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u               ; NAND stack, RESEN side second

* The cells stay enabled, so their inner nodes have the same history at every residue.
XD1 VDD VSS DONEB D1 TD1 VDD VSS VSS VDD VBN VBP tdc_cell    ; window cell one, as the line's
XD2 VDD VSS D1 D2 TD2 VDD VSS VSS VDD VBN VBP tdc_cell       ; window cell two
XD3 VDD VSS D2 D3 TD3 VDD VSS VSS VDD VBN VBP tdc_cell       ; window cell three
XD4 VDD VSS D3 D4 TD4 VDD VSS VSS VDD VBN VBP tdc_cell       ; window cell four

* CHARGE SWITCH DRIVERS
* Full-rail gates make the window, and one inverter a side referred to VON sets the switch
* level, so each switch gate moves through a single NMOS, not a stack of two.
* GA takes RB and GAB takes RESENB, one gate later, so at the start the capacitor switch
* opens before the dump switch closes. At the close D4 leads TD4 by the tap's delay, so both
* switches are off for about 15 ps and T rises a few millivolts, which the dump then takes.
XGAX GAX RB D4 VDD VSS sg13g2_and2_1                        ; high while charging
XGBX GBX RESENB TD4 VDD VSS sg13g2_or2_1                    ; low while charging
XGAP GA GAX VDD VDD sg13_lv_pmos w=1u l=0.13u               ; switch off at VDD
XGAN GA GAX VON VSS sg13_lv_nmos w=2u l=0.13u               ; to VON; 6 um lowered the gain to 1.82
XGBP GAB GBX VDD VDD sg13_lv_pmos w=1u l=0.13u              ; dump off at VDD
XGBN GAB GBX VON VSS sg13_lv_nmos w=2u l=0.13u              ; as the capacitor side

* SINK SWITCH DRIVERS
* A sink runs from RESEN to its own trip.
XHM HM RESENB TRIPM VDD VSS sg13g2_nor2_1                    ; main sink on from RESEN until its trip
XHMI HMB HM VDD VSS sg13g2_inv_1                             ; dump side
XTR TRIPR ABOVER VDD VSS sg13g2_inv_1                        ; smallest, one gate load
XHR HR RESENB TRIPR VDD VSS sg13g2_nor2_1                    ; replica sink, as the main
XHRI HRB HR VDD VSS sg13g2_inv_1                             ; dump side
.ends tdc_ta
