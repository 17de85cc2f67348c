.subckt tdc_bias VDD VSS IREF RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBP VBT
.param wfn=0.46u wcn=9u wfp=0.92u wcp=18u ngn=5 ngp=10

* REFERENCE, UNITS OF 0.24 UA
XMR IREF IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=85   ; 20 uA in 85 units, one size for every DAC device

* SEGMENT SELECT
* TRIM4 and TRIM3 pick one of four segments as a thermometer code.
XSEG1 SEG1 TRIM3 TRIM4 VDD VSS sg13g2_or2_1          ; second segment and up, static
XSEG3 SEG3 TRIM3 TRIM4 VDD VSS sg13g2_and2_1         ; fourth segment, static

* SEGMENT BASES
* The sum is 20, 36, 60 and 100 units at the segments' first codes, and each of the low three
* bits adds 2, 3, 5 and 8 units a step there. Every step is then 5 to 10 % of the sum, so the
* code moves the current by a near-constant ratio over a span of 7.1 (tt).
XMB SUM IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=20     ; base of the first segment
XMG1 G1 IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=16     ; adds 16 from the second segment
XMG2 G2 IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=24     ; adds 24 from the third
XMG3 G3 IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=40     ; adds 40 in the fourth
XSG1 SUM SEG1 G1 VSS sg13_lv_nmos w=1u l=0.13u       ; switch widths follow the current
XSG2 SUM TRIM4 G2 VSS sg13_lv_nmos w=1u l=0.13u      ; switch
XSG3 SUM SEG3 G3 VSS sg13_lv_nmos w=2u l=0.13u       ; switch

* LOW BITS, UNIT GROWING WITH THE SEGMENT
XML0A B0 IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=2      ; 2 units in the first segment
XML0B L0B IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=1     ; 1 more from the second segment
XML0C L0C IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=2     ; 2 more from the third
XML0D L0D IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=3     ; 3 more in the fourth
XSL0B B0 SEG1 L0B VSS sg13_lv_nmos w=0.5u l=0.13u   ; segment switch, a few units
XSL0C B0 TRIM4 L0C VSS sg13_lv_nmos w=0.5u l=0.13u  ; segment switch
XSL0D B0 SEG3 L0D VSS sg13_lv_nmos w=0.5u l=0.13u   ; segment switch
XSB0 SUM TRIM0 B0 VSS sg13_lv_nmos w=1u l=0.13u       ; bit switch, width follows the bit's 8 units
XML1A B1 IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=4      ; 4 units in the first segment
XML1B L1B IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=2     ; 2 more from the second segment
XML1C L1C IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=4     ; 4 more from the third
XML1D L1D IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=6     ; 6 more in the fourth
XSL1B B1 SEG1 L1B VSS sg13_lv_nmos w=0.5u l=0.13u   ; segment switch, a few units
XSL1C B1 TRIM4 L1C VSS sg13_lv_nmos w=0.5u l=0.13u  ; segment switch
XSL1D B1 SEG3 L1D VSS sg13_lv_nmos w=0.5u l=0.13u   ; segment switch
XSB1 SUM TRIM1 B1 VSS sg13_lv_nmos w=2u l=0.13u       ; bit switch, width follows the bit's 16 units
XML2A B2 IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=8      ; 8 units in the first segment
XML2B L2B IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=4     ; 4 more from the second segment
XML2C L2C IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=8     ; 8 more from the third
XML2D L2D IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=12     ; 12 more in the fourth
XSL2B B2 SEG1 L2B VSS sg13_lv_nmos w=0.5u l=0.13u   ; segment switch, a few units
XSL2C B2 TRIM4 L2C VSS sg13_lv_nmos w=0.5u l=0.13u  ; segment switch
XSL2D B2 SEG3 L2D VSS sg13_lv_nmos w=0.5u l=0.13u   ; segment switch
XSB2 SUM TRIM2 B2 VSS sg13_lv_nmos w=4u l=0.13u       ; bit switch, width follows the bit's 32 units

* COARSE BASE
* The coarse cell follows the current almost inversely, so its range adds a fixed 24 units to
* the sum. That keeps its current steps near 6 % or less and narrows the span to about 3.1.
* The units' share of IREF moves by 12 % from tt to slow or fast, so the span must also cover
* 2.5 times from the fast corner's code 2 to the slow corner's code 29.
XMC C IREF VSS VSS sg13_lv_nmos w=0.5u l=1u m=24       ; coarse base
XSC SUM RANGE C VSS sg13_lv_nmos w=2u l=0.13u        ; switch at full gate drive

* SUM MIRROR
* At the slow corner the coarse sum reaches 60 uA, so the PMOS devices keep W/L at 32 for a
* drop near 0.77 V at 1.08 V. They are short so the mirror node settles within a nanosecond
* or two at the lowest code.
XPS SUM SUM VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4   ; fixed diode for the trimmed sum
XPN VBN SUM VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4   ; copy into the NMOS range diode
XPX NX SUM VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4    ; copy into the fixed NMOS diode
XPT VBT SUM VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4   ; copy into the amplifier's range diode
XNX NX NX VSS VSS sg13_lv_nmos w=4u l=1u ng=2        ; fixed diode, long for an accurate copy
XNY VBP NX VSS VSS sg13_lv_nmos w=4u l=1u ng=2       ; pulls the sum from the PMOS range diode

* RANGE DIODES
* RANGE adds width to both diodes at a fixed diode current, so VBN and VBP drop and the cells
* starve. The fine width puts 40 ps near 40 uA at tt and 9 uA at fast. The coarse width puts
* 160 ps at every corner inside the coarse span.
XNF VBN VBN VSS VSS sg13_lv_nmos w={wfn} l=0.13u     ; fine diode, 40 ps near code 28 at tt
XNC VBN VBN NC VSS sg13_lv_nmos w={wcn} l=0.13u ng={ngn}   ; added in the coarse range, 1.8 um fingers
XNCS NC RANGE VSS VSS sg13_lv_nmos w=4u l=0.13u      ; source switch at full gate drive
XPF VBP VBP VDD VDD sg13_lv_pmos w={wfp} l=0.13u     ; fine diode, twice the NMOS
XPC VBP VBP PC VDD sg13_lv_pmos w={wcp} l=0.13u ng={ngp}   ; added in the coarse range, twice the NMOS
XPCS PC RANGEB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; source switch at full gate drive
XINV RANGEB RANGE VDD VSS sg13g2_inv_1               ; static select, smallest inverter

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
* The decoupling slows a trim step's settling, but without it the enable's kick moved the
* coarse cell delay by 6 % between 0.3 and 2.5 ns after the enable, against 1.9 % with it.
XCN VBN VSS cap_cmim w=20u l=20u                   ; about 0.6 pF, holds VBN against gate kick-back
XCP VDD VBP cap_cmim w=20u l=20u                   ; the same for VBP
XCT VBT VSS cap_cmim w=10u l=10u                   ; smaller, VBT drives only mirror gates
.ends tdc_bias
