* tempsweep: VPTAT of the channel from -40 to 150 C, PD low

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
VSAMPLE SAMPLE 0 0
VRESET RESET 0 0
XLOAD 0 VOUT SAMPLE RESET CAP adc_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VPTAT) v(xdut.xcore.l) v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.xcore.v3)
+ v(xdut.xcore.y1) v(xdut.xcore.y2) v(xdut.xcore.y3) v(xdut.xcore.y4)
+ v(xdut.xbias.d1) v(xdut.xbias.a) v(xdut.xbias.d2) v(xdut.xbias.r)
+ @n.xdut.xbias.xpa0b.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]
dc temp -40 150 5

* pair drain-source voltages and drain currents
let vptat = v(VPTAT)
let vds_ms1 = v(xdut.xcore.y1) - v(xdut.xcore.v1)
let vds_ms2 = v(xdut.xcore.y2) - v(xdut.xcore.v2)
let vds_ms3 = v(xdut.xcore.y3) - v(xdut.xcore.v3)
let vds_ms4 = v(xdut.xcore.y4) - v(VPTAT)
let vds_mc1 = v(xdut.xcore.v1) - v(xdut.xcore.l)
let vds_mc2 = v(xdut.xcore.v2) - v(xdut.xcore.v1)
let vds_mc3 = v(xdut.xcore.v3) - v(xdut.xcore.v2)
let vds_mc4 = v(VPTAT) - v(xdut.xcore.v3)
let vds_mb1 = v(xdut.xbias.d1) - v(xdut.xbias.a)
let vds_mb2 = v(xdut.xbias.d2) - v(xdut.xbias.r)
* The drawn core's devices are numbered afresh by its extraction, so the pair currents are
* the cells' unit counts times a core unit. A core unit is one series pair of loop units,
* as XPA0T and XPA0B in the bias loop.
let id_unit = abs(@n.xdut.xbias.xpa0b.nsg13_lv_pmos[ids])
let id_mc1 = 15 * id_unit
let id_ms1 = 8 * id_unit
let id_mc2 = 7 * id_unit
let id_ms2 = 4 * id_unit
let id_mc3 = 3 * id_unit
let id_ms3 = 2 * id_unit
let id_mc4 = id_unit
let id_ms4 = id_unit
let id_mb1 = @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]
let id_mb2 = @n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]
wrdata tempsweep.txt vptat vds_ms1 vds_ms2 vds_ms3 vds_ms4 vds_mc1 vds_mc2 vds_mc3 vds_mc4
+ vds_mb1 vds_mb2 id_mc1 id_ms1 id_mc2 id_ms2 id_mc3 id_ms3 id_mc4 id_ms4 id_mb1 id_mb2
.endc
.end
