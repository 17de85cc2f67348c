.include tdc_cell.sp
.include tdc_close.sp
.include tdc_latch.sp
.include tdc_timing.sp
.subckt tdc_backend VDD VSS IN PH VBN VBP B1 B2 B3 B4 B5 B6 B7 B8 B9

* WINDOW TIMING
XTIM VDD VSS PH VSS RST RSTB WIN RESUME tdc_timing

* LINE ENABLE
XIW ENX IN WIN VDD VSS sg13g2_and2_2                 ; one gate from IN to the drivers
XDRV VDD VSS ENX EN ENB tdc_enable                    ; the 16 switch pairs, as a stage's line

* HEAD AND CLOSING-CELL REPLICA
XH1 VDD VSS VDD H1 HT1 EN ENB VSS RSTB VBN VBP tdc_cell
XH2 VDD VSS H1 H2 HT2 EN ENB RST VDD VBN VBP tdc_cell
XH3 VDD VSS H2 H3 HT3 EN ENB VSS RSTB VBN VBP tdc_cell
XH4 VDD VSS H3 H4 HT4 EN ENB RST VDD VBN VBP tdc_cell
XH5 VDD VSS H4 H5 HT5 EN ENB VSS RSTB VBN VBP tdc_cell
XC0 VDD VSS H5 VSS C0 TC0 EN ENB VSS VDD RST VDD VBN VBP tdc_close

* CELLS 1 TO 10
XC1 VDD VSS C0 C1 TC1 EN ENB VSS RSTB VBN VBP tdc_cell
XC2 VDD VSS C1 C2 TC2 EN ENB RST VDD VBN VBP tdc_cell
XC3 VDD VSS C2 C3 TC3 EN ENB VSS RSTB VBN VBP tdc_cell
XC4 VDD VSS C3 C4 TC4 EN ENB RST VDD VBN VBP tdc_cell
XC5 VDD VSS C4 C5 TC5 EN ENB VSS RSTB VBN VBP tdc_cell
XC6 VDD VSS C5 C6 TC6 EN ENB RST VDD VBN VBP tdc_cell
XC7 VDD VSS C6 C7 TC7 EN ENB VSS RSTB VBN VBP tdc_cell
XC8 VDD VSS C7 C8 TC8 EN ENB RST VDD VBN VBP tdc_cell
XC9 VDD VSS C8 C9 TC9 EN ENB VSS RSTB VBN VBP tdc_cell
XC10 VDD VSS C9 C10 TC10 EN ENB RST VDD VBN VBP tdc_cell

* LATCHES AT TAPS 1 TO 9
* Odd taps rise when the edge has passed and even taps fall, so even bits come from QN.
XPHB PHB PH VDD VSS sg13g2_inv_2                     ; clocks nine latches
XL1 VDD VSS TC1 PHB B1 NB1 tdc_latch
XL2 VDD VSS TC2 PHB NB2 B2 tdc_latch
XL3 VDD VSS TC3 PHB B3 NB3 tdc_latch
XL4 VDD VSS TC4 PHB NB4 B4 tdc_latch
XL5 VDD VSS TC5 PHB B5 NB5 tdc_latch
XL6 VDD VSS TC6 PHB NB6 B6 tdc_latch
XL7 VDD VSS TC7 PHB B7 NB7 tdc_latch
XL8 VDD VSS TC8 PHB NB8 B8 tdc_latch
XL9 VDD VSS TC9 PHB B9 NB9 tdc_latch
.ends tdc_backend
