* A kit flip-flop is used because its master-slave pair resolves a tap caught mid-swing well
* inside t_dec. Its reset is tied off so the bits hold for a whole period.
.subckt tdc_latch VDD VSS D CLK Q QN
XFF Q QN CLK D VDD VDD VSS sg13g2_dfrbp_1
.ends tdc_latch
