.include tdc_comp.sp
.subckt tdc_ta VDD VSS VBT RST RESEN FIRED OUT
.param wpu=24u lpu=6u wnu=16u lnu=24u wpc=2u lpc=0.13u wnc=2u lnc=0.5u
.param cmim=4.6u lbn=10u
.param lrt=51.5u lra=6.5u lrb=4u lrl=28.5u

* REFERENCE
XMR PG VBT VSS VSS sg13_lv_nmos w=1u l=4u                   ; long copy of the VBT unit; absolute level only
XMPD XD PG VDD VDD sg13_lv_pmos w={wpu} l={lpu}             ; PMOS unit, 144 um2 for 0.2 % ratio matching
XMPDC PG VPC XD VDD sg13_lv_pmos w={wpc} l={lpc}            ; same density as the charge cascodes

* CASCODE BIAS
XMBP VPC VBT VSS VSS sg13_lv_nmos w=1u l=2u                 ; about Isum/2
XMBPD VPC VPC VDD VDD sg13_lv_pmos w=4u l=1u                ; sets about 0.13 V across the mirrors
XMBS VPS PG VDD VDD sg13_lv_pmos w={wpu} l={lpu}            ; one PMOS unit
XMBSD VPS VPS VSS VSS sg13_lv_nmos w=3u l=1u                ; puts XT near 0.9 V, under the static cascode
XMBN VNC PG VDD VDD sg13_lv_pmos w={wpu} l={lpu}            ; one PMOS unit
XMBND VNC VNC VSS VSS sg13_lv_nmos w=3u l={lbn}             ; YD near 0.22 V keeps the discharge saturated to 0.3 V
XMBT VNS PG VDD VDD sg13_lv_pmos w={wpu} l={lpu}
XMBTD VNS VNS VSS VSS sg13_lv_nmos w=3u l={lbn}
XCPC VPC VSS cap_cmim w=12u l=12u                           ; about 0.2 pF
XCPS VPS VSS cap_cmim w=26u l=26u                           ; about 1 pF against the gate charge of each edge
XCNC VNC VSS cap_cmim w=12u l=12u
XCNS VNS VSS cap_cmim w=26u l=26u

* HALF PATH
XMPH XH PG VDD VDD sg13_lv_pmos w={wpu} l={lpu}             ; one unit against four in the charge copy
XMPHC NG VPC XH VDD sg13_lv_pmos w={wpc} l={lpc}
XMND YD NG VSS VSS sg13_lv_nmos w={wnu} l={lnu}             ; NMOS unit, 384 um2 for 0.2 % ratio matching
XMNDC NG VNC YD VSS sg13_lv_nmos w={wnc} l={lnc}            ; same density as the discharge cascodes

* CHARGE
* RESEN steers the current from XMAD to XMA, a saturated pair, so XT holds its level.
* XMB is a low-ohm switch, so XU sits at the capacitor level before RESEN and the current
* need not charge XU first. FIRED opens XMB before XMBD dumps XU: charge on XU never reaches CAP.
XMPS XS PG VDD VDD sg13_lv_pmos w={wpu} l={lpu} m=4         ; four units, I
XMPCS XT VPC XS VDD sg13_lv_pmos w={wpc} l={lpc} m=4        ; static cascode
XMA XU GA XT VDD sg13_lv_pmos w={wpc} l={lpc}               ; RESEN side, small: its GA feedthrough is the main error
XMAD VSS GAB XT VDD sg13_lv_pmos w={wpc} l={lpc}            ; dump side, same size
XMAX XU GAB XU VDD sg13_lv_pmos w=1u l={lpc}                ; half-size dummy cancels the GA feedthrough
XMB CAP GBN XU VSS sg13_lv_nmos w=4u l=0.13u                ; FIRED switch, about 0.4 kohm, drops 12 mV
XMBD XU GBD VSS VSS sg13_lv_nmos w=1u l=0.13u               ; dump, only has to sink I
XMBX CAP GBD CAP VSS sg13_lv_nmos w=2u l=0.13u              ; half-size dummy cancels the XMB feedthrough

* DISCHARGE
XMNS YS NG VSS VSS sg13_lv_nmos w={wnu} l={lnu} m=2         ; two units, I/2
XMNCN CAP HON YS VSS sg13_lv_nmos w={wnc} l={lnc} m=2       ; switched cascode, 0.5 um for output resistance
XMNCF VDD HOFF YS VSS sg13_lv_nmos w={wnc} l={lnc} m=2      ; dump side, same size
XMNSR YR NG VSS VSS sg13_lv_nmos w={wnu} l={lnu} m=2        ; replica copy
XMNCNR CAPR HONR YR VSS sg13_lv_nmos w={wnc} l={lnc} m=2
XMNCFR VDD HOFFR YR VSS sg13_lv_nmos w={wnc} l={lnc} m=2

