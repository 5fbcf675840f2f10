# First integrator of a switched-capacitor delta-sigma modulator (IHP SG13G2).
#   make          build: the sequencer through the OpenROAD flow to its routed GDS and gate
#                 netlist (~1 min) and that netlist's SPICE, the benches' stimulus, the GDS of the
#                 drawn core, scnet, bias and clkgen (build/layout/NAME.gds, from layout/NAME.tcl
#                 in Magic), the netlists that the benches simulate for them
#                 (build/layout/*_merged.spice), and the macro (build/layout/integrator.gds, .lef)
#                 with its extraction and the decks' wired netlist
#   make sim      the whole integrator at the typical corner (bench top_tt), its figures printed
#   make check    the test command: build, the measurement code's tests, then `signoff run`
#                 whole on each configuration in signoff/
#   make logic    the sequencer's logic bench and reset test in Icarus (bench logic), in build/logic
#   make flow     the figures of the build's flow run (bench flow)
#   make crossings each block's shortest bench at the crossings of the specification's ranges
#                 (crossings/integrator.toml), one run at a time, judged against the rows of
#                 signoff/*.toml into doc/crossings.md; outside CI (make check does not call it)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build patterns layout extract macro model layout-png sim test signoff check crossings clean logic flow
all: build
build: rtl patterns layout extract macro model

# The OTA's Verilog-A model, compiled by OpenVAF (never committed): the model bench's runs load it
model: build/model/ota.osdi
build/model/ota.osdi: model/ota.va
	mkdir -p build/model
	openvaf $< -o $@

# The drawn core, switch network, bias block and clock generator: Magic runs layout/NAME.tcl on
# the kit's device generators and writes the GDS (never committed); each script's figures go to
# build/layout/NAME.log. Magic writes no EXTBlock over an rppd body, which the kit's rule decks
# need: layout/extblock.py adds it (KLayout's Python module).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/core.gds build/layout/scnet.gds build/layout/bias.gds build/layout/clkgen.gds
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "layout: no GDS written"; exit 1; }
	$${PYTHON_EXE:-python3} layout/extblock.py $@
	@grep -E '^[a-z0-9_]+ = ' build/layout/$*.log

# The simulated netlist of the drawn core: signoff extracts the layout (Magic, capacitance, the
# schematic's net names; with core_extracted empty it extracts the layout alone), then each
# device's fingers are merged into one instance with m (a third of the instances, the same
# figures: layout/merge_fingers.py).
extract: build/layout/core_merged.spice build/layout/scnet_merged.spice build/layout/bias_merged.spice \
  build/layout/clkgen_merged.spice
