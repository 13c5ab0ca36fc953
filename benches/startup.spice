* startup: core start-up after a 100 us supply ramp, PD held low

.include adc_load.spice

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

* channel leaves, wired as in therm_channel except for an ammeter in the kick's path
* The kick runs from PBIAS into DRIVE. Whatever it takes from PBIAS the gate-line driver
* replaces, so the current into DRIVE is the one that moves the loop.
XPDB PDB PD VDDA 0 sg13g2_inv_1
XSTART VDDA 0 PD PDB PBIAS KICK DRIVE_KICK startup
VKICK DRIVE_KICK DRIVE 0
XBIAS VDDA 0 PD PDB PBIAS KICK KICK DRIVE ptat_bias
XCORE VDDA 0 PBIAS DRIVE VPTAT G1 G2 G3 G4 G1 G2 G3 G4 ptat_core
XBUF VDDA 0 PD PDB PBIAS VPTAT VOUT VOUT buffer
XCOMP VDDA 0 PD PDB PBIAS VPTAT VTH FLAG OT_RAW comparator
CW_PDB PDB 0 10f
CW_PBIAS PBIAS 0 30f
CW_KICK KICK 0 5f
CW_DRIVE DRIVE 0 5f
CW_VPTAT VPTAT 0 20f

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
save v(VPTAT) v(VDDA) i(VKICK) @n.xbias.xmb2.nsg13_lv_nmos[ids]

* slope at the corner supply
dc temp -40 150 5
let vptat = v(VPTAT)
wrdata startup_temp.txt vptat

* DC value at full supply, with the kick and the loop current
op
let vptat = v(VPTAT)
let i_kick = i(VKICK)
let i_loop = @n.xbias.xmb2.nsg13_lv_nmos[ids]

* ramp and run-on
tran 20n 140u 0 100n
let vptat = v(VPTAT)
let vdda = v(VDDA)
let vptat_dc = 0 * time + op1.vptat
wrdata startup.txt vptat vptat_dc vdda

* kick against loop current at the operating point (point 0) and at the end of the run-on (point 1)
let kick_end = i(VKICK)
let loop_end = @n.xbias.xmb2.nsg13_lv_nmos[ids]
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
wrdata startup_kick.txt i_kick i_loop
.endc

.end
