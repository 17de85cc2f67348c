* The leaf cells are listed for sign-off and come from their own files, so nothing is included here.
.subckt tdc_core VDD VSS CLK START STOP IREF RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RING GATE
+ S1T3 S1T5 S2T3 S2T5 S3T3 S3T5 B1 B2 B3 B4 B5 B6 B7 B8 B9 Q0 Q1

* PHASES
* Stages 1 and 3 and the front end work while CLK is high, stage 2 and the back end while it is low.
XP1 PH1 CLK VDD VSS sg13g2_buf_4                     ; stage 1 phase and its timing gates
XP2 PH2 CLK VDD VSS sg13g2_inv_4                     ; stage 2 phase
XP3 PH3 CLK VDD VSS sg13g2_buf_4                     ; stage 3 phase
XP4 PH4 CLK VDD VSS sg13g2_inv_4                     ; back-end phase
XPF PHF CLK VDD VSS sg13g2_buf_2                     ; front end, two gate loads

* BIAS
XBIAS VDD VSS IREF RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBP VBT tdc_bias

* CONVERTER
XFRONT VDD VSS START STOP PHF VBN VBP PULSE tdc_front
XS1 VDD VSS PULSE PH1 RING VBN VBP VBT O1 S1T3 S1T5 RO tdc_stage
XS2 VDD VSS O1 PH2 VSS VBN VBP VBT O2 S2T3 S2T5 RO2 tdc_stage
XS3 VDD VSS O2 PH3 VSS VBN VBP VBT O3 S3T3 S3T5 RO3 tdc_stage
XBACK VDD VSS O3 PH4 VBN VBP B1 B2 B3 B4 B5 B6 B7 B8 B9 tdc_backend

* RING COUNT
XDIV VDD VSS RO GATE Q0 Q1 tdc_ringdiv
.ends tdc_core
