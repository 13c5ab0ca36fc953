* model_mirror: the bias loop's unit current over temperature, for the model's cell currents

* Only the copy current is saved: the model never sees VPTAT of this sweep.
.include channel_awake.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @n.xdut.xbias.xpa0b.nsg13_lv_pmos[ids]
dc temp -40 150 5
let unit = abs(@n.xdut.xbias.xpa0b.nsg13_lv_pmos[ids])
wrdata model_mirror.txt unit
.endc
.end
