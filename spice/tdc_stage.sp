.include tdc_cell.sp
.include tdc_close.sp
.include tdc_latch.sp
.include tdc_select.sp
.include tdc_timing.sp
.include tdc_ta.sp
.subckt tdc_stage VDD VSS IN PH RING VBN VBP VBT OUT T3 T5 RO

* WINDOW TIMING
XTIM VDD VSS PH RING RST RSTB WIN RESUME tdc_timing

* LINE ENABLES
* The line runs on IN inside the window and on RESUME after it (RESUME stays high in ring mode).
* The closing cell takes the head in line mode and tap 8 in ring mode.
XRUN RUN IN WIN RESUME VDD VSS sg13g2_a21o_2         ; one gate from IN to the drivers keeps the window edge sharp
XDRV VDD VSS RUN EN ENB tdc_enable                    ; the 15 switch pairs of the line
XENA ENAX RING RUN VDD VSS sg13g2_nor2b_2            ; line front of the closing cell, off in ring mode
XENAD ENA ENAX VDD VSS sg13g2_buf_2                  ; one 8 um switch, as fast as EN
XENAB ENAB ENAX VDD VSS sg13g2_inv_2                 ; one 16 um switch
XENRB ENRB RING VDD VSS sg13g2_inv_1                 ; static in operation

* HEAD
* The head and the closing cell absorb the fixed offsets ahead of cell 1. The line's input is
* tied to the launch level, so the edge waits at the start until the line is enabled.
XH1 VDD VSS VDD H1 HT1 EN ENB VSS RSTB VBN VBP tdc_cell
XH2 VDD VSS H1 H2 HT2 EN ENB RST VDD VBN VBP tdc_cell
XH3 VDD VSS H2 H3 HT3 EN ENB VSS RSTB VBN VBP tdc_cell
XH4 VDD VSS H3 H4 HT4 EN ENB RST VDD VBN VBP tdc_cell
XH5 VDD VSS H4 H5 HT5 EN ENB VSS RSTB VBN VBP tdc_cell
XC0 VDD VSS H5 C8 C0 TC0 ENA ENAB RING ENRB RST VDD VBN VBP tdc_close

* CELLS 1 TO 8
XC1 VDD VSS C0 C1 TC1 EN ENB VSS RSTB VBN VBP tdc_cell
XC2 VDD VSS C1 C2 TC2 EN ENB RST VDD VBN VBP tdc_cell
XC3 VDD VSS C2 C3 TC3 EN ENB VSS RSTB VBN VBP tdc_cell
XC4 VDD VSS C3 C4 TC4 EN ENB RST VDD VBN VBP tdc_cell
XC5 VDD VSS C4 C5 TC5 EN ENB VSS RSTB VBN VBP tdc_cell
XC6 VDD VSS C5 C6 TC6 EN ENB RST VDD VBN VBP tdc_cell
XC7 VDD VSS C6 C7 TC7 EN ENB VSS RSTB VBN VBP tdc_cell
XC8 VDD VSS C7 C8 TC8 EN ENB RST VDD VBN VBP tdc_cell

* DECISION LATCHES AT TAPS 3 AND 5
XPHB PHB PH VDD VSS sg13g2_inv_2                     ; clocks two latches
XL3 VDD VSS TC3 PHB T3 T3N tdc_latch
XL5 VDD VSS TC5 PHB T5 T5N tdc_latch

* RESIDUE AND AMPLIFIER
* The residue runs from the enable that restarts the cells to the selected tap, both through
* one select path, so neither the drivers' delay nor the select delay enters it.
XSEL VDD VSS T3 T3N T5 T5N TC4 TC6 TC8 ENB RESUME RESEN FIRED tdc_select
XTA VDD VSS VBT VBN VBP RESEN FIRED OUT tdc_ta

* RING OUTPUT
XRO RO TC8 VDD VSS sg13g2_buf_2                      ; drives the divider off the ring node
.ends tdc_stage
