# The wake-up sequencer: the kit's stock OpenROAD flow (flow/config.mk) runs its synthesis step
# alone (Yosys), and rtl/v2spice.py turns that gate netlist into the SPICE that the benches
# simulate. The flow bench (flow/run.sh) places and routes the same netlist file, so the gates
# that are routed are the gates that act in ngspice, less the flow's clock-tree and repair buffers.
# Included by the main Makefile; alone: make -f rtl/rtl.mk rtl (from the project's root).
RTL_BUILD := build/rtl
RTL_FLOW := $(RTL_BUILD)/flow
RTL_NETLIST := $(RTL_FLOW)/results/ihp-sg13g2/wake_seq/base/1_2_yosys.v
RTL_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: rtl
rtl: $(RTL_NETLIST) $(RTL_BUILD)/wake_seq.spice

$(RTL_NETLIST): rtl/wake_seq.sv flow/config.mk flow/wake_seq.sdc
	@test -n "$$FLOW_HOME" || { echo "rtl: FLOW_HOME (the OpenROAD flow) is not set"; exit 1; }
	rm -rf $(RTL_FLOW) && mkdir -p $(RTL_FLOW)
	$(MAKE) -f $$FLOW_HOME/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
	  WORK_HOME=$(abspath $(RTL_FLOW)) synth > $(RTL_FLOW)/synth.log 2>&1 \
	  || { tail -30 $(RTL_FLOW)/synth.log; exit 1; }
	@test -s $@ || { echo "rtl: the flow's synthesis wrote no netlist"; exit 1; }

$(RTL_BUILD)/wake_seq.spice: $(RTL_NETLIST) rtl/v2spice.py $(wildcard $(RTL_STDCELL)/spice/*.spi*)
	python3 rtl/v2spice.py $< -o $@
