.subckt tdc_bias VDD VSS IREF RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBP VBT
.param wfn=0.42u wcn=10u wfp=0.84u wcp=20u ngn=5 ngp=10

* REFERENCE, 1 UA UNITS
XMR IREF IREF VSS VSS sg13_lv_nmos w=1u l=2u m=20  ; 20 uA in 20 units, long for DAC matching
XMB SUM IREF VSS VSS sg13_lv_nmos w=1u l=2u m=13   ; base current, 13 units

* TRIM DAC, ONE UNIT A CODE
* The sum is I0 (1 + code/13), a span of 3.38 from code 0 to 31.
XMD0 D0 IREF VSS VSS sg13_lv_nmos w=1u l=2u m=1    ; one unit, 7.7 % of the base
XMD1 D1 IREF VSS VSS sg13_lv_nmos w=1u l=2u m=2    ; binary weights of the unit
XMD2 D2 IREF VSS VSS sg13_lv_nmos w=1u l=2u m=4      ; four units
XMD3 D3 IREF VSS VSS sg13_lv_nmos w=1u l=2u m=8      ; eight units
XMD4 D4 IREF VSS VSS sg13_lv_nmos w=1u l=2u m=16     ; sixteen units
XMS0 SUM TRIM0 D0 VSS sg13_lv_nmos w=0.5u l=0.13u  ; steering switches, drop well under 50 mV
XMS1 SUM TRIM1 D1 VSS sg13_lv_nmos w=0.5u l=0.13u  ; switch width follows the bit's current
XMS2 SUM TRIM2 D2 VSS sg13_lv_nmos w=1u l=0.13u      ; switch width follows the bit
XMS3 SUM TRIM3 D3 VSS sg13_lv_nmos w=2u l=0.13u      ; switch width follows the bit
XMS4 SUM TRIM4 D4 VSS sg13_lv_nmos w=4u l=0.13u      ; switch width follows the bit

* SUM MIRROR
* The sum reaches 44 uA, so the PMOS devices are wide enough to keep their drop near 0.75 V at 1.08 V.
XPS SUM SUM VDD VDD sg13_lv_pmos w=16u l=1u ng=4   ; fixed diode for the trimmed sum
XPN VBN SUM VDD VDD sg13_lv_pmos w=16u l=1u ng=4   ; copy into the NMOS range diode
XPX NX SUM VDD VDD sg13_lv_pmos w=16u l=1u ng=4    ; copy into the fixed NMOS diode
XPT VBT SUM VDD VDD sg13_lv_pmos w=16u l=1u ng=4   ; copy into the amplifier's range diode
XNX NX NX VSS VSS sg13_lv_nmos w=4u l=1u ng=2      ; fixed diode, long for an accurate copy
XNY VBP NX VSS VSS sg13_lv_nmos w=4u l=1u ng=2     ; pulls the sum from the PMOS range diode

* RANGE DIODES
* RANGE adds width to both diodes at a fixed diode current, so VBN and VBP drop and the cells starve.
* Fine width from the line bench at tt (40 ps near 60 uA a micron of diode). The coarse width puts
* 160 ps inside the span at the slow corner, which at 16 um stayed at 218 ps at code 31.
XNF VBN VBN VSS VSS sg13_lv_nmos w={wfn} l=0.13u  ; fine diode, 40 ps near code 28 at tt
XNC VBN VBN NC VSS sg13_lv_nmos w={wcn} l=0.13u ng={ngn}    ; added in the coarse range
XNCS NC RANGE VSS VSS sg13_lv_nmos w=4u l=0.13u     ; source switch at full gate drive
XPF VBP VBP VDD VDD sg13_lv_pmos w={wfp} l=0.13u  ; fine diode, twice the NMOS
XPC VBP VBP PC VDD sg13_lv_pmos w={wcp} l=0.13u ng={ngp}  ; added in the coarse range, twice the NMOS
XPCS PC RANGEB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; source switch at full gate drive
XINV RANGEB RANGE VDD VSS sg13g2_inv_1              ; static select, smallest inverter

* AMPLIFIER RANGE DIODE
* The fine cells run near their speed limit, so their delay is not inverse to the current.
* The time amplifier takes a current that is: one unit carries an eighth of the sum in both
* ranges. A smaller coarse unit left the comparators too slow for the coarse window, whose
* residue and doubled output already take most of the time to the next reset. The amplifiers'
* mirrors run all the time, so the unit sets their supply current. Each unit is self-cascoded,
* as the amplifier's feed and sinks are.
XTF TS VBT VSS VSS sg13_lv_nmos w=1u l=1u m=8     ; eight units of the amplifier's mirrors
XTFC VBT VBT TS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=8 ; their self-cascodes, as in the amplifier

* DECOUPLING
XCN VBN VSS cap_cmim w=20u l=20u                   ; about 0.6 pF, holds VBN against gate kick-back
XCP VDD VBP cap_cmim w=20u l=20u                   ; the same for VBP
XCT VBT VSS cap_cmim w=10u l=10u                   ; smaller, VBT drives only mirror gates
.ends tdc_bias
