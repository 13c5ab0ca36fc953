* ADC sampling load for the buffer and channel testbenches

.subckt adc_load VSSA IN SAMPLE RESET CAP

* series resistor
XRin IN SWIN VSSA rppd w=1u l=3.6u ; about 1 kohm at 260 ohm/sq plus heads

* sample switch
XMsample SWIN SAMPLE CAP VSSA sg13_lv_nmos w=4u l=0.13u ng=2 ; a few hundred ohms at 0.7 V overdrive

* sample capacitor
XCsample CAP VSSA cap_cmim w=36.5u l=36.5u ; 2.0 pF at 1.5 fF/um2

* reset switch
XMreset CAP RESET VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; empties 2 pF well inside a reset phase

C_w_swin SWIN VSSA 5f ; wire load estimate

.ends adc_load
