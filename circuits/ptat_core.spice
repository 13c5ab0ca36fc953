* ptat_core: four stacked Vittoz cells at 8:1 with leakage-compensation dummies
.subckt ptat_core VDDA VSSA PBIAS VPTAT

* Cell k: MC conducts from V(k) to V(k-1), MS is 8 fingers of MC per MC finger and is
* saturated from X(k) to V(k), both on gate G(k). Its step is Ut ln(1 + 8 Ic/Is).
* Currents in core units (0.25 uA at 27 C): Is = 8, 4, 2, 1 and Ic = 15, 7, 3, 1 from
* the bottom, which gives Ut (ln 16 + ln 15 + ln 13 + ln 9), 0.88 mV/K on paper.
* Drain-induced barrier lowering in the saturated devices raises this to about
* 0.91 mV/K, so the ratios were set below the nominal slope.
* MC is sized for its forward current Ic + Is/8, IC about 0.06 at 27 C.
* L is 2u because at 1u the barrier lowering put VPTAT 28 % above 0.93 mV/K times T.
* Every finger is 6u wide so that the 8:1 ratio is a finger count.

* cell 1, bottom
XMC1 V1 G1 VSSA VSSA sg13_lv_nmos w=168u l=2u ng=28   ; 4.0 uA forward
XMS1 X1 G1 V1 VSSA sg13_lv_nmos w=1344u l=2u ng=224   ; 8 x MC1
* cell 2
XMC2 V2 G2 V1 VSSA sg13_lv_nmos w=78u l=2u ng=13      ; 1.9 uA forward
XMS2 X2 G2 V2 VSSA sg13_lv_nmos w=624u l=2u ng=104    ; 8 x MC2
* cell 3
XMC3 V3 G3 V2 VSSA sg13_lv_nmos w=36u l=2u ng=6       ; 0.81 uA forward
XMS3 X3 G3 V3 VSSA sg13_lv_nmos w=288u l=2u ng=48     ; 8 x MC3
* cell 4, top
XMC4 VPTAT G4 V3 VSSA sg13_lv_nmos w=12u l=2u ng=2    ; 0.28 uA forward
XMS4 X4 G4 VPTAT VSSA sg13_lv_nmos w=96u l=2u ng=16   ; 8 x MC4

* level shifts
* A follower from X(k) drives G(k), so MS sits one follower VGS (0.25 to 0.45 V) above
* its own VGS. A plain diode would leave it at tens of mV at 150 C, out of saturation.
XMF1 VF X1 G1 VSSA sg13_lv_nmos w=0.5u l=10u ng=1     ; longer than the others, G1 is the lowest gate at 150 C
XMF2 VF X2 G2 VSSA sg13_lv_nmos w=0.7u l=6u ng=1 ; low density for a VGS of 0.25 to 0.45 V
XMF3 VF X3 G3 VSSA sg13_lv_nmos w=0.7u l=6u ng=1 ; matches XMF2
XMF4 VF X4 G4 VSSA sg13_lv_nmos w=0.7u l=6u ng=1 ; matches XMF2
XMK1 G1 NS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1      ; follower sinks, 0.25 uA, mirror MKD
XMK2 G2 NS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 ; matches XMK1
XMK3 G3 NS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 ; matches XMK1
XMK4 G4 NS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 ; matches XMK1
XMKD NS NS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1      ; moderate inversion, small VDSsat for the low G1

* PMOS copies
XPU1A P1A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU1B X1 PBIAS P1A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P1A P1A VSSA 1f
XPU2A P2A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU2B X1 PBIAS P2A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P2A P2A VSSA 1f
XPU3A P3A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU3B X1 PBIAS P3A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P3A P3A VSSA 1f
XPU4A P4A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU4B X1 PBIAS P4A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P4A P4A VSSA 1f
XPU5A P5A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU5B X1 PBIAS P5A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P5A P5A VSSA 1f
XPU6A P6A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU6B X1 PBIAS P6A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P6A P6A VSSA 1f
XPU7A P7A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU7B X1 PBIAS P7A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P7A P7A VSSA 1f
XPU8A P8A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU8B X1 PBIAS P8A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P8A P8A VSSA 1f
XPU9A P9A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU9B X2 PBIAS P9A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P9A P9A VSSA 1f
XPU10A P10A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU10B X2 PBIAS P10A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P10A P10A VSSA 1f
XPU11A P11A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU11B X2 PBIAS P11A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P11A P11A VSSA 1f
XPU12A P12A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU12B X2 PBIAS P12A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P12A P12A VSSA 1f
XPU13A P13A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU13B X3 PBIAS P13A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P13A P13A VSSA 1f
XPU14A P14A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU14B X3 PBIAS P14A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P14A P14A VSSA 1f
XPU15A P15A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU15B X4 PBIAS P15A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P15A P15A VSSA 1f
XPU16A P16A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, top half of a core unit
XPU16B NS PBIAS P16A VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit, bottom half
CW_P16A P16A VSSA 1f
* A core unit is two mirror units in series (0.25 uA), so every copy keeps the loop's
* W and L and the ratios are device counts.
XPF1 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1   ; follower drains, 1.5 uA against 1 uA of sinks
XPF2 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit
XPF3 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit

* leakage-compensation dummies
* Drain and source on the node, gate and bulk on VSSA, so only junction current flows.
* Each brings two 12u diffusions. They bring the junction width per unit of current on
* every node to about 80 um, that of X1 (MS1 drains, 8 units).
XDX2 X2 VSSA X2 VSSA sg13_lv_nmos w=12u l=2u ng=1 m=1            ; dummy
XDX3 X3 VSSA X3 VSSA sg13_lv_nmos w=12u l=2u ng=1 m=1            ; dummy
XDX4 X4 VSSA X4 VSSA sg13_lv_nmos w=12u l=2u ng=1 m=1            ; dummy
XDV1 V1 VSSA V1 VSSA sg13_lv_nmos w=12u l=2u ng=1 m=19           ; dummy
XDV2 V2 VSSA V2 VSSA sg13_lv_nmos w=12u l=2u ng=1 m=9            ; dummy
XDV3 V3 VSSA V3 VSSA sg13_lv_nmos w=12u l=2u ng=1 m=3            ; dummy
XDV4 VPTAT VSSA VPTAT VSSA sg13_lv_nmos w=12u l=2u ng=1 m=1      ; dummy

* wire load estimates
CW_V1 V1 VSSA 20f
CW_V2 V2 VSSA 15f
CW_V3 V3 VSSA 10f
CW_VPTAT VPTAT VSSA 10f
CW_X1 X1 VSSA 15f
CW_X2 X2 VSSA 10f
CW_X3 X3 VSSA 8f
CW_X4 X4 VSSA 5f
CW_G1 G1 VSSA 15f
CW_G2 G2 VSSA 10f
CW_G3 G3 VSSA 8f
CW_G4 G4 VSSA 5f
CW_VF VF VSSA 5f
CW_NS NS VSSA 5f
.ends ptat_core
