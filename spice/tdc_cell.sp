* The enable switch sits between the inverter device and the starve device, so VBN and VBP
* stay constant on the starve gates and a line's gating draws no charge from the shared bias.
.subckt tdc_cell VDD VSS A Y T EN ENB RN RP VBN VBP

* PMOS STACK
XMPS VDD VBP P1 VDD sg13_lv_pmos w=32u l=0.13u ng=8  ; starve, twice the NMOS for equal rise and fall; short for speed at code 31
XMPW P1 ENB P2 VDD sg13_lv_pmos w=16u l=0.13u ng=4   ; gate switch, half the starve width keeps its drop under 50 mV
XMPI Y A P2 VDD sg13_lv_pmos w=4u l=0.13u ng=2       ; inverter, twice the NMOS; sets most of the next cell's load

* NMOS STACK
XMNI Y A N2 VSS sg13_lv_nmos w=2u l=0.13u       ; inverter, small to keep the load light
XMNW N2 EN N1 VSS sg13_lv_nmos w=8u l=0.13u ng=2     ; gate switch, half the starve width
XMNS N1 VBN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; starve, 16 um so code 31 nears full drive in the fine range

* RESET
XMRN Y RN VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; rest level low, resets within the pulse at the slow corner
XMRP Y RP VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; rest level high, the unused one is tied off

* TAP BUFFER
XMTN T Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; tap buffer, the same small load on every cell
XMTP T Y VDD VDD sg13_lv_pmos w=0.45u l=0.13u   ; 1.5 times the NMOS for a mid-rail threshold
CW Y VSS 0.5f                                   ; estimated wire to the next cell and the tap
.ends tdc_cell
