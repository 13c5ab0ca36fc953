* noise: .noise of the awake channel on the ADC's sample capacitor, and a kit rppd resistor against 4kTR

* ngspice's devices are silent in transient and it has no periodic noise analysis, so the
* sampled noise is an estimate from .noise: the density on the sample capacitor from
* 1 kHz, the sampling rate, to 10 GHz, far past the load's corner near 80 MHz. The held
* sample is the capacitor's voltage, and through the load's passive RC the resistor and
* switch give it their kT/C by themselves, so nothing is added. VOUT also carries those
* devices' wideband noise, which the capacitor never holds, so VOUT with kT/C added
* counts the load twice and is printed only for comparison. ngspice refuses .noise under
* KLU, so the deck keeps the default solver.

* The operating point at ss and -40 C failed every stepping method without a shunt.
* 1 pA/V on each node is far below every branch current of the channel.
.option rshunt=1e12

.include adc_load.spice
.include circuits/therm_channel.spice

VDDA VDDA 0 {vdd} ac 1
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

* resistor test structure, the load's rppd at 10 nA, where its 1/f part is far below 4kTR
XRtest RTEST 0 0 rppd w=1u l=3.6u
ITEST 0 RTEST 10n ac 1

* run temperature, read back for kT/C and 4kTR
BTEMP TEMP_C 0 V=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* slope over -40 to 150 C
dc temp -40 150 5
let vptat = v(VPTAT)
wrdata noise_temp.txt vptat

* operating point at the run temperature
op
let temp_c = v(TEMP_C)
let vptat_op = v(VPTAT)
let c_sample = @c.xload.xcsample.c1[capacitance]
let r_test = v(RTEST) / 10n
wrdata noise_op.txt temp_c vptat_op c_sample r_test

* channel noise at VOUT, for comparison
noise v(VOUT) VDDA dec 20 1k 10g
setplot noise1
let density = onoise_spectrum
wrdata noise_vout.txt density

* the sampled noise, at the sample capacitor with the load's own noise
noise v(CAP) VDDA dec 20 1k 10g
setplot noise3
let density = onoise_spectrum
wrdata noise_cap.txt density

* resistor alone
noise v(RTEST) ITEST dec 10 1k 100meg
setplot noise5
let density = onoise_spectrum
wrdata noise_resistor.txt density
.endc

.end
