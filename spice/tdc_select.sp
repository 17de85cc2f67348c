* Taps 4, 6 and 8 come from their tap buffers and fall when the edge has passed. Each selected
* path is one nor3 with the tap on its pin C, then an or3 and an and2 that gates it by RESUME.
* RESEN leaves through a replica of the same path, started by the enable that restarts the
* line, so the select delay appears in both edges of the residue and cancels.
.subckt tdc_select VDD VSS T3 T3N T5 T5N TAP4 TAP6 TAP8 ENB RESUME RESEN FIRED
XS4 F4 T3 VSS TAP4 VDD VSS sg13g2_nor3_1      ; D = 00 selects tap 4, whatever T5
XS6 F6 T3N T5 TAP6 VDD VSS sg13g2_nor3_1      ; D = 01 selects tap 6
XS8 F8 VSS T5N TAP8 VDD VSS sg13g2_nor3_1     ; D = 10 selects tap 8, whatever T3
XF FS F4 F6 F8 VDD VSS sg13g2_or3_1               ; smallest, one gate load, as in the replica
XFG FIRED RESUME FS VDD VSS sg13g2_and2_1     ; a tap passed before RESUME gives a zero residue

* REPLICA
* ENB falling turns on the PMOS switches of the cells that hold taps 4, 6 and 8 (they rise
* when the edge passes); the inverter stands for the held cell's restart and the tap-sized
* inverter for its tap buffer.
XRIN YR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; restart, as a cell output rising
XRIP YR ENB VDD VDD sg13_lv_pmos w=1u l=0.13u      ; twice the NMOS
XRTN TR YR VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; as the cell's tap buffer
XRTP TR YR VDD VDD sg13_lv_pmos w=0.45u l=0.13u    ; as the cell's tap buffer
XRS FR VSS VSS TR VDD VSS sg13g2_nor3_1            ; as a selected path, tap on pin C
XRF RS VSS FR VSS VDD VSS sg13g2_or3_1             ; middle pin
XRG RESEN RESUME RS VDD VSS sg13g2_and2_1          ; as FIRED's gate
.ends tdc_select
