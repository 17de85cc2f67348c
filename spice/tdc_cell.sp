* Gated current-starved inverter with its tap buffer
* The enable switch sits between the inverter device and the starve device, so VBN and VBP
* stay constant on the starve gates and a line's gating draws no charge from the shared bias.
.subckt tdc_cell VDD VSS A Y T EN ENB RN RP VBN VBP

* PMOS STACK
XMPS VDD VBP P1 VDD sg13_lv_pmos w=32u l=0.13u ng=8  ; starve, twice the NMOS for equal rise and fall
XMPW P1 ENB P2 VDD sg13_lv_pmos w=16u l=0.13u ng=4   ; gate switch, wide so its drop stays small
XMPI Y A P2 VDD sg13_lv_pmos w=4u l=0.13u ng=2       ; inverter, sets the next cell's load

* NMOS STACK
XMNI Y A N2 VSS sg13_lv_nmos w=2u l=0.13u       ; inverter
XMNW N2 EN N1 VSS sg13_lv_nmos w=8u l=0.13u ng=2     ; gate switch
XMNS N1 VBN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; starve, mirrors the bias diode

* RESET
XMRN Y RN VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; rest level low, resets within the pulse at the slow corner
XMRP Y RP VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; rest level high, the unused one is tied off

* TAP BUFFER
XMTN T Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; the same small load on every cell
XMTP T Y VDD VDD sg13_lv_pmos w=0.45u l=0.13u
CW Y VSS 0.5f                                   ; estimated wire to the next cell and the tap
.ends tdc_cell
