* cycle_tran: two wake-sample-sleep conversions of the channel under its controller

.include adc_load.spice
.include circuits/therm_channel.spice
.include build/ctrl/therm_ctrl_cosim.spice

* The thresholds sit 3 C plus the 2 mV hysteresis either side of the DC VPTAT. tools/cycle_bench.py
* runs benches/cycle_dc.spice first, fits the slope of that sweep and sets the parameter margin
* (3 C of that slope plus 2 mV) ahead of this deck. Without it the deck does not run.

* supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* clock and controls, 20 ns edges through 200 ohm
VCLK CLK_SRC 0 PULSE(0 {vdd} 0.5u 20n 20n 0.48u 1u)
RCLK CLK_SRC CLK 200
VRST RST_SRC 0 PWL(0 0 2u 0 2.02u {vdd})
RRST RST_SRC RST_N 1k

* START is seen at 2.5 and 39.5 us, and PD falls one edge later, at 3.5 and 40.5 us, once
* the controller's gated clock runs.
VSTART START_SRC 0 PWL(0 0 2.2u 0 2.22u {vdd} 3.2u {vdd} 3.22u 0 39u 0 39.02u {vdd} 40.2u {vdd} 40.22u 0)
RSTART START_SRC START 1k

* SETTLE = 20 cycles (0010100)
RS0 SETTLE_0 0 10k
RS1 SETTLE_1 0 10k
RS2 SETTLE_2 VDDD 10k
RS3 SETTLE_3 0 10k
RS4 SETTLE_4 VDDD 10k
RS5 SETTLE_5 0 10k
RS6 SETTLE_6 0 10k

* threshold, one conversion each side of VPTAT
VSIGN SIGN 0 PWL(0 -1 33u -1 34u 1)
BVTH VTH_SRC 0 V = V(REF) + {margin} * V(SIGN)
RVTH VTH_SRC VTH 10k
CVTH VTH 0 1p

* The operating point failed every stepping method at 150 C without a shunt, and the
* transient op it fell back to left VPTAT drifting. 1 pA/V on each node is far below every
* branch current of the channel.
.option rshunt=1e12

* channel and controller
XCTRL VDDD 0 CLK RST_N START SETTLE_0 SETTLE_1 SETTLE_2 SETTLE_3 SETTLE_4 SETTLE_5 SETTLE_6
+ OT_RAW PD SAMPLE OT_FLAG READY therm_ctrl
XDUT VDDA 0 PD VTH OT_FLAG VPTAT VOUT OT_RAW therm_channel

* ADC: emptied before each sample, then switched onto VOUT by SAMPLE
VRESET RESET_SRC 0 PWL(0 {vdd} 22.8u {vdd} 22.82u 0 40u 0 40.02u {vdd} 59.8u {vdd} 59.82u 0)
RRESET RESET_SRC RESET 1k
XLOAD 0 VOUT SAMPLE RESET CAP adc_load

* DC reference
* Icarus runs once in an ngspice process, and XSPICE complains in every later analysis,
* so the transient is the only analysis of this process (the DC sweep runs in another). Its operating point is taken with PD held low by SFORCE, and SHOLD keeps
* that VPTAT on CREF for the thresholds. Both switches open before the first edge.
VHOLD HOLD_CTL 0 PWL(0 1 50n 1 60n 0)
SHOLD VPTAT REF HOLD_CTL 0 bench_switch
CREF REF 0 1p
VFORCE FORCE_CTL 0 PWL(0 1 100n 1 110n 0)
SFORCE PD 0 FORCE_CTL 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10n 86.5u
let idda = -i(VDDA)
let pd = v(pd)
let sample = v(sample)
let ready = v(ready)
let ot_flag = v(ot_flag)
let vout = v(vout)
let cap = v(cap)
let vptat = v(vptat)
wrdata cycle_tran.txt pd sample ready ot_flag vout cap vptat idda

setplot new
let vptat_dc = tran1.v(vptat)[0]
let vout_dc = tran1.v(vout)[0]
let vth_low = tran1.v(vth)[0]
wrdata cycle_ref.txt vptat_dc vout_dc vth_low
.endc
.end
