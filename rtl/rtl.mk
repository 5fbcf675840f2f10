# The wake-up sequencer: gate netlist on sg13g2_stdcell (Yosys) and its SPICE (rtl/v2spice.py).
# Included by the main Makefile; alone: make -f rtl/rtl.mk rtl (from the project's root).
RTL_BUILD := build/rtl
RTL_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: rtl
rtl: $(RTL_BUILD)/wake_seq.v $(RTL_BUILD)/wake_seq.spice

# abc stalls where TERM is unset and TMPDIR is long: TMPDIR=/tmp.
$(RTL_BUILD)/wake_seq.v: rtl/wake_seq.sv rtl/synth.tcl
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl

$(RTL_BUILD)/wake_seq.spice: $(RTL_BUILD)/wake_seq.v rtl/v2spice.py $(wildcard $(RTL_STDCELL)/spice/*.spi*)
	python3 rtl/v2spice.py $< -o $@
