* The enable switch sits between the inverter device and the starve device, so VBN and VBP
* stay constant on the starve gates and a line's gating draws no charge from the shared bias.
* Each switch's channel charge is returned by two half-width dummies on its own nodes, driven
* by the opposite enable. Without them an enable leaves the inner nodes and the resting output
* off their levels, and they recover only through the starve current (nanoseconds in coarse).
.subckt tdc_cell VDD VSS A Y T EN ENB RN RP VBN VBP

* PMOS STACK
XMPS VDD VBP P1 VDD sg13_lv_pmos w=32u l=0.13u ng=16 ; starve, twice the NMOS for equal rise and fall
XMPW P1 ENB P2 VDD sg13_lv_pmos w=32u l=0.13u ng=16 ; gate switch, as wide as the starve for speed
XMPI Y A P2 VDD sg13_lv_pmos w=8u l=0.13u ng=4      ; inverter, twice the NMOS; most of the next cell's load
XMPD1 P1 EN P1 VDD sg13_lv_pmos w=16u l=0.13u ng=8  ; dummy, half the switch
XMPD2 P2 EN P2 VDD sg13_lv_pmos w=16u l=0.13u ng=8  ; dummy, half the switch

* NMOS STACK
XMNI Y A N2 VSS sg13_lv_nmos w=4u l=0.13u ng=2      ; inverter, small to keep the load light
XMNW N2 EN N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8   ; gate switch, as wide as the starve
XMNS N1 VBN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 ; starve; at 24 um the inner nodes swamp the output and the trim loses its hold
XMND1 N1 ENB N1 VSS sg13_lv_nmos w=8u l=0.13u ng=4  ; dummy, half the switch
XMND2 N2 ENB N2 VSS sg13_lv_nmos w=8u l=0.13u ng=4  ; dummy, half the switch

* RESET
XMRN Y RN VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; rest level low, resets within the pulse at the slow corner
XMRP Y RP VDD VDD sg13_lv_pmos w=0.5u l=0.13u       ; rest level high, the unused one is tied off

* TAP BUFFER
XMTN T Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; tap buffer, the same small load on every cell
XMTP T Y VDD VDD sg13_lv_pmos w=0.45u l=0.13u       ; 1.5 times the NMOS for a mid-rail threshold
CW Y VSS 0.5f                                       ; estimated wire to the next cell and the tap
.ends tdc_cell
