* startup: core start-up after a 100 us supply ramp, PD held low

.include adc_load.spice
.include circuits/therm_channel.spice

.param ramp_time=100u

* Without a shunt the operating point at ss and -40 C failed every stepping method, and
* the transient op that ngspice fell back on left VPTAT near -40 mV. 1 pA/V on each
* node is far below every branch current of the channel.
.option rshunt=1e12

* supply ramp, full supply for the operating point
VSUPPLY SUPPLY_SRC 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})
RSUPPLY SUPPLY_SRC VDDA 10

* PD tied low, threshold and flag from their sources
RPD PD 0 1k
VVTH VTH_SRC 0 0.3
RVTH VTH_SRC VTH 10k
VFLAG FLAG_SRC 0 0
RFLAG FLAG_SRC FLAG 1k
XDUT VDDA 0 PD VTH FLAG VPTAT VOUT OT_RAW therm_channel

* ADC load, switches off
VSAMPLE SAMPLE_SRC 0 0
RSAMPLE SAMPLE_SRC SAMPLE 1k
VRESET RESET_SRC 0 0
RRESET RESET_SRC RESET 1k
XLOAD 0 VOUT SAMPLE RESET CAP adc_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VPTAT) v(VDDA)

* slope at the corner supply
dc temp -40 150 5
let vptat = v(VPTAT)
wrdata startup_temp.txt vptat

* DC value at full supply
op
let vptat = v(VPTAT)

* ramp and run-on
tran 20n 140u 0 100n
let vptat = v(VPTAT)
let vdda = v(VDDA)
let vptat_dc = 0 * time + op1.vptat
wrdata startup.txt vptat vptat_dc vdda
.endc

.end
