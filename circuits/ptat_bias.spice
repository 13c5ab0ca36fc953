* ptat_bias: self-biased mirror loop with a triode-MOS resistor
.subckt ptat_bias VDDA VSSA PD PDB PBIAS FOLLOW GATE DRIVE

* PMOS mirror, unit 2u/4u
* Long L keeps the copy ratios flat as the drain voltages move over temperature.
XPB PBIAS PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; diode, carries the 8x branch
XPA NA PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1    ; unit into the 1x branch
XPC DRIVE PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1   ; unit into the triode gate diode
XPF1 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1   ; two units for a 0.5 uA follower, so the sink sets it
XPF2 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; second unit of the follower drain

* weak-inversion pair, 1:8
* IC under 0.1 at every corner; the source lifts below keep the gate off VSSA at 150 C.
XMB1 NA GATE VS1 VSSA sg13_lv_nmos w=8u l=1u ng=2 ; 1x pair device, IC under 0.1 at every corner
XMB2 PBIAS GATE R VSSA sg13_lv_nmos w=64u l=1u ng=16  ; 8 times the 1x device, finger for finger

* level shift of the 1x drain
* The follower holds NA one VGS above the pair gate, so MB1 keeps VDS near 0.3 V even
* at 150 C, where its own VGS is only tens of mV. Its output FOLLOW and the pair gate
* GATE are joined outside the block, so the loop can be broken there for a probe.
XMF VF NA FOLLOW VSSA sg13_lv_nmos w=0.7u l=6u ng=1     ; moderate inversion, VGS 0.25 to 0.45 V
XMSF FOLLOW VS1 VSSA VSSA sg13_lv_nmos w=4u l=2u ng=1   ; follower sink, mirrors MS1

* source lifts
* Equal diodes under both pair sources and under the triode gate diode, so every
* source sits at the same voltage and the body effect cancels.
XMS1 VS1 VS1 VSSA VSSA sg13_lv_nmos w=4u l=2u ng=1    ; moderate inversion, lifts the pair off VSSA
XMS2 VS2 VS2 VSSA VSSA sg13_lv_nmos w=4u l=2u ng=1 ; matches XMS1, under the triode resistor
XMS3 VS3 VS3 VSSA VSSA sg13_lv_nmos w=4u l=2u ng=1 ; matches XMS1, under the triode gate diode

* triode resistor and its gate drive
* With K = beta_R / beta_D the drive is Vov = n Ut ln 8 (K + sqrt(K (K - 1))), so the loop
* follows mu Ut^2. K is 2 (Vov about 0.22 V at 27 C). A larger K raised the MD stack past
* the 1.08 V supply at ss and -40 C, and the loop settled in a low-current state.
XMR R DRIVE VS2 VSSA sg13_lv_nmos w=1u l=5u ng=1        ; triode, beta twice that of MD
XMD DRIVE DRIVE VS3 VSSA sg13_lv_nmos w=1u l=10u ng=1     ; strong-inversion diode, Vov about 0.15 V

* loop compensation
XCM PBIAS NA cap_cmim w=8u l=8u                       ; Miller capacitor across the 1x branch, about 0.1 pF

* power-down
XPD PBIAS PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ; pulls the gate line to VDDA, every copy turns off

* wire load estimates
CW_NA NA VSSA 5f
CW_VF VF VSSA 5f
CW_FOLLOW FOLLOW VSSA 3f
CW_GATE GATE VSSA 5f
CW_VS1 VS1 VSSA 3f
CW_VS2 VS2 VSSA 3f
CW_VS3 VS3 VSSA 3f
CW_R R VSSA 3f
CW_DRIVE DRIVE VSSA 3f
CW_PBIAS PBIAS VSSA 20f
.ends ptat_bias
