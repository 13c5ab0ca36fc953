* core_loop: loop gain of the bias loop, broken between FOLLOW and GATE, Tian's method

.include adc_load.spice

VDDA VDDA 0 {vdd}

* controls and inputs
VPD PD_SRC 0 0
RPD PD_SRC PD 1k
VVTH VTH_SRC 0 0.3
RVTH VTH_SRC VTH 10k
VFLAG FLAG_SRC 0 0
RFLAG FLAG_SRC FLAG 1k

* channel leaves, wired as in therm_channel except for the loop break
XPDB PDB PD VDDA 0 sg13g2_inv_1
XSTART VDDA 0 PD PDB PBIAS GATE DRIVE startup
XBIAS VDDA 0 PD PDB PBIAS FOLLOW GATE DRIVE ptat_bias
XCORE VDDA 0 PBIAS DRIVE VPTAT G1 G2 G3 G4 G1 G2 G3 G4 ptat_core
XBUF VDDA 0 PD PDB PBIAS VPTAT VOUT VOUT buffer
XCOMP VDDA 0 PD PDB PBIAS VPTAT VTH FLAG OT_RAW comparator
CW_PDB PDB 0 10f
CW_PBIAS PBIAS 0 30f
CW_GATE GATE 0 5f
CW_DRIVE DRIVE 0 5f
CW_VPTAT VPTAT 0 20f

* loop break, FOLLOW drives GATE
Vprobe GATE FOLLOW dc 0 ac 1
Iprobe 0 GATE dc 0 ac 0

* ADC load, sample switch on
VSAMPLE SAMPLE_SRC 0 {vdd}
RSAMPLE SAMPLE_SRC SAMPLE 1k
VRESET RESET_SRC 0 0
RRESET RESET_SRC RESET 1k
XLOAD 0 VOUT SAMPLE RESET CAP adc_load

* temperature of the run as a voltage, for the liveness check
BTEMP TEMP_C 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The AC runs only from the running operating point, so a dead core leaves no
* loop_gain.txt and the post fails.
op
let expected = 0.93m * (v(TEMP_C) + 273.15)
let vptat_op = v(VPTAT)
let deviation = abs(vptat_op - expected)
if deviation > 0.25 * expected
  echo "core_loop: VPTAT $&vptat_op V is not within 25 % of $&expected V, the core is not running"
else
  ac dec 40 1 1g
  alter @Vprobe[acmag] = 0
  alter @Iprobe[acmag] = 1
  ac dec 40 1 1g

  * loop gain from both injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
  * The current enters on the GATE side, so the probe branch carries the part that
  * flows into the follower.
  let tv = -ac1.v(FOLLOW) / ac1.v(GATE)
  let ix = ac2.Vprobe#branch
  let iy = 1 - ix
  let ti = ix / iy
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_gain.txt loop_re loop_im
end
.endc

.end
