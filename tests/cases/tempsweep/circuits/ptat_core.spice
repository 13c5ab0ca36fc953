* sizes for the tempsweep tests, W/L 10 except MS1 at 80
.subckt ptat_core VDDA VSSA PBIAS VPTAT
XMC1 V1 G1 VSSA VSSA sg13_lv_nmos w=10u l=1u ng=1
XMS1 X1 G1 V1 VSSA sg13_lv_nmos w=80u l=1u ng=8
XMC2 V2 G2 V1 VSSA sg13_lv_nmos w=10u l=1u ng=1
XMS2 X2 G2 V2 VSSA sg13_lv_nmos w=10u l=1u ng=1
XMC3 V3 G3 V2 VSSA sg13_lv_nmos w=10u l=1u ng=1
XMS3 X3 G3 V3 VSSA sg13_lv_nmos w=10u l=1u ng=1
XMC4 VPTAT G4 V3 VSSA sg13_lv_nmos w=10u l=1u ng=1
XMS4 X4 G4 VPTAT VSSA sg13_lv_nmos w=10u l=1u ng=1
.ends ptat_core
