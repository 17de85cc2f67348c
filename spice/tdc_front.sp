.include tdc_cell.sp
.include tdc_close.sp
.subckt tdc_front VDD VSS START STOP PH VBN VBP PULSE

* RESET IN THE CLOCK-LOW PHASE
* The flip-flops are cleared 0.3 ns after the phase falls, so a STOP that leads an early START
* in the next cycle is still caught and gives no pulse.
XPB PHB PH VDD VSS sg13g2_inv_1                      ; one gate load
XD PHBD PHB VDD VSS sg13g2_dlygate4sd2_1             ; sets the clear, 0.15 ns below half the supply at tt
XDB PHBDB PHBD VDD VSS sg13g2_inv_1                  ; one gate load
XR RSTB PHB PHBDB VDD VSS sg13g2_nand2_1   ; low during the 0.3 ns clear

* START
XSB STARTB START VDD VSS sg13g2_buf_2                ; sharpens the pad edge
XFS SEEN SEENB STARTB VDD RSTB VDD VSS sg13g2_dfrbp_1 ; kit flip-flop, clock is the START edge

* STOP, DELAYED BY THE HEAD AND THE CLOSING CELL
* Five gated cells and a closing cell of the line's design, always enabled, under the load of
* cell 1, so stage 1's head and closing cell cancel. The enable driver is not copied: the line
* starts t_r after PULSE rises and stops t_f after it falls, and the two cancel.
XPB2 STOPB STOP VDD VSS sg13g2_buf_2                 ; matches the START buffer
XS1 VDD VSS STOPB S1 ST1 VDD VSS VSS VDD VBN VBP tdc_cell ; head cell 1
XS2 VDD VSS S1 S2 ST2 VDD VSS VSS VDD VBN VBP tdc_cell ; head cell 2
XS3 VDD VSS S2 S3 ST3 VDD VSS VSS VDD VBN VBP tdc_cell ; head cell 3
XS4 VDD VSS S3 S4 ST4 VDD VSS VSS VDD VBN VBP tdc_cell ; head cell 4
XS5 VDD VSS S4 S5 ST5 VDD VSS VSS VDD VBN VBP tdc_cell ; head cell 5
XS6 VDD VSS S5 VSS S6 ST6 VDD VSS VSS VDD VSS VDD VBN VBP tdc_close ; closing cell, ring front off
XS7 VDD VSS S6 S7 ST7 VDD VSS VSS VDD VBN VBP tdc_cell ; load of cell 1 on the closing cell
XFP STOPPED STOPPEDB S6 VDD RSTB VDD VSS sg13g2_dfrbp_1 ; same flip-flop as START

* PULSE: START SEEN AND STOP NOT SEEN
XP PULSE SEEN STOPPEDB VDD VSS sg13g2_and2_2         ; drives stage 1 IN
.ends tdc_front
