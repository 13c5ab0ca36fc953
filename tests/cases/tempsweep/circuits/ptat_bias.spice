* sizes for the tempsweep tests, MB2 at W/L 32
.subckt ptat_bias VDDA VSSA PBIAS GATE
XMB1 NA GATE VS1 VSSA sg13_lv_nmos w=4u l=1u ng=1
XMB2 PBIAS GATE R VSSA sg13_lv_nmos w=32u l=1u ng=8
.ends ptat_bias
