* sleep_wake: a wake after 1 ms of power-down, the sleep of a 1 kHz sampling rate

.include adc_load.spice
.include circuits/therm_channel.spice

* The cycle bench sleeps for 3 and 14 us between its wakes. After 1 ms the held X level
* has drifted by its leakage, and DRIVE and D1 have gone down with the gate leakage of
* the devices on them. PD is low for the DC analyses (dc value) and for the transient's
* operating point, then high from 0.1 us until the release.
.param release=1000u

* The operating points at ss and -40 C need the shunt, as in the other channel decks.
* 1 pA/V on each node is far below every branch current of the channel.
.option rshunt=1e12

VDDA VDDA 0 {vdd}
VPD PD_SRC 0 dc 0 pwl(0 0 0.1u 0 0.12u {vdd} {release} {vdd} {release + 20n} 0)
RPD PD_SRC PD 1k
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
save v(VPTAT) v(xdut.xbias.xh) v(xdut.kick) @n.xdut.xstart.xnk.nsg13_lv_nmos[ids] @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]

* slope at the corner supply
dc temp -40 150 5
let vptat = v(VPTAT)
wrdata sleep_wake_temp.txt vptat

* DC value, PD low
op
let vptat = v(VPTAT)
let i_kick = @n.xdut.xstart.xnk.nsg13_lv_nmos[ids]
let i_loop = @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]

* release and run-on
tran 10n 1060u 0 50n
let vptat = v(VPTAT)
let vptat_dc = 0 * time + op1.vptat
wrdata sleep_wake.txt vptat vptat_dc

* kick against loop current at the operating point and at the end of the run-on
let kick_end = @n.xdut.xstart.xnk.nsg13_lv_nmos[ids]
let loop_end = @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]
let last = length(kick_end) - 1
let kick_last = kick_end[last]
let loop_last = loop_end[last]
setplot new
let point = vector(2)
setscale point
let i_kick = vector(2)
let i_loop = vector(2)
let i_kick[0] = op1.i_kick
let i_loop[0] = op1.i_loop
let i_kick[1] = tran1.kick_last
let i_loop[1] = tran1.loop_last
wrdata sleep_wake_kick.txt i_kick i_loop
.endc

.end
