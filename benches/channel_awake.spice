* channel_awake: the channel with PD low and its ADC load, for the model's block runs

* The operating point at ss and -40 C failed every stepping method without a shunt (as in
* tempsweep). 1 pA/V on each node is far below every branch current of the channel.
.option rshunt=1e12

.include adc_load.spice
.include circuits/therm_channel.spice

VDDA VDDA 0 {vdd}
VPD PD_SRC 0 0
RPD PD_SRC PD 1k
VVTH VTH_SRC 0 0.3
RVTH VTH_SRC VTH 10k
VFLAG FLAG_SRC 0 0
RFLAG FLAG_SRC FLAG 1k
XDUT VDDA 0 PD VTH FLAG VPTAT VOUT OT_RAW therm_channel
VSAMPLE SAMPLE 0 0
VRESET RESET 0 0
XLOAD 0 VOUT SAMPLE RESET CAP adc_load
