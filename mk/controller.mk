# Controller: gate netlist for the channel benches and the RTL testbench

PYTHON ?= python3
YOSYS ?= yosys
IVERILOG ?= iverilog

CTRL_RTL := rtl/therm_ctrl.sv
CTRL_NETLIST := build/ctrl/therm_ctrl.v
CTRL_SPICE := build/ctrl/therm_ctrl.spice
CTRL_COSIM_VERILOG := build/ctrl/therm_ctrl_cosim.v
CTRL_COSIM_VVP := build/ctrl/therm_ctrl_cosim.vvp
CTRL_COSIM_SPICE := build/ctrl/therm_ctrl_cosim.spice
CELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: ctrl ctrl-cosim controller-bench controller-bench-gates

ctrl: $(CTRL_SPICE)

# abc hangs with a long TMPDIR and no terminal, so Yosys always gets /tmp.
$(CTRL_NETLIST): $(CTRL_RTL) tools/synth_ctrl.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp $(YOSYS) -q -l build/ctrl/synth.log -c tools/synth_ctrl.tcl

$(CTRL_SPICE): $(CTRL_NETLIST) tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $(CTRL_NETLIST) $(CTRL_SPICE)

# Gate netlist in Icarus for d_cosim
# signoff puts the project root in place of $ROOT and links the model into the run
# folder, because ngspice lowers the case of sim_args in a subcircuit.
ctrl-cosim: $(CTRL_COSIM_SPICE) $(CTRL_COSIM_VVP)

$(CTRL_COSIM_SPICE) $(CTRL_COSIM_VERILOG) &: $(CTRL_NETLIST) $(CTRL_SPICE) tools/cosim_wrapper.py tools/gates_to_spice.py
	$(PYTHON) tools/cosim_wrapper.py $(CTRL_NETLIST) --match $(CTRL_SPICE) \
	    --verilog $(CTRL_COSIM_VERILOG) --spice $(CTRL_COSIM_SPICE) --vvp '$$ROOT/$(CTRL_COSIM_VVP)' --starts-high PD

# Icarus can't read the cells' specify blocks, which only hold delays.
$(CTRL_COSIM_VVP): $(CTRL_COSIM_VERILOG) $(CTRL_NETLIST) mk/controller.mk
	$(IVERILOG) -g2012 -gno-specify -s therm_ctrl_cosim -o $@ $(CTRL_COSIM_VERILOG) $(CTRL_NETLIST) \
	    $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v 2> build/ctrl/cosim_compile.log \
	    || { grep -v 'sorry: ifnone' build/ctrl/cosim_compile.log >&2; rm -f $@; exit 1; }

controller-bench:
	bash tools/controller_bench.sh

controller-bench-gates: $(CTRL_NETLIST)
	bash tools/controller_bench.sh --gates