* CAPACITORS AND RESET
XC CAP VSS cap_cmim w={cmim} l={cmim}                       ; 32 fF; the node is about 80 fF with switches and comparator
XCR CAPR VSS cap_cmim w={cmim} l={cmim}                     ; replica, same size
XMBR CAPR VSS VSS VSS sg13_lv_nmos w=4u l=0.13u             ; off copies of XMB and XMBX load the replica alike
XMBXR CAPR VSS CAPR VSS sg13_lv_nmos w=2u l=0.13u
XMRS CAP RST VPM VSS sg13_lv_nmos w=2u l=0.13u              ; pass gate settles the capacitor within the reset
XMRSP CAP RSTB VPM VDD sg13_lv_pmos w=2u l=0.13u            ; equal PMOS half cancels most of the injection
XMRSR CAPR RST VPR VSS sg13_lv_nmos w=2u l=0.13u            ; replica, same
XMRSPR CAPR RSTB VPR VDD sg13_lv_pmos w=2u l=0.13u
XIR RSTB RST VDD VSS sg13g2_inv_1

* LEVELS
* VPM - VPR sets the 6 Td offset, VPR - VTHR the common step.
* The common step is about 3 Td: the replica comparator must recover within the reset.
XR1A VDD R1 VSS rppd w=0.5u l={lrt/4}                      ; low-ohm rppd holds the taps against kickback
XR1B R1 R2 VSS rppd w=0.5u l={lrt/4}
XR1C R2 R3 VSS rppd w=0.5u l={lrt/4}
XR1D R3 VPM VSS rppd w=0.5u l={lrt/4}
XR2 VPM VPR VSS rppd w=0.5u l={lra}                        ; main precharge above the replica
XR3 VPR VTHR VSS rppd w=0.5u l={lrb}                       ; replica precharge above the threshold
XR4A VTHR R4 VSS rppd w=0.5u l={lrl/2}                     ; threshold near 0.3 VDD
XR4B R4 VSS VSS rppd w=0.5u l={lrl/2}
XCPM VPM VSS cap_cmim w=20u l=20u                           ; about 0.6 pF against the reset charge
XCPR VPR VSS cap_cmim w=20u l=20u
XCTH VTHR VSS cap_cmim w=20u l=20u                          ; holds the threshold against two kickbacks

* COMPARATORS
XCMM VDD VSS CAP VTHR VBT AM tdc_comp
XCMR VDD VSS CAPR VTHR VBT AR tdc_comp

* OUTPUT
XIAR ARB AR VDD VSS sg13g2_inv_1
XAO OUT ARB AM DONE VDD VSS sg13g2_and3_1                    ; replica tripped, main not yet; DONE masks the reset

* DISCHARGE ENABLE
* Each discharge stops at its own trip, so every reset starts from the same level.
XAD DONE RESEN FIRED VDD VSS sg13g2_and2_1
XNAM DISNM DONE AM VDD VSS sg13g2_nand2_1
XIAM DISM DISNM VDD VSS sg13g2_inv_1
XNAR DISNR DONE AR VDD VSS sg13g2_nand2_1
XIARR DISR DISNR VDD VSS sg13g2_inv_1

* FIRST SWITCH DRIVERS
XBRE RESENI RESEN VDD VSS sg13g2_buf_4                       ; strong edge, XMA must start within a few ps
XIRE RESENB RESENI VDD VSS sg13g2_inv_2
XGAP GA RESENI VDD VDD sg13_lv_pmos w=4u l=0.13u             ; strong pull-up, turns the switch off fast
XGAN GA RESENI VPS VSS sg13_lv_nmos w=4u l=0.13u             ; pulls the gate to VPS fast: sets the charge start
XGBP GAB RESENB VDD VDD sg13_lv_pmos w=4u l=0.13u           ; as the GA driver
XGBN GAB RESENB VPS VSS sg13_lv_nmos w=4u l=0.13u

* SECOND SWITCH DRIVERS
XBFI FIREDI FIRED VDD VSS sg13g2_buf_4                       ; same path as RESEN
XIF1 FD1 FIREDI VDD VSS sg13g2_inv_1                         ; two gates match the slower GA edge
XIF2 FD2 FD1 VDD VSS sg13g2_inv_1
XIFI GBN FD2 VDD VSS sg13g2_inv_2                            ; opens XMB
XIFD GBD GBN VDD VSS sg13g2_inv_1                            ; dump closes one gate later

* DISCHARGE SWITCH DRIVERS
XHNT HON DISM VNS VSS sg13_lv_nmos w=3u l=0.13u             ; pass gate to VNS, passes 0.6 to 0.8 V
XHPT HON DISNM VNS VDD sg13_lv_pmos w=3u l=0.13u
XHNN HON DISNM VSS VSS sg13_lv_nmos w=2u l=0.13u            ; off to VSS
XHFT HOFF DISNM VNS VSS sg13_lv_nmos w=3u l=0.13u           ; as the HON driver
XHFP HOFF DISM VNS VDD sg13_lv_pmos w=3u l=0.13u
XHFN HOFF DISM VSS VSS sg13_lv_nmos w=2u l=0.13u
XHNTR HONR DISR VNS VSS sg13_lv_nmos w=3u l=0.13u           ; replica, same
XHPTR HONR DISNR VNS VDD sg13_lv_pmos w=3u l=0.13u
XHNNR HONR DISNR VSS VSS sg13_lv_nmos w=2u l=0.13u
XHFTR HOFFR DISNR VNS VSS sg13_lv_nmos w=3u l=0.13u
XHFPR HOFFR DISR VNS VDD sg13_lv_pmos w=3u l=0.13u
XHFNR HOFFR DISR VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends tdc_ta
