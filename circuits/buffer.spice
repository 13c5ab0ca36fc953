* VPTAT buffer, PMOS-input two-stage Miller OTA used at unity gain

.subckt buffer VDDA VSSA PD PDB PBIAS INP INN OUT

* tail
XMtail TAIL PBF VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 m=5 ; five units, 2.5 uA, so the slew and the unity-gain frequency keep up with the larger XCmiller

* input pair
XMinp FIRST INP TAIL VDDA sg13_lv_pmos w=16u l=3u ng=4 ; twice the first cut's width, so at 1.25 uA the pair's VSG still leaves the tail saturated at ss, 1.08 V and 150 C; well on VDDA, where body effect lifts TAIL at 150 C
XMinn MIRROR INN TAIL VDDA sg13_lv_pmos w=16u l=3u ng=4 ; matches XMinp

* self-cascoded mirror
XMcascode_in MIRROR MIRROR MID_IN VSSA sg13_lv_nmos w=30u l=1u ng=5 ; W/L 120 times the stack's, so the stack below sits at a few UT of VDS, 2.5 times the first cut's for the 2.5 uA tail
XMcascode_out FIRST MIRROR MID_OUT VSSA sg13_lv_nmos w=30u l=1u ng=5 ; matches XMcascode_in
XMmirror_in1 MID_IN MIRROR STACK_IN1 VSSA sg13_lv_nmos w=5u l=5u ng=10 ; ten fingers of the drive's 0.5u/5u unit, so at 1.25 uA a side FIRST still matches MIRROR
XMmirror_in2 STACK_IN1 MIRROR STACK_IN2 VSSA sg13_lv_nmos w=5u l=5u ng=10 ; four in series keep the unit's W/L, and 40 separate draws cut the width and threshold spread that set the drift
XMmirror_in3 STACK_IN2 MIRROR STACK_IN3 VSSA sg13_lv_nmos w=5u l=5u ng=10 ; as XMmirror_in2
XMmirror_in4 STACK_IN3 MIRROR VSSA VSSA sg13_lv_nmos w=5u l=5u ng=10 ; as XMmirror_in2
XMmirror_out1 MID_OUT MIRROR STACK_OUT1 VSSA sg13_lv_nmos w=5u l=5u ng=10 ; matches XMmirror_in1
XMmirror_out2 STACK_OUT1 MIRROR STACK_OUT2 VSSA sg13_lv_nmos w=5u l=5u ng=10 ; matches XMmirror_in2
XMmirror_out3 STACK_OUT2 MIRROR STACK_OUT3 VSSA sg13_lv_nmos w=5u l=5u ng=10 ; matches XMmirror_in3
XMmirror_out4 STACK_OUT3 MIRROR VSSA VSSA sg13_lv_nmos w=5u l=5u ng=10 ; matches XMmirror_in4

* second stage
XMdrive_cascode OUT FIRST MID_DRIVE VSSA sg13_lv_nmos w=13u l=1u ng=2 m=2 ; holds the drive near the stack's VDS, sized so the offset without mismatch stays centered over the corners
XMdrive MID_DRIVE FIRST VSSA VSSA sg13_lv_nmos w=0.5u l=5u ng=1 m=6 ; 3 uA, VGS high enough for the mirror stack at ff 150 C
XMsource OUT PBF VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 m=6 ; six units, 3 uA

* compensation
XRzero FIRST ZERO VSSA rppd w=0.5u l=124u ; about 62 kohm, above 1/gm2 at every corner, for a zero near 330 kHz on XCmiller. Lower values lost phase and raised the noise
XCmiller ZERO OUT cap_cmim w=72u l=72u ; 7.8 pF, 5184 um2, 5.8 times the first cut's to lower the first stage's share of the sampled noise. More left the sample kick unsettled at ss and 150 C
XCout OUT VSSA cap_cmim w=36.5u l=36.5u ; 2 pF, 1332 um2, as large as the sample capacitor, so the second stage's noise spreads over twice the capacitance and the sample kick is halved. 4 pF cost phase and left the kick unsettled

* bias filter
* The tail and the second stage see PBIAS through a low-pass of about 2 us, because the bias
* loop's noise on PBIAS otherwise reaches OUT through XMsource above the loop's bandwidth.
XRbias PBIAS PBF VSSA rppd w=0.5u l=600u ; about 310 kohm
XMbias_cap VDDA PBF VDDA VDDA sg13_lv_pmos w=20u l=20u ng=1 ; gate capacitor to VDDA, inverted at every corner because PBF sits a unit's VSG below VDDA

* power-down
XMhold_first FIRST PD PDB VSSA sg13_lv_nmos w=0.15u l=1u ng=1 ; returned to PDB, not VSSA, so it sits at negative VGS and leaks pA into FIRST when active
XMhold_mirror MIRROR PD PDB VSSA sg13_lv_nmos w=0.15u l=1u ng=1 ; as XMhold_first, on the other side of the mirror
XMhold_out OUT PD PDB VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 ; returned to PDB like XMhold_first, because at VGS 0 it drew 32 nA from OUT at ff 150 C and the drive's shortfall showed as offset

* wire loads
C_w_tail TAIL VSSA 5f ; wire load estimate
C_w_first FIRST VSSA 5f ; wire load estimate
C_w_mirror MIRROR VSSA 5f ; wire load estimate
C_w_mid_in MID_IN VSSA 2f ; wire load estimate
C_w_mid_out MID_OUT VSSA 2f ; wire load estimate
C_w_mid_drive MID_DRIVE VSSA 2f ; wire load estimate
C_w_zero ZERO VSSA 5f ; wire load estimate
C_w_pbf PBF VSSA 5f ; wire load estimate

.ends buffer
