* ptat_core: four stacked Vittoz cells at 8:1 with held drain voltages, on a triode lift
.subckt ptat_core VDDA VSSA PBIAS DRIVE VPTAT F1 F2 F3 F4 G1 G2 G3 G4

* Cell k: MC conducts from V(k) to V(k-1), MS is 8 fingers of MC per MC finger and is
* saturated from Y(k) to V(k), both on gate G(k). Its step is Ut ln(1 + 8 Ic/Is).
* Currents in core units: Is = 8, 4, 2, 1 and Ic = 15, 7, 3, 1 from the bottom.
* A core unit is two loop units in series, about 0.17 uA at 27 C.
* Each follower output F(k) reaches its gate line G(k) through the channel's wiring, so
* each cell's local loop can be broken there for a probe.

* lift
* At ff and 150 C an lv nMOS at IC 0.1 needs VGS below zero, so with MC1's source on
* VSSA no sink could hold G1. The lift tracks the loop's triode resistor and adds about
* 0.8 Ut, proportional to T, under the stack.
XML L DRIVE VSSA VSSA sg13_lv_nmos w=24u l=20u ng=8

* MS drains
* Barrier lowering turns a drain voltage that falls with temperature into a bow of
* about 1 mV per cell, so each MS drain sits on a cascode MSC that holds Y(k) - V(k)
* between 5 and 9 Ut, rising with T. In cells 2 to 4 the cascode gate B(k) comes from
* a wide follower off Z(k) and the gate G(k) from a long one. In cell 1 that would let
* Y1 fall with G1 when hot, so B1 is a PMOS follower of V1 instead.

* cell 1
XMC1 V1 G1 L VSSA sg13_lv_nmos w=100.8u l=2u ng=28 ; IC under 0.1 at every corner, so G1 stays above VSSA
XMS1 Y1 G1 V1 VSSA sg13_lv_nmos w=806.4u l=2u ng=224 ; 8 x MC1
XMSC1 Z1 B1 Y1 VSSA sg13_lv_nmos w=42u l=2u ng=28 ; about a twentieth of MS1
XMF1 VF Z1 F1 VSSA sg13_lv_nmos w=0.4u l=40u ng=1 ; strong inversion, keeps Z1 up at ff and 150 C
XMPB1 VSSA V1 B1 B1 sg13_lv_pmos w=1.5u l=4u ng=1 ; own well, VSG sets Y1 - V1 with MSC1's VGS
XMK1 F1 NS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 ; one core unit, mirrors MKD
XCM1 Z1 G1 cap_cmim w=14u l=14u ; 0.3 pF, splits the poles of Z1 and G1

* cell 2
XMC2 V2 G2 V1 VSSA sg13_lv_nmos w=78u l=2u ng=13 ; IC under 0.07
XMS2 Y2 G2 V2 VSSA sg13_lv_nmos w=624u l=2u ng=104 ; 8 x MC2
XMSC2 Z2 B2 Y2 VSSA sg13_lv_nmos w=39u l=2u ng=26 ; a sixteenth of MS2
XMF2 VF Z2 F2 VSSA sg13_lv_nmos w=0.4u l=20u ng=1 ; strong inversion, keeps Z2 up at ff and 150 C
XMFB2 VF Z2 B2 VSSA sg13_lv_nmos w=12u l=1u ng=1 ; weak inversion
XMK2 F2 NS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 ; matches XMK1
XMKB2 B2 NSB VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 ; quarter of a core unit, mirrors MKBD
XCM2 Z2 G2 cap_cmim w=14u l=14u ; 0.3 pF, splits the poles of Z2 and G2

* cell 3
XMC3 V3 G3 V2 VSSA sg13_lv_nmos w=36u l=2u ng=6 ; IC under 0.07
XMS3 Y3 G3 V3 VSSA sg13_lv_nmos w=288u l=2u ng=48 ; 8 x MC3
XMSC3 Z3 B3 Y3 VSSA sg13_lv_nmos w=18u l=2u ng=12 ; a sixteenth of MS3
XMF3 VF Z3 F3 VSSA sg13_lv_nmos w=0.4u l=20u ng=1 ; matches XMF2
XMFB3 VF Z3 B3 VSSA sg13_lv_nmos w=12u l=1u ng=1 ; matches XMFB2
XMK3 F3 NS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 ; matches XMK1
XMKB3 B3 NSB VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 ; matches XMKB2
XCM3 Z3 G3 cap_cmim w=14u l=14u ; 0.3 pF, splits the poles of Z3 and G3

* cell 4
XMC4 VPTAT G4 V3 VSSA sg13_lv_nmos w=12u l=2u ng=2 ; IC under 0.07
XMS4 Y4 G4 VPTAT VSSA sg13_lv_nmos w=96u l=2u ng=16 ; 8 x MC4
XMSC4 Z4 B4 Y4 VSSA sg13_lv_nmos w=24u l=2u ng=16 ; a quarter of MS4, lower VGS for the top cell's headroom
XMF4 VF Z4 F4 VSSA sg13_lv_nmos w=0.6u l=16u ng=1 ; shorter, Z4 must stay under 0.78 V at ss, 1.08 V, -40 C
XMFB4 VF Z4 B4 VSSA sg13_lv_nmos w=12u l=1u ng=1 ; matches XMFB2
XMK4 F4 NS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 ; matches XMK1
XMKB4 B4 NSB VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 ; matches XMKB2
XCM4 Z4 G4 cap_cmim w=14u l=14u ; 0.3 pF, splits the poles of Z4 and G4

* sink references
XMKD NS NS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1      ; one core unit, moderate inversion
XMKBD NSB NSB VSSA VSSA sg13_lv_nmos w=2u l=0.5u ng=1  ; four times MKB, so each B follower runs on a quarter unit

* PMOS copies
* Every copy is a loop unit, so the ratios are device counts. The follower drains take
* eight units against about five of sinks, because with four the sweep found a state
* with the followers starved.
XPU1A P1A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; top half of a core unit
XPU1B Z1 PBIAS P1A VDDA sg13_lv_pmos w=2u l=12u ng=1 ; bottom half
XPU2A P2A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU2B Z1 PBIAS P2A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU3A P3A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU3B Z1 PBIAS P3A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU4A P4A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU4B Z1 PBIAS P4A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU5A P5A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU5B Z1 PBIAS P5A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU6A P6A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU6B Z1 PBIAS P6A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU7A P7A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU7B Z1 PBIAS P7A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU8A P8A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU8B Z1 PBIAS P8A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU9A P9A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU9B Z2 PBIAS P9A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU10A P10A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU10B Z2 PBIAS P10A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU11A P11A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU11B Z2 PBIAS P11A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU12A P12A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU12B Z2 PBIAS P12A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU13A P13A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU13B Z3 PBIAS P13A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU14A P14A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU14B Z3 PBIAS P14A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU15A P15A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU15B Z4 PBIAS P15A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU16A P16A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU16B NS PBIAS P16A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU17A P17A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU17B NSB PBIAS P17A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU18A P18A PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPU18B B1 PBIAS P18A VDDA sg13_lv_pmos w=2u l=12u ng=1
XPF1 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; follower drains
XPF2 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPF3 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPF4 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPF5 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPF6 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPF7 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1
XPF8 VF PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1

.ends ptat_core
