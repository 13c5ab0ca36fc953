* line: VPTAT of the channel against the supply from 1.08 to 1.32 V, PD low

* The operating point at ss and -40 C failed every stepping method without a shunt.
* 1 pA/V on each node is far below every branch current of the channel.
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

* ADC load, sample switch on
VSAMPLE SAMPLE_SRC 0 {vdd}
RSAMPLE SAMPLE_SRC SAMPLE 1k
VRESET RESET_SRC 0 0
RRESET RESET_SRC RESET 1k
XLOAD 0 VOUT SAMPLE RESET CAP adc_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VPTAT) @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]

* supply sweep at the run temperature
dc VDDA 1.08 1.32 0.01
let vptat = v(VPTAT)
let i_loop = @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]
wrdata line.txt vptat i_loop

* slope at the corner supply
dc temp -40 150 5
let vptat = v(VPTAT)
wrdata line_temp.txt vptat
.endc

.end
