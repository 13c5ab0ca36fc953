# Yosys script for the controller: yosys -c tools/synth_ctrl.tcl, from the project root, TMPDIR=/tmp
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/ctrl

read_liberty -lib $liberty
read_verilog -sv rtl/therm_ctrl.sv
synth -top therm_ctrl -flatten

# Kit cells
# The kit has no usable flip-flop with an asynchronous set, so PD (high after reset) is
# kept inverted in a reset flip-flop. Without the Q-only flip-flops dfflibmap takes PD from
# Q_N of sg13g2_dfrbp_1; with them it would add an inverter after the flip-flop.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbpq_*
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Every output straight from a flip-flop
select -assert-none o:* %ci1 c:* %i t:sg13g2_dfrbp_1 %d

# One kit clock gate, and CLK into nothing but the gate and the START detector
select -assert-count 1 t:sg13g2_lgcp_1
select -assert-count 2 w:CLK %co1 c:* %i
select -assert-count 1 w:CLK %co1 c:* %i t:sg13g2_dfrbp_1 %i

stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr build/ctrl/therm_ctrl.v