build/layout/core_merged.spice: build/layout/core.gds layout/merge_fingers.py $(wildcard ip/*.spice)
	signoff extract signoff/core.toml core -D core_extracted= --out build/layout/extract --to build/layout/extract
	$(PYTHON) layout/merge_fingers.py build/layout/extract/core.spice -o $@

build/layout/scnet_merged.spice: build/layout/scnet.gds layout/merge_fingers.py ip/scnet.spice
	signoff extract signoff/scnet.toml scnet -D scnet_extracted= --out build/layout/extract_scnet --to build/layout/extract_scnet
	$(PYTHON) layout/merge_fingers.py build/layout/extract_scnet/scnet.spice -o $@

build/layout/bias_merged.spice: build/layout/bias.gds layout/merge_fingers.py ip/bias.spice
	signoff extract signoff/bias.toml bias -D bias_extracted= --out build/layout/extract_bias --to build/layout/extract_bias
	$(PYTHON) layout/merge_fingers.py build/layout/extract_bias/bias.spice -o $@

build/layout/clkgen_merged.spice: build/layout/clkgen.gds layout/merge_fingers.py ip/clkgen.spice
	signoff extract signoff/clkgen.toml clkgen -D clkgen_extracted= --out build/layout/extract_clkgen --to build/layout/extract_clkgen
	$(PYTHON) layout/merge_fingers.py build/layout/extract_clkgen/clkgen.spice -o $@

# The macro: layout/integrator.tcl places the drawn blocks and the sequencer's routed GDS (make
# rtl), joins them and writes build/layout/integrator.gds and its LEF; layout/ports.py reads each
# block's port shapes from its GDS for it, and layout/kit_rules.py measures the tie distance and
# the space beside wide lines over the whole macro. The decks simulate integrator_wired.spice:
# ip/integrator.spice with the top wiring's loads from the macro's extraction (layout/wire_loads.py).
SEQ_GDS := build/rtl/flow/results/ihp-sg13g2/wake_seq/base/6_final.gds
MACRO_BLOCKS := build/layout/core.gds build/layout/scnet.gds build/layout/bias.gds build/layout/clkgen.gds $(SEQ_GDS)
MACRO_NETS := core=build/layout/core_merged.spice scnet=build/layout/scnet_merged.spice \
  bias=build/layout/bias_merged.spice clkgen=build/layout/clkgen_merged.spice
macro: build/layout/integrator.gds build/layout/integrator_merged.spice build/layout/integrator_wired.spice
build/layout/ports.tcl: $(MACRO_BLOCKS) layout/ports.py
	$${PYTHON_EXE:-python3} layout/ports.py $(MACRO_BLOCKS) -o $@

build/layout/integrator.gds: layout/integrator.tcl layout/draw.tcl layout/kit_rules.py build/layout/ports.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/integrator.log 2>&1 \
	  || { cat build/layout/integrator.log; exit 1; }
	@test -s $@ && test -s build/layout/integrator.lef || { cat build/layout/integrator.log; echo "layout: no GDS or LEF written"; exit 1; }
	@grep -E '^[a-z0-9_]+ = ' build/layout/integrator.log
	$${PYTHON_EXE:-python3} layout/kit_rules.py $@ | tee build/layout/integrator_rules.log

build/layout/integrator_merged.spice: build/layout/integrator.gds layout/merge_fingers.py $(wildcard ip/*.spice) build/rtl/wake_seq.spice
	signoff extract signoff/macro.toml integrator -D macro_extracted= --out build/layout/extract_macro --to build/layout/extract_macro
	$(PYTHON) layout/merge_fingers.py build/layout/extract_macro/integrator.spice -o $@

build/layout/integrator_wired.spice: build/layout/integrator_merged.spice layout/wire_loads.py ip/integrator.spice \
  build/layout/core_merged.spice build/layout/scnet_merged.spice build/layout/bias_merged.spice build/layout/clkgen_merged.spice
	$(PYTHON) layout/wire_loads.py ip/integrator.spice build/layout/integrator_merged.spice \
	  $(addprefix --block ,$(MACRO_NETS)) -o $@

# The pictures of the drawn core, scnet, bias, clkgen and the macro in doc/ (committed; KLayout's Python module,
# $$PYTHON_EXE)
layout-png: layout macro
	$${PYTHON_EXE:-python3} doc/plot_layout.py build/layout/core.gds doc/core_layout.png
	$${PYTHON_EXE:-python3} doc/plot_layout.py build/layout/scnet.gds doc/scnet_layout.png 1400 360
	$${PYTHON_EXE:-python3} doc/plot_layout.py build/layout/bias.gds doc/bias_layout.png 700 640
	$${PYTHON_EXE:-python3} doc/plot_layout.py build/layout/clkgen.gds doc/clkgen_layout.png 1000 500
	$${PYTHON_EXE:-python3} doc/plot_layout.py build/layout/integrator.gds doc/macro_layout.png 1400 1000

include rtl/rtl.mk

# The stimulus files are committed with their generator; this rewrites them from it.
patterns:
	$(PYTHON) benches/patterns.py

sim: build
	signoff sim signoff/integrator.toml top_tt --corner tt

logic: rtl
	sh rtl/tb/logic.sh build/logic

flow: rtl
	sh flow/run.sh

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "== signoff/pending (rows and parts not yet met or built)"; \
	  if [ -s signoff/pending ]; then cat signoff/pending; else echo "(empty)"; fi
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

check: build test signoff

# Each run gets its own folder under build/crossings/: signoff's output (sim/), what it printed
# (sim.txt) and its exit status (rc); a run that fails is judged a failure, never left out. The
# table is written even when rows miss; the target then fails.
XDIR := build/crossings
crossings: build
	rm -rf $(XDIR) && mkdir -p $(XDIR)
	$(PYTHON) meas/judge_crossings.py runs crossings/integrator.toml signoff > $(XDIR)/runs.txt
	@while read -r name bench corner at; do \
	  echo "== $$bench at $$corner $$at"; mkdir -p $(XDIR)/$$name; \
	  signoff sim crossings/integrator.toml $$bench --corner $$corner $$at -j 1 \
	    --out $(XDIR)/$$name/sim > $(XDIR)/$$name/sim.txt 2>&1 < /dev/null; \
	  echo $$? > $(XDIR)/$$name/rc; head -c 300 $(XDIR)/$$name/sim.txt; echo; \
	done < $(XDIR)/runs.txt
	$(PYTHON) meas/judge_crossings.py table crossings/integrator.toml signoff $(XDIR) \
	  -o $(XDIR)/crossings.md; rc=$$?; \
	  if [ -s $(XDIR)/crossings.md ]; then cp $(XDIR)/crossings.md doc/crossings.md; fi; exit $$rc

# The datasheet's plots in doc/ (outside CI: make check does not call it; needs matplotlib, which
# it installs if missing). SPEC: a signoff spec folder (default: this checkout's last signoff run or
# sim), RUN: the run that made it, for the titles; PM_SPEC/PM_RUN another folder for the pm bench.
# It runs two sweeps of its own into build/plots/ (~1 min): the gain bench over temperature at ss
# and 1.08 V, and the noise estimate (benches/noise.sp, no row) at the four corners.
SPEC ?= build/signoff/integrator/spec
HEAD_ID := $(shell git rev-parse --short HEAD)
RUN ?= signoff run at $(HEAD_ID)
PM_SPEC ?= $(SPEC)
PM_RUN ?= $(RUN)
.PHONY: plots
plots: build
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	signoff sim signoff/integrator.toml gain --corner ss_hot --at temp=-20,0,27,50,85 -j 2 --out build/plots/gain_temp
	signoff sim signoff/integrator.toml noise --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/plots/noise
	$(PYTHON) doc/plot_top.py $(SPEC)/top_tt/tt --run "$(RUN)"
	$(PYTHON) doc/plots.py $(SPEC) --run "$(RUN)" --pm $(PM_SPEC) --pm-run "$(PM_RUN)" \
	  --gain-temp build/plots/gain_temp/spec --noise build/plots/noise/spec --sweep-run "signoff sim at $(HEAD_ID)"

clean:
	rm -rf build
