* The enable switch sits between the inverter device and the starve device, so VBN and VBP
* stay constant on the starve gates and a line's gating draws no charge from the shared bias.
* Every enable edge switches the gates of a whole line's switches, so their width is held to
* what the fine range needs at tt. Switch dummies and twice these widths cost 2 mW at tt and
* gained less than a picosecond at the slow corner.
* The reset also clamps the node between inverter and switch on the side that fires next.
.subckt tdc_cell VDD VSS A Y T EN ENB RN RP VBN VBP

* PMOS STACK
XMPS VDD VBP P1 VDD sg13_lv_pmos w=32u l=0.13u ng=16 ; starve, twice the NMOS for equal rise and fall
XMPW P1 ENB P2 VDD sg13_lv_pmos w=16u l=0.13u ng=8   ; gate switch, half the starve width
XMPI Y A P2 VDD sg13_lv_pmos w=4u l=0.13u ng=2       ; inverter, twice the NMOS; most of the next cell's load

* NMOS STACK
XMNI Y A N2 VSS sg13_lv_nmos w=2u l=0.13u            ; inverter, small to keep the load light
XMNW N2 EN N1 VSS sg13_lv_nmos w=8u l=0.13u ng=4     ; gate switch, half the starve width
XMNS N1 VBN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8  ; starve, 16 um so code 31 nears full drive in the fine range

* RESET
XMRN Y RN VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; rest level low within the 0.35 ns pulse
XMRP Y RP VDD VDD sg13_lv_pmos w=1u l=0.13u          ; rest level high, twice the NMOS; the unused one is tied off

* INNER NODE RESET
* Only the side that fires next is clamped: RP is RSTB on a cell resting high, RN is RST on one
* resting low. The clamps must stay far weaker than the output reset: the first head cell's
* input is tied high, so its clamp fights the reset through a conducting inverter device.
XMKN RPX RP VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; RST on a cell resting high
XMKP RPX RP VDD VDD sg13_lv_pmos w=0.45u l=0.13u     ; 1.5 times the NMOS
XMCN N2 RPX VSS VSS sg13_lv_nmos w=0.15u l=0.3u      ; clamp, a sixth of the output reset
XMLN RNX RN VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; RSTB on a cell resting low
XMLP RNX RN VDD VDD sg13_lv_pmos w=0.45u l=0.13u     ; 1.5 times the NMOS
XMCP P2 RNX VDD VDD sg13_lv_pmos w=0.3u l=0.3u       ; clamp, twice the NMOS

* TAP BUFFER
XMTN T Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; tap buffer, the same small load on every cell
XMTP T Y VDD VDD sg13_lv_pmos w=0.45u l=0.13u        ; 1.5 times the NMOS for a mid-rail threshold
CW Y VSS 0.5f                                        ; estimated wire to the next cell and the tap
.ends tdc_cell

* The line's enable pair, shared by the stages, the back end and the hold bench.
.subckt tdc_enable VDD VSS RUN EN ENB
XRUNB RUN4 RUN VDD VSS sg13g2_buf_4                  ; tapers up to the x16 drivers
XEN EN RUN4 VDD VSS sg13g2_buf_16                    ; 15 NMOS switch gates, about 0.25 pF
XENB ENB RUN4 VDD VSS sg13g2_inv_16                  ; 15 PMOS switch gates, twice the NMOS width
.ends tdc_enable
