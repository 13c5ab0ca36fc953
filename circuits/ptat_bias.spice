* ptat_bias: self-biased mirror loop with triode-MOS resistors and a driven gate line
.subckt ptat_bias VDDA VSSA PD PDB PBIAS FOLLOW GATE DRIVE

* PMOS copies, unit 2u/12u
* XPB, XPA and XPC are built from two series pairs of units in parallel. They carry one
* unit each with the output resistance of a 24 um device, because the loop current
* follows their drain voltages most.
XPB0T PB0 PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; 8x branch copy, compared with MB2 at X
XPB0B X PBIAS PB0 VDDA sg13_lv_pmos w=2u l=12u ng=1    ; lower half of the pair
XPB1T PB1 PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; second pair
XPB1B X PBIAS PB1 VDDA sg13_lv_pmos w=2u l=12u ng=1    ; lower half
XPA0T PA0 PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; 1x branch copy
XPA0B D1 PBIAS PA0 VDDA sg13_lv_pmos w=2u l=12u ng=1   ; lower half
XPA1T PA1 PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; second pair
XPA1B D1 PBIAS PA1 VDDA sg13_lv_pmos w=2u l=12u ng=1   ; lower half
XPC0T PC0 PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; two units into MD, so DRIVE settles fast under the core's lift
XPC0B DRIVE PBIAS PC0 VDDA sg13_lv_pmos w=2u l=12u ng=1 ; lower half
XPC1T PC1 PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; second pair
XPC1B DRIVE PBIAS PC1 VDDA sg13_lv_pmos w=2u l=12u ng=1 ; lower half
XPC2T PC2 PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; third pair
XPC2B DRIVE PBIAS PC2 VDDA sg13_lv_pmos w=2u l=12u ng=1 ; lower half
XPC3T PC3 PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; fourth pair
XPC3B DRIVE PBIAS PC3 VDDA sg13_lv_pmos w=2u l=12u ng=1 ; lower half
XPV VC PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1    ; unit into the cascode gate diode
XPS NSB PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1   ; unit into the follower sink diode
XPF VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 m=3 ; follower drain, more than its two-unit sink

* gate-line driver
* PBIAS carries every copy of the channel, near 16 pF. With a diode on it the loop kept
* a mode of about 15 us, so X integrates the 8x current against XPB and a follower
* drives the line. XCX sits behind XSH, which opens in power-down and keeps X's level
* for the next wake; X itself is pulled down then through the pair.
XMN VDDA X PBIAS VSSA sg13_lv_nmos w=8u l=2u ng=1 m=4  ; four of the first cut's follower, X stays where it was at 8x the current
XMNS PBIAS DRIVE VSSA VSSA sg13_lv_nmos w=0.48u l=20u ng=1 m=8 ; eight copies of MD, 16 units: the line slews after a wake and its pole clears the pair-gate loop
XCX XH VSSA cap_cmim w=25u l=25u                       ; about 0.9 pF, a smaller one cost phase margin cold and 1.5 pF slowed the wake
XSH XH PD X VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1     ; smallest drain, XH drifts about 22 mV in 1 ms of power-down at ff, 1.32 V, 150 C

* 8x drain cascode
XMK2 X VC D2 VSSA sg13_lv_nmos w=32u l=8u ng=2         ; long, so D2 moves 5 mV over the supply range
XMVC VC VC VSSA VSSA sg13_lv_nmos w=0.7u l=12u ng=1    ; MB2 keeps about 5 Ut and XMK2 more at 1.08 V and 150 C

* weak-inversion pair, 1:8 by finger count
XMB1 D1 GATE A VSSA sg13_lv_nmos w=32u l=4u ng=2       ; IC under 0.1, L 4u for half the barrier lowering of L 2u
XMB2 D2 GATE R VSSA sg13_lv_nmos w=256u l=4u ng=16     ; 8 x MB1

* triode resistors and their gate diode, all L 20u like the core's lift
* MD near IC 20 makes the loop current follow mu Ut^2. A wider MD left the 8x branch
* asking for under 1.1 times the 1x current at -40 C, a narrower one starved XPC at
* 150 C and 1.08 V.
XMRA A DRIVE VSSA VSSA sg13_lv_nmos w=1.12u l=20u ng=2 ; lifts MB1's source about 1.8 Ut, so GATE stays above VSSA at ff and 150 C
XMR R DRIVE VSSA VSSA sg13_lv_nmos w=0.56u l=20u ng=1  ; drops about 2 Ut more than MRA at the operating point
XMD DRIVE DRIVE VSSA VSSA sg13_lv_nmos w=0.48u l=20u ng=1 ; gate diode, two units

* follower from the 1x drain to the pair gate
XMF VF D1 FOLLOW VSSA sg13_lv_nmos w=2u l=8u ng=1      ; moderate inversion, MB1 keeps about 5 Ut at ff, 1.08 V and 150 C
XMSF FOLLOW NSB VSSA VSSA sg13_lv_nmos w=16u l=2u ng=2 ; sink, two units for a fast pair gate
XMSD NSB NSB VSSA VSSA sg13_lv_nmos w=8u l=2u ng=1     ; half of XMSF

* compensation
XCM PBIAS D1 cap_cmim w=8u l=8u                        ; about 0.1 pF across the 1x branch
XCD D1 VSSA cap_cmim w=25u l=25u                       ; about 0.9 pF, the dominant pole of the pair-gate loop

* power-down
XPD PBIAS PDB VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1    ; the 0.13u switch leaked into PBIAS at ff and 150 C
XMFH FOLLOW PD VSSA VSSA sg13_lv_nmos w=0.5u l=1u ng=1 ; pair gate low, so MB2 does not drain X as a wake begins

* wire load estimates
CW_X X VSSA 5f
CW_D1 D1 VSSA 5f
CW_DRIVE DRIVE VSSA 3f
CW_PBIAS PBIAS VSSA 20f
.ends ptat_bias
