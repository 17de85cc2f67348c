* Taps 4, 6 and 8 come from their tap buffers and fall when the edge has passed.
.subckt tdc_select VDD VSS T3 T3N T5 T5N TAP4 TAP6 TAP8 FIRED
XS4 F4 T3 TAP4 VDD VSS sg13g2_nor2_1       ; D = 00 selects tap 4
XS6 F6 T3N T5 TAP6 VDD VSS sg13g2_nor3_1   ; D = 01 selects tap 6
XS8 F8 T5N TAP8 VDD VSS sg13g2_nor2_1      ; D = 10 selects tap 8
XF FIRED F4 F6 F8 VDD VSS sg13g2_or3_1
.ends tdc_select
