# kuscal control logic rules

RTL_SOURCES := \
	rtl/kuscal_decode.sv \
	rtl/kuscal_regfile.sv \
	rtl/kuscal_sequencer.sv \
	rtl/kuscal_pattern.sv \
	rtl/kuscal_ctrl.sv

RTL_LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_CELL_LIMIT := 1500

# Power-gating and probe cells are left to the power flow
RTL_DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*

RTL_YOSYS_SCRIPT = \
	read_slang $(RTL_SOURCES) --top kuscal_ctrl; \
	synth -top kuscal_ctrl -flatten; \
	dfflibmap -liberty $(RTL_LIBERTY) $(RTL_DONT_USE); \
	abc -liberty $(RTL_LIBERTY) $(RTL_DONT_USE); \
	opt_clean -purge; \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	tee -q -o build/synth/kuscal_ctrl.stat stat -liberty $(RTL_LIBERTY); \
	write_verilog -noattr build/synth/kuscal_ctrl.v

.PHONY: cosim logic synth flow

# Co-simulation image for d_cosim
cosim: build/cosim/kuscal_cosim.vvp

build/cosim/kuscal_cosim.vvp: $(RTL_SOURCES) benches/cosim/kuscal_cosim.v
	@mkdir -p $(@D)
	iverilog -g2012 -s kuscal_cosim -o $@ $^

# Logic testbench
logic:
	benches/logic/run_logic.sh

# Synthesis to sky130_fd_sc_hd at tt
synth:
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "$(RTL_YOSYS_SCRIPT)"
	@cells=$$(awk '/ cells$$/ { print $$1; exit }' build/synth/kuscal_ctrl.stat); \
	echo "kuscal_ctrl cells = $$cells (limit $(RTL_CELL_LIMIT))"; \
	test -n "$$cells" && test "$$cells" -le $(RTL_CELL_LIMIT)

# Stock OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run_flow.sh
