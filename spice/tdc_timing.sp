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
* The next stage's reset ends two delay gates after this phase falls, and its window must be
* open before this stage's amplifier starts its output, so t_dec takes one more gate.
XPB PHB PH VDD VSS sg13g2_inv_1                      ; one delay gate and one and2
XD2 PHB1 PHB VDD VSS sg13g2_dlygate4sd3_1            ; t_dec, first long gate
XD3 PHB2 PHB1 VDD VSS sg13g2_dlygate4sd3_1           ; t_dec, second long gate
XD4 PHBD PHB2 VDD VSS sg13g2_dlygate4sd1_1           ; t_dec, trim
XRS RESUMEX PHB PHBD VDD VSS sg13g2_and2_1           ; one gate load
XRR RESUME RESUMEX RING VDD VSS sg13g2_or2_1 ; a ring runs continuously
.ends tdc_timing
