* core_cells: loop gain of each core cell, broken between F(k) and G(k), Tian's method

.include adc_load.spice

VDDA VDDA 0 {vdd}

* controls and inputs
VPD PD_SRC 0 0
RPD PD_SRC PD 1k
VVTH VTH_SRC 0 0.3
RVTH VTH_SRC VTH 10k
VFLAG FLAG_SRC 0 0
RFLAG FLAG_SRC FLAG 1k

* channel leaves, wired as in therm_channel except for the cell loop breaks
XPDB PDB PD VDDA 0 sg13g2_inv_1
XSTART VDDA 0 PD PDB PBIAS KICK DRIVE startup
XBIAS VDDA 0 PD PDB PBIAS KICK KICK DRIVE ptat_bias
XCORE VDDA 0 PBIAS DRIVE VPTAT F1 F2 F3 F4 G1 G2 G3 G4 ptat_core
XBUF VDDA 0 PD PDB PBIAS VPTAT VOUT VOUT buffer
XCOMP VDDA 0 PD PDB PBIAS VPTAT VTH FLAG OT_RAW comparator
CW_PDB PDB 0 10f
CW_PBIAS PBIAS 0 30f
CW_KICK KICK 0 5f
CW_DRIVE DRIVE 0 5f
CW_VPTAT VPTAT 0 20f

* cell loop breaks, F(k) drives G(k)
Vprobe1 G1 F1 dc 0 ac 0
Iprobe1 0 G1 dc 0 ac 0
Vprobe2 G2 F2 dc 0 ac 0
Iprobe2 0 G2 dc 0 ac 0
Vprobe3 G3 F3 dc 0 ac 0
Iprobe3 0 G3 dc 0 ac 0
Vprobe4 G4 F4 dc 0 ac 0
Iprobe4 0 G4 dc 0 ac 0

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
* loop tables and the post fails.
op
let expected = 0.93m * (v(TEMP_C) + 273.15)
let vptat_op = v(VPTAT)
let deviation = abs(vptat_op - expected)
if deviation > 0.25 * expected
  echo "core_cells: VPTAT $&vptat_op V is not within 25 % of $&expected V, the core is not running"
else
  * T = (Tv Ti - 1) / (Tv + Ti + 2) for each cell, with the other three closed

  * cell 1
  alter @Vprobe1[acmag] = 1
  ac dec 40 1 1g
  alter @Vprobe1[acmag] = 0
  alter @Iprobe1[acmag] = 1
  ac dec 40 1 1g
  alter @Iprobe1[acmag] = 0
  let tv = -ac1.v(F1) / ac1.v(G1)
  let ix = ac2.Vprobe1#branch
  let iy = 1 - ix
  let ti = ix / iy
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_cell1.txt loop_re loop_im

  * cell 2
  alter @Vprobe2[acmag] = 1
  ac dec 40 1 1g
  alter @Vprobe2[acmag] = 0
  alter @Iprobe2[acmag] = 1
  ac dec 40 1 1g
  alter @Iprobe2[acmag] = 0
  let tv = -ac3.v(F2) / ac3.v(G2)
  let ix = ac4.Vprobe2#branch
  let iy = 1 - ix
  let ti = ix / iy
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_cell2.txt loop_re loop_im

  * cell 3
  alter @Vprobe3[acmag] = 1
  ac dec 40 1 1g
  alter @Vprobe3[acmag] = 0
  alter @Iprobe3[acmag] = 1
  ac dec 40 1 1g
  alter @Iprobe3[acmag] = 0
  let tv = -ac5.v(F3) / ac5.v(G3)
  let ix = ac6.Vprobe3#branch
  let iy = 1 - ix
  let ti = ix / iy
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_cell3.txt loop_re loop_im

  * cell 4
  alter @Vprobe4[acmag] = 1
  ac dec 40 1 1g
  alter @Vprobe4[acmag] = 0
  alter @Iprobe4[acmag] = 1
  ac dec 40 1 1g
  alter @Iprobe4[acmag] = 0
  let tv = -ac7.v(F4) / ac7.v(G4)
  let ix = ac8.Vprobe4#branch
  let iy = 1 - ix
  let ti = ix / iy
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_cell4.txt loop_re loop_im
end
.endc

.end
