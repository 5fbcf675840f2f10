# The wake-up sequencer: the kit's stock OpenROAD flow (flow/config.mk) synthesises, places and
# routes it on its own die, and rtl/v2spice.py turns the routed netlist (clock-tree, hold and port
# buffers included) into the SPICE that the benches simulate, so the gates that act in ngspice are
# the gates of the routed GDS. The flow bench (flow/run.sh) judges this run's reports.
# Included by the main Makefile; alone: make -f rtl/rtl.mk rtl (from the project's root).
RTL_BUILD := build/rtl
RTL_FLOW := $(RTL_BUILD)/flow
RTL_RESULTS := $(RTL_FLOW)/results/ihp-sg13g2/wake_seq/base
RTL_NETLIST := $(RTL_RESULTS)/6_final.v
RTL_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: rtl
rtl: $(RTL_NETLIST) $(RTL_BUILD)/wake_seq.spice

# Synthesis to the finish step (6_final.v, 6_final.gds), about a minute on one core.
$(RTL_NETLIST): rtl/wake_seq.sv flow/config.mk flow/wake_seq.sdc flow/pdn.tcl flow/pins.tcl
	@test -n "$$FLOW_HOME" || { echo "rtl: FLOW_HOME (the OpenROAD flow) is not set"; exit 1; }
	rm -rf $(RTL_FLOW) && mkdir -p $(RTL_FLOW)
	$(MAKE) -f $$FLOW_HOME/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
	  WORK_HOME=$(abspath $(RTL_FLOW)) finish > $(RTL_FLOW)/flow.log 2>&1 \
	  || { tail -30 $(RTL_FLOW)/flow.log; exit 1; }
	@test -s $@ && test -s $(RTL_RESULTS)/6_final.gds \
	  || { echo "rtl: the flow wrote no routed netlist or GDS"; exit 1; }

# The routed netlist sorts its ports: the subcircuit keeps the RTL's order (clk pd rst ready),
# which the benches' instances follow, taken from the synthesised netlist. The clock tree's dummy
# loads leave their outputs out, which the cells' Verilog models allow.
$(RTL_BUILD)/wake_seq.spice: $(RTL_NETLIST) rtl/v2spice.py $(wildcard $(RTL_STDCELL)/spice/*.spi*) \
  $(RTL_STDCELL)/verilog/sg13g2_stdcell.v
	python3 rtl/v2spice.py $< --ports-like $(RTL_RESULTS)/1_2_yosys.v -o $@
