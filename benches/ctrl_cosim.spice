* controller gate netlist in Icarus through d_cosim, one conversion with SETTLE = 20

* Needs the kit's stdcell SPICE in [spice] include and make -f mk/controller.mk ctrl-cosim.
.include $ROOT/build/ctrl/therm_ctrl_cosim.spice

Vdd VDDD 0 {vdd}

* Clock, reset and start
* 1 MHz with 20 ns edges, rising at 0.5 us + k us. START is seen at the edge at 2.5 us,
* and the gated clock lowers PD one edge later.
Vclk CLK_SRC 0 PULSE(0 {vdd} 0.5u 20n 20n 480n 1u)
Rclk CLK_SRC CLK 200
Vrst RST_SRC 0 PWL(0 0 1.2u 0 1.22u {vdd})
Rrst RST_SRC RST_N 200
Vstart START_SRC 0 PWL(0 0 2.1u 0 2.12u {vdd} 3.1u {vdd} 3.12u 0)
Rstart START_SRC START 200

* Comparator output
* High for 1 us every 3 us from 1.2 us, so of the edges at 24.5, 25.5 and 26.5 us only
* the middle one sees it high. The two-stage synchroniser latches that one at 27.5 us.
Vot OT_SRC 0 PULSE(0 {vdd} 1.2u 50n 50n 950n 3u)
Rot OT_SRC OT_RAW 1k

* SETTLE = 20
Rs0 SETTLE_0 0 1k
Rs1 SETTLE_1 0 1k
Rs2 SETTLE_2 VDDD 1k
Rs3 SETTLE_3 0 1k
Rs4 SETTLE_4 VDDD 1k
Rs5 SETTLE_5 0 1k
Rs6 SETTLE_6 0 1k

XCTRL VDDD 0 CLK RST_N START SETTLE_0 SETTLE_1 SETTLE_2 SETTLE_3 SETTLE_4 SETTLE_5
+ SETTLE_6 OT_RAW PD SAMPLE OT_FLAG READY therm_ctrl

* Next stage on every output: a kit inverter and some wire
XLPD PDB_LOAD PD VDDD 0 sg13g2_inv_1
XLSAMPLE SAMPLE_LOAD SAMPLE VDDD 0 sg13g2_inv_1
XLFLAG FLAG_LOAD OT_FLAG VDDD 0 sg13g2_inv_1
XLREADY READY_LOAD READY VDDD 0 sg13g2_inv_1
Cpd PD 0 20f
Csample SAMPLE 0 20f
Cflag OT_FLAG 0 10f
Cready READY 0 10f

.control
set num_threads=1
save v(VDDD) v(CLK) v(PD) v(SAMPLE) v(OT_FLAG) v(READY)
tran 20n 29u

meas tran supply find v(VDDD) at=1u
let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10

* Levels at the operating point and in reset
meas tran pd_start find v(PD) at=1n
meas tran pd_reset find v(PD) at=1u
meas tran sample_reset find v(SAMPLE) at=1u
meas tran flag_reset find v(OT_FLAG) at=1u
meas tran ready_reset find v(READY) at=1u

* Sequence
meas tran clk_start when v(CLK)=half rise=3
meas tran pd_fall when v(PD)=half fall=1
meas tran sample_rise when v(SAMPLE)=half rise=1
meas tran sample_fall when v(SAMPLE)=half fall=1
meas tran ready_rise when v(READY)=half rise=1
meas tran ready_fall when v(READY)=half fall=1
meas tran flag_rise when v(OT_FLAG)=half rise=1
meas tran pd_rise when v(PD)=half rise=1
meas tran flag_end find v(OT_FLAG) at=28.9u

* Output edge, 10 to 90 %
meas tran sample_start when v(SAMPLE)=low rise=1
meas tran sample_end when v(SAMPLE)=high rise=1

let pd_fall_us = pd_fall / 1u
let sample_rise_us = sample_rise / 1u
let sample_fall_us = sample_fall / 1u
let ready_rise_us = ready_rise / 1u
let ready_fall_us = ready_fall / 1u
let flag_rise_us = flag_rise / 1u
let pd_rise_us = pd_rise / 1u
let flag_latched = flag_end / supply
let settle_cycles = (sample_rise - pd_fall) / 1u
let sample_cycles = (sample_fall - sample_rise) / 1u
let ready_cycles = (ready_fall - ready_rise) / 1u
let start_to_pd_ns = (pd_fall - clk_start) / 1n
let sample_edge_ps = (sample_end - sample_start) / 1p

* Each check that passes takes one off, so a missing measurement counts as an error.
let errors = 11
if pd_start > high
  let errors = errors - 1
end
if pd_reset > high
  let errors = errors - 1
end
if sample_reset < low
  let errors = errors - 1
end
if flag_reset < low
  let errors = errors - 1
end
if ready_reset < low
  let errors = errors - 1
end
if abs(settle_cycles - 20) < 0.1
  let errors = errors - 1
end
if abs(sample_cycles - 4) < 0.1
  let errors = errors - 1
end
if abs(ready_cycles - 1) < 0.1
  let errors = errors - 1
end
if abs(pd_rise - ready_fall) < 20n
  let errors = errors - 1
end
if abs(flag_rise - ready_rise) < 20n
  let errors = errors - 1
end
if flag_end > high
  let errors = errors - 1
end

echo "pd_fall_us = $&pd_fall_us"
echo "sample_rise_us = $&sample_rise_us"
echo "sample_fall_us = $&sample_fall_us"
echo "ready_rise_us = $&ready_rise_us"
echo "ready_fall_us = $&ready_fall_us"
echo "flag_rise_us = $&flag_rise_us"
echo "pd_rise_us = $&pd_rise_us"
echo "flag_latched = $&flag_latched"
echo "settle_cycles = $&settle_cycles"
echo "sample_cycles = $&sample_cycles"
echo "ready_cycles = $&ready_cycles"
echo "start_to_pd_ns = $&start_to_pd_ns"
echo "sample_edge_ps = $&sample_edge_ps"
echo "sequence_errors = $&errors"
.endc

.end
