.subckt tdc_timing VDD VSS PH RING RST RSTB WIN RESUME

* RESET
* The pulse starts one delay gate after the phase rises, once RESUME has disabled the line
* through its heavy enable drivers, and lasts one more delay gate (about 0.35 ns).
XE PHE PH VDD VSS sg13g2_dlygate4sd3_1     ; wait for the enables to fall
XD1 PHD PHE VDD VSS sg13g2_dlygate4sd3_1   ; reset length
XIN PHDB PHD VDD VSS sg13g2_inv_1                    ; smallest, one gate load
XR RSTX PHE PHDB VDD VSS sg13g2_and2_1               ; smallest, one gate load
XRING RST RING RSTX VDD VSS sg13g2_nor2b_2  ; no reset while the line is a ring
XRB RSTB RST VDD VSS sg13g2_inv_4                    ; drives the high-rest reset devices of a line

* WINDOW AFTER THE RESET
XW WIN PH PHD VDD VSS sg13g2_and2_1                  ; one gate load

* RESUME, T_DEC AFTER THE PHASE FALLS
* t_dec is one long delay gate, as the reset pulse is, and the and2 and or2 after it, so it
* exceeds the reset pulse by those two gates at every corner. The decision flip-flops hold their
* bits about 0.3 ns after the phase falls (slow), well inside it. Every gate here comes out of
* the time left for the amplifier's output before the next window closes.
XPB PHB PH VDD VSS sg13g2_inv_1                      ; one delay gate and one and2
XD2 PHBD PHB VDD VSS sg13g2_dlygate4sd3_1            ; t_dec, the reset pulse's gate
XRS RESUMEX PHB PHBD VDD VSS sg13g2_and2_1           ; one gate load
XRR RESUME RESUMEX RING VDD VSS sg13g2_or2_1 ; a ring runs continuously
.ends tdc_timing
