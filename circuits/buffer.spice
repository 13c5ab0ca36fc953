* VPTAT buffer, PMOS-input two-stage Miller OTA used at unity gain

.subckt buffer VDDA VSSA PD PDB PBIAS INP INN OUT

* tail
XMtail TAIL PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 m=2 ; two units, 1 uA

* input pair
XMinp FIRST INP TAIL VDDA sg13_lv_pmos w=8u l=3u ng=2 ; well on VDDA: body effect lifts TAIL at 150 C, and half of 16u keeps the well junctions under the sleep budget
XMinn MIRROR INN TAIL VDDA sg13_lv_pmos w=8u l=3u ng=2 ; matches XMinp

* self-cascoded mirror
XMcascode_in MIRROR MIRROR MID_IN VSSA sg13_lv_nmos w=12u l=1u ng=2 ; W/L 120 times the mirror's, so the pair below sits at a few UT of VDS
XMcascode_out FIRST MIRROR MID_OUT VSSA sg13_lv_nmos w=12u l=1u ng=2 ; matches XMcascode_in
XMmirror_in MID_IN MIRROR VSSA VSSA sg13_lv_nmos w=0.5u l=5u ng=1 ; same density as the second stage, so FIRST matches MIRROR
XMmirror_out MID_OUT MIRROR VSSA VSSA sg13_lv_nmos w=0.5u l=5u ng=1 ; matches XMmirror_in

* second stage
XMdrive OUT FIRST VSSA VSSA sg13_lv_nmos w=0.5u l=5u ng=1 m=6 ; 3 uA, VGS high enough for the mirror stack at ff 150 C
XMsource OUT PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 m=6 ; six units, 3 uA

* compensation
XRzero FIRST ZERO VSSA rppd w=0.5u l=200u ; about 100 kohm, above 1/gm2 at every corner so the zero stays in the left half plane
XCmiller ZERO OUT cap_cmim w=30u l=30u ; 1.35 pF, unity gain near 1 MHz at 150 C

* power-down
XMhold_first FIRST PD PDB VSSA sg13_lv_nmos w=0.15u l=1u ng=1 ; returned to PDB, not VSSA, so it sits at negative VGS and leaks pA into FIRST when active
XMhold_mirror MIRROR PD PDB VSSA sg13_lv_nmos w=0.15u l=1u ng=1 ; as XMhold_first, on the other side of the mirror
XMhold_out OUT PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 ; holds OUT at VSSA in power-down, off in operation

* wire loads
C_w_tail TAIL VSSA 5f ; wire load estimate
C_w_first FIRST VSSA 5f ; wire load estimate
C_w_mirror MIRROR VSSA 5f ; wire load estimate
C_w_mid_in MID_IN VSSA 2f ; wire load estimate
C_w_mid_out MID_OUT VSSA 2f ; wire load estimate
C_w_zero ZERO VSSA 5f ; wire load estimate

.ends buffer
