* first_wake: the first wake after power-on, with the bias loop's held X capacitor empty

.include adc_load.spice
.include circuits/therm_channel.spice

* Every later wake finds XCX at the level of the last conversion (cycle). After power-on
* in power-down it holds whatever the supply ramp left, taken here as 0 V, the level
* from which the loop climbs furthest. PD is low for the DC analyses (dc value) and high
* from the transient's operating point until the release.
.param release=4u
.ic v(xdut.xbias.xh)=0

* The operating points at ss and -40 C need the shunt, as in the other channel decks.
* 1 pA/V on each node is far below every branch current of the channel.
.option rshunt=1e12

VDDA VDDA 0 {vdd}
VPD PD_SRC 0 dc 0 pwl(0 {vdd} {release} {vdd} {release + 20n} 0)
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
wrdata first_wake_temp.txt vptat

* DC value, PD low
op
let vptat = v(VPTAT)
let i_kick = @n.xdut.xstart.xnk.nsg13_lv_nmos[ids]
let i_loop = @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]

* release and run-on
tran 10n 64u 0 50n
let vptat = v(VPTAT)
let vptat_dc = 0 * time + op1.vptat
wrdata first_wake.txt vptat vptat_dc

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
wrdata first_wake_kick.txt i_kick i_loop
.endc

.end
