* loop_alone: the bias loop without its start-up, pair gate forced, 8x current against 1x current

* The gate line PBIAS is driven by a follower from the 8x drain X, so a forced PBIAS would
* leave X at a rail. The bench breaks the loop at the pair gate instead: the follower keeps
* its sink and FOLLOW only drives a wire load, and the X node sets PBIAS so that every copy
* carries the 8x current. Below the operating point the 1x drain then rises to VDDA, so
* MB1 carries what it asks for at that gate.

VDDA VDDA 0 {vdd}
VPD PD_SRC 0 0
RPD PD_SRC PD 1k
VPDB PDB_SRC 0 {vdd}
RPDB PDB_SRC PDB 1k
XBIAS VDDA 0 PD PDB PBIAS FOLLOW GATE DRIVE ptat_bias
CW_FOLLOW FOLLOW 0 5f
CW_PBIAS PBIAS 0 30f

* pair gate, swept
VGATE GATE_SRC 0 0.2
RGATE GATE_SRC GATE 1k

* Without a kick the loop also has a DC solution with every copy off. 10 Mohm on PBIAS
* keeps the sweep on the running branch. XMN supplies that current from VDDA, so no copy
* and no pair device carries it.
RSTART PBIAS 0 10meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDDA) v(DRIVE) v(xbias.d1) @n.xbias.xmb1.nsg13_lv_nmos[ids] @n.xbias.xmb2.nsg13_lv_nmos[ids]

* from above the operating point down to leakage currents
dc VGATE 0.45 -0.6 -1m
let i_1x = @n.xbias.xmb1.nsg13_lv_nmos[ids]
let i_8x = @n.xbias.xmb2.nsg13_lv_nmos[ids]
let vdda = v(VDDA)
let drive = v(DRIVE)
let drain_1x = v(xbias.d1)
wrdata loop_alone.txt i_1x i_8x vdda drive drain_1x
.endc

.end
