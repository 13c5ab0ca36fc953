* cycle_dc: VPTAT of the channel from -40 to 150 C with PD low, for the cycle bench's own slope

* tools/cycle_bench.py runs this deck in its own ngspice process ahead of benches/cycle_tran.spice,
* fits the slope and converts the transient's volts to C with it. The channel and the ADC load
* are those of the transient; the controller is left out and PD is held low.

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
CVTH VTH 0 1p
VFLAG FLAG_SRC 0 0
RFLAG FLAG_SRC OT_FLAG 1k
XDUT VDDA 0 PD VTH OT_FLAG VPTAT VOUT OT_RAW therm_channel
VSAMPLE SAMPLE 0 0
VRESET RESET 0 0
XLOAD 0 VOUT SAMPLE RESET CAP adc_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vptat)
dc temp -40 150 5
let vptat = v(vptat)
wrdata cycle_dc.txt vptat
.endc
.end
