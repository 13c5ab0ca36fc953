* controller gate netlist on transistors, 13 us of sleep and one conversion with SETTLE = 20

* Needs the kit's stdcell SPICE in [spice] include and make ctrl.
.include $ROOT/build/ctrl/therm_ctrl.spice

* At the default chgtol (1e-14 C) the run stopped in the sleep on a too small timestep at
* CLK, so we tighten it as in the hysteresis bench. At ss, 1.08 V and -40 C it still
* stopped on clock edges until every node got 1 pS to ground, which adds about 0.2 nA.
.option chgtol=1e-16 rshunt=1e12

Vdd VDDD 0 {vdd}

* Clock, reset and start
* 1 MHz with 1 ns edges, as from a clock buffer, rising at 0.5 us + k us. RST_N is released and START raised
* between edges. The START detector sees START at the edge at 14.5 us, and the gated
* clock lowers PD at 15.5 us.
Vclk CLK_SRC 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk CLK_SRC CLK 200
Vrst RST_SRC 0 PWL(0 0 1.2u 0 1.22u {vdd})
Rrst RST_SRC RST_N 200
Vstart START_SRC 0 PWL(0 0 14.1u 0 14.12u {vdd} 15.1u {vdd} 15.12u 0)
Rstart START_SRC START 200

* Input wires
Cclk CLK 0 10f
Crst RST_N 0 10f
Cstart START 0 10f

* Comparator output
* High through the conversion and low 1.2 us before the edge that enters LATCH at
* 39.5 us, so only a synchroniser short of a stage would latch the low.
Vot OT_SRC 0 PWL(0 0 1.6u 0 1.62u {vdd} 38.3u {vdd} 38.32u 0)
Rot OT_SRC OT_RAW 200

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
set wr_singlescale
set wr_vecnames

* The 1 ns clock edges take steps far below a ns, which the default eight digits of the
* table would print as repeated times.
set numdgt=15
save v(VDDD) v(CLK) v(RST_N) v(PD) v(SAMPLE) v(OT_FLAG) v(READY) i(Vdd)
tran 20n 43u

meas tran supply find v(VDDD) at=1u
let half = supply / 2

* Supply current table
* tools/measure/ctrl_supply.py averages it over the sleep and over the time PD is low.
let pd = v(PD)
let iddd = -i(Vdd)
wrdata ctrl_gates.txt pd iddd

* Levels in reset (1 us) and in sleep before START (10 us)
meas tran pd_reset find v(PD) at=1u
meas tran sample_reset find v(SAMPLE) at=1u
meas tran flag_reset find v(OT_FLAG) at=1u
meas tran ready_reset find v(READY) at=1u
meas tran pd_sleep find v(PD) at=10u

* Edges
meas tran clk_start when v(CLK)=half rise=15
meas tran pd_fall when v(PD)=half fall=1
meas tran sample_rise when v(SAMPLE)=half rise=1
meas tran sample_fall when v(SAMPLE)=half fall=1
meas tran ready_rise when v(READY)=half rise=1
meas tran ready_fall when v(READY)=half fall=1
meas tran flag_rise when v(OT_FLAG)=half rise=1
meas tran pd_rise when v(PD)=half rise=1
meas tran flag_end find v(OT_FLAG) at=42.9u

let settle_cycles = (sample_rise - pd_fall) / 1u
let sample_cycles = (sample_fall - sample_rise) / 1u
let ready_cycles = (ready_fall - ready_rise) / 1u
let start_to_pd_ns = (pd_fall - clk_start) / 1n
let ready_to_flag_ns = abs(flag_rise - ready_rise) / 1n

* Sequence errors against the state table
* Each check that passes takes one off, so a missing measurement counts as an error.
* PD falls one cycle after the edge that sees START, the START detector's latency.
let errors = 12
if pd_reset > half
  let errors = errors - 1
end
if pd_sleep > half
  let errors = errors - 1
end
if sample_reset < half
  let errors = errors - 1
end
if flag_reset < half
  let errors = errors - 1
end
if ready_reset < half
  let errors = errors - 1
end
if abs(start_to_pd_ns - 1000) < 500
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
if ready_to_flag_ns < 20
  let errors = errors - 1
end
if flag_end > half
  let errors = errors - 1
end

echo "settle_cycles = $&settle_cycles"
echo "sample_cycles = $&sample_cycles"
echo "ready_cycles = $&ready_cycles"
echo "start_to_pd_ns = $&start_to_pd_ns"
echo "ready_to_flag_ns = $&ready_to_flag_ns"
echo "sequence_errors = $&errors"
.endc

.end
