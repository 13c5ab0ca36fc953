* small core for the make_core_plain tests
.subckt ptat_core VDDA VSSA PBIAS VPTAT

* cell 1
XMC1 V1 G1 VSSA VSSA sg13_lv_nmos w=12u l=2u ng=2    ; 0.5 uA forward
XMS1 X1 G1 V1 VSSA sg13_lv_nmos w=96u l=2u ng=16
+ m=1
XMD1 X1 X1 V1 VSSA sg13_lv_nmos w=1u l=2u ng=1
CDX1 X1 VSSA 1f ; dummy

* leakage-compensation dummies
XDX2 X2 VSSA X2 VSSA sg13_lv_nmos w=12u l=2u ng=1 m=1            ; dummy
XDV1 V1 VSSA V1 VSSA sg13_lv_nmos w=12u l=2u ng=1 m=19   ; dummy   
CW_V1 V1 VSSA 20f
.ends ptat_core
