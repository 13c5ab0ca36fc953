* cycle: two wake-sample-sleep conversions of the channel under its controller

.include adc_load.spice
.include circuits/therm_channel.spice
.include build/ctrl/therm_ctrl_cosim.spice

.param vth_low=0.3 vth_high=0.3

* supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* clock and controls, 20 ns edges through 200 ohm
VCLK CLK_SRC 0 PULSE(0 {vdd} 0.5u 20n 20n 0.48u 1u)
RCLK CLK_SRC CLK 200
VRST RST_SRC 0 PWL(0 0 2u 0 2.02u {vdd})
RRST RST_SRC RST_N 1k
VSTART START_SRC 0 PWL(0 0 3u 0 3.02u {vdd} 4.2u {vdd} 4.22u 0 40u 0 40.02u {vdd} 41.2u {vdd} 41.22u 0)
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
VVTH VTH_SRC 0 PWL(0 {vth_low} 33u {vth_low} 34u {vth_high})
RVTH VTH_SRC VTH 10k
CVTH VTH 0 1p

* channel and controller
XCTRL VDDD 0 CLK RST_N START SETTLE_0 SETTLE_1 SETTLE_2 SETTLE_3 SETTLE_4 SETTLE_5 SETTLE_6
+ OT_RAW PD SAMPLE OT_FLAG READY therm_ctrl
XDUT VDDA 0 PD VTH OT_FLAG VPTAT VOUT OT_RAW therm_channel

* ADC: emptied before each sample, then switched onto VOUT by SAMPLE
VRESET RESET_SRC 0 PWL(0 {vdd} 22.8u {vdd} 22.82u 0 40u 0 40.02u {vdd} 59.8u {vdd} 59.82u 0)
RRESET RESET_SRC RESET 1k
XLOAD 0 VOUT SAMPLE RESET CAP adc_load

* DC reference
* The operating point is taken with PD held low through RFORCE, which the transient
* then lifts to 1 Tohm, so the reference comes from this same netlist awake.
VFORCE FORCE 0 0
RFORCE PD FORCE 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vptat_dc = v(VPTAT)
let vout_dc = v(VOUT)
wrdata cycle_ref.txt vptat_dc vout_dc

dc temp -40 150 10
let temps = v-sweep
let volts = v(VPTAT)
let mean_t = mean(temps)
let mean_v = mean(volts)
let slope = mean((temps - mean_t) * (volts - mean_v)) / mean((temps - mean_t) * (temps - mean_t))
wrdata cycle_dc.txt volts

* thresholds 3 C plus the hysteresis either side of the DC VPTAT
let margin = 3 * slope + 2m
let low = op1.vptat_dc - margin
let high = op1.vptat_dc + margin
alterparam vth_low = $&low
alterparam vth_high = $&high
reset
alter RFORCE = 1e12

tran 10n 86.5u
let idda = -i(VDDA)
wrdata cycle_tran.txt v(PD) v(SAMPLE) v(READY) v(OT_FLAG) v(VOUT) v(CAP) v(VPTAT) idda
echo "tran_done = 1"
.endc
.end
