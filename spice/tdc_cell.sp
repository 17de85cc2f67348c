* The enable switch sits between the inverter device and the starve device, so VBN and VBP
* stay constant on the starve gates and a line's gating draws no charge from the shared bias.
* Each switch's channel charge is returned by two half-width dummies on its own nodes. Without
* them an enable leaves the inner nodes and the resting output off their levels, and they
* recover only through the starve current (nanoseconds in coarse). The dummies follow the
* switch through a local inverter, so the switch always moves first: a dummy that let go first
* would pull its node past the rail, where the starve device refills it and the balance is lost.
* The reset also clamps the node between inverter and switch on the side that fires next.
.subckt tdc_cell VDD VSS A Y T EN ENB RN RP VBN VBP

* PMOS STACK
XMPS VDD VBP P1 VDD sg13_lv_pmos w=32u l=0.13u ng=16 ; starve, twice the NMOS for equal rise and fall
XMPW P1 ENB P2 VDD sg13_lv_pmos w=32u l=0.13u ng=16 ; gate switch, as wide as the starve for speed
XMPI Y A P2 VDD sg13_lv_pmos w=8u l=0.13u ng=4      ; inverter, twice the NMOS; most of the next cell's load
XMPD1 P1 END P1 VDD sg13_lv_pmos w=16u l=0.13u ng=8 ; dummy, half the switch
XMPD2 P2 END P2 VDD sg13_lv_pmos w=16u l=0.13u ng=8 ; dummy, half the switch

* NMOS STACK
XMNI Y A N2 VSS sg13_lv_nmos w=4u l=0.13u ng=2      ; inverter, small to keep the load light
XMNW N2 EN N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8   ; gate switch, as wide as the starve
XMNS N1 VBN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 ; starve; at 24 um the inner nodes swamp the output and the trim loses its hold
XMND1 N1 ENBD N1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; dummy, half the switch
XMND2 N2 ENBD N2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; dummy, half the switch

* DUMMY DRIVE
XMDN ENBD EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; follows EN, one gate delay is enough
XMDP ENBD EN VDD VDD sg13_lv_pmos w=1u l=0.13u       ; twice the NMOS
XMEN END ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; follows ENB
XMEP END ENB VDD VDD sg13_lv_pmos w=1u l=0.13u       ; twice the NMOS

* RESET
XMRN Y RN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2   ; rest level low; also charges the inner nodes behind a conducting inverter
XMRP Y RP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2   ; rest level high, twice the NMOS; the unused one is tied off

* INNER NODE RESET
* Only the side that fires next is clamped: RP is RSTB on a cell resting high, RN is RST on one
* resting low. The clamps must stay far weaker than the output reset: the first head cell's
* input is tied high, so its clamp fights the reset through a conducting inverter device, and
* at a third of the reset's strength the fight held the whole line off its rest levels.
XMKN RPX RP VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; RST on a cell resting high
XMKP RPX RP VDD VDD sg13_lv_pmos w=0.45u l=0.13u     ; 1.5 times the NMOS
XMCN N2 RPX VSS VSS sg13_lv_nmos w=0.15u l=0.3u     ; clamp, far weaker than the output reset
XMLN RNX RN VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; RSTB on a cell resting low
XMLP RNX RN VDD VDD sg13_lv_pmos w=0.45u l=0.13u     ; 1.5 times the NMOS
XMCP P2 RNX VDD VDD sg13_lv_pmos w=0.3u l=0.3u      ; clamp, twice the NMOS

* TAP BUFFER
XMTN T Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; tap buffer, the same small load on every cell
XMTP T Y VDD VDD sg13_lv_pmos w=0.45u l=0.13u       ; 1.5 times the NMOS for a mid-rail threshold
CW Y VSS 0.5f                                       ; estimated wire to the next cell and the tap
.ends tdc_cell
