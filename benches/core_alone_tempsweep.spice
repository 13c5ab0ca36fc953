* core_alone_tempsweep: VPTAT of the channel from -40 to 150 C, the core as drawn, PD low

* The operating point at ss and -40 C failed every stepping method without a shunt.
* 1 pA/V on each node is far below every branch current of the channel.
.option rshunt=1e12

* The signoff configuration of the core lists ptat_core alone, so the other blocks come
* from their schematics here.
.include adc_load.spice
.include circuits/startup.spice
.include circuits/ptat_bias.spice
.include circuits/buffer.spice
.include circuits/comparator.spice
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VPTAT)
dc temp -40 150 5
let vptat = v(VPTAT)
wrdata core_alone_tempsweep.txt vptat
.endc
.end
