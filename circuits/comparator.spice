* comparator: PMOS-input continuous-time comparator with FLAG-selected trip point

.subckt comparator VDDA VSSA PD PDB PBIAS INP INN FLAG OUT
* PDB is unused. The clamps and both NOR gates take PD, and the current sources turn off through PBIAS.

* tail, steered by FLAG
* The whole tail enters the source of the INP device while FLAG is low and of the INN
* device while it is high, and the two sources are joined by XR1 and XR2. At the trip
* point both devices carry half the tail, so the sources differ by 0.25 uA x 3.46 kohm.
* With the bulk at VDDA the gates then differ by n (about 1.2) times that, 1 mV. The
* shift does not depend on gm and moves only with n and the resistor over temperature,
* but it scales with the PBIAS current (0.7 mV at 0.35 uA, 1.4 mV at 0.7 uA).
XMtail tail PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; unit copy, 0.5 uA
XMswp src_p FLAG tail VDDA sg13_lv_pmos w=1u l=0.5u ng=1 ; on while FLAG is low
XMswn src_n flag_b tail VDDA sg13_lv_pmos w=1u l=0.5u ng=1 ; on while FLAG is high
XR1 src_p mid VSSA rppd w=1u l=6.5u ; 1.73 kohm
XR2 mid src_n VSSA rppd w=1u l=6.5u ; matches XR1

* input pair, bulk at VDDA for more VSG when hot
XM1 load_p INP src_p VDDA sg13_lv_pmos w=10u l=2u ng=2 ; weak inversion, VSG 0.29 to 0.45 V leaves the tail 0.2 V at 1.08 V
XM2 load_n INN src_n VDDA sg13_lv_pmos w=10u l=2u ng=2 ; matches XM1

* mirror load, INP side is the diode
XM3 load_p load_p VSSA VSSA sg13_lv_nmos w=0.5u l=10u ng=1 ; moderate inversion, so XM4 stays saturated at 150 C
XM4 load_n load_p VSSA VSSA sg13_lv_nmos w=0.5u l=10u ng=1 ; matches XM3

* second stage
XM5 gain load_n VSSA VSSA sg13_lv_nmos w=1u l=10u ng=1 ; twice XM3 for twice the current, so no systematic offset
XM6 gain PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; unit copy, 0.5 uA

* power-down clamps
* The clamps on load_p and load_n are matched because their leakage in normal operation
* (about 10 nA at ff and 150 C) would otherwise shift the trip point.
XM7 load_p PD VSSA VSSA sg13_lv_nmos w=0.15u l=4u ng=1 ; long to keep leakage low
XM8 load_n PD VSSA VSSA sg13_lv_nmos w=0.15u l=4u ng=1 ; matches XM7
XM9 gain PD VSSA VSSA sg13_lv_nmos w=0.15u l=10u ng=1 ; long, its leakage when hot would starve XM5

* output NOR, low in power-down
XM10 out_mid PD VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 ; logic sizes, the NOR only drives OT_RAW
XM11 OUT gain out_mid VDDA sg13_lv_pmos w=1u l=0.5u ng=1 ; in series with XM10
XM12 OUT gain VSSA VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 ; logic size
XM13 OUT PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 ; pulls OUT low in power-down

* flag_b as NOR of FLAG and PD, so the supply path in power-down ends in an off PMOS
XM14 flag_mid PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ; minimum logic, drives only the two steering gates
XM15 flag_b FLAG flag_mid VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ; in series with XM14
XM16 flag_b FLAG VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 ; weak pull-down, long for low leakage when hot
XM17 flag_b PD VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 ; matches XM16

C_w_tail tail VSSA 5f ; wire load estimate
C_w_src_p src_p VSSA 5f ; wire load estimate
C_w_src_n src_n VSSA 5f ; wire load estimate
C_w_mid mid VSSA 2f ; wire load estimate
C_w_load_p load_p VSSA 5f ; wire load estimate
C_w_load_n load_n VSSA 5f ; wire load estimate
C_w_gain gain VSSA 5f ; wire load estimate
C_w_out_mid out_mid VSSA 2f ; wire load estimate
C_w_flag_b flag_b VSSA 3f ; wire load estimate
C_w_flag_mid flag_mid VSSA 2f ; wire load estimate

.ends comparator
