PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LEAVES := tswitch cap_array dac_driver drive_switch comparator trim_driver range_switch
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3
CONFIG := signoff/jackdaw.toml

.PHONY: all netlist cosim layout plots datasheet-runs datasheet-plots check blocks crossings spread cds-ranges carries offset-100 flow clean
.DELETE_ON_ERROR:

all: netlist cosim layout
	signoff sim $(CONFIG) conversion --corner tt

netlist: $(NETLISTS)

# xschem leaves a half-written netlist and exits 0 when a symbol is missing
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< > $@.log 2>&1
	@! grep -qi 'error\|not found' $@.log || { cat $@.log; rm -f $@; exit 1; }
	@grep -q '^\*\*\.ends' $@ || { echo "$@: no .ends"; rm -f $@; exit 1; }

# each block's own bench at tt; their figures are printed, and no row judges them
BLOCK_BENCHES := tswitch comparator drive_switch dac_driver

blocks: netlist layout
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --out build/blocks/$$bench || exit 1; done

# range crossings outside CI, with corners of their own beside the specification's
CROSSINGS := ff_hot_low_supply,ss_cold_cap_low,ff_hot_cap_high

crossings: netlist cosim layout
	@for bench in $(BLOCK_BENCHES) droop conversion conversion_fine conversion_cds; do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench || exit 1; done

# the base range with the sensor's base capacitance 60 fF low and high, before and after the trim
spread: netlist cosim layout
	signoff sim benches/spread.toml spread --corner ss_cold,ff_hot --out build/spread

# CDS pairs in the fine and coarse ranges, each trimmed at 0 mmHg first
cds-ranges: netlist cosim layout
	signoff sim benches/cds_ranges.toml conversion_cds_fine conversion_cds_coarse --corner tt,ss_cold,ff_hot --out build/cds-ranges

# transistor transitions around the carries 255/256 and 511/512 beside the model's, at tt
carries: netlist cosim layout
	signoff sim benches/carries.toml carries --corner tt --out build/carries

# the offset over 100 fixed-seed samples, five times CI's
offset-100: netlist cosim layout
	signoff sim $(CONFIG) offset --corner tt --samples 100 --out build/offset-100

check: netlist cosim layout blocks flow
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

layout: build/layout/cdac.gds

# the committed plots, redrawn after a change to the layout or the circuits
PYTHON_EXE ?= python3

plots: layout datasheet-runs
	$(PYTHON_EXE) doc/cdac_layout.py
	$(PYTHON) doc/plots.py

# runs behind the datasheet curves, outside CI
# each folder is emptied first, so that a failed run cannot leave an older one to be drawn
PLOT_RUNS := build/plots

datasheet-runs: netlist cosim layout
	rm -rf $(PLOT_RUNS)/conversion $(PLOT_RUNS)/conversion_fine $(PLOT_RUNS)/conversion_coarse $(PLOT_RUNS)/conversion_cds $(PLOT_RUNS)/model $(PLOT_RUNS)/droop
	signoff sim $(CONFIG) conversion --corner tt,ss_cold,ff_hot --out $(PLOT_RUNS)/conversion
	signoff sim $(CONFIG) conversion_fine --corner tt,ss_cold,ff_hot --out $(PLOT_RUNS)/conversion_fine
	signoff sim $(CONFIG) conversion_coarse --corner tt,ss_cold,ff_hot --out $(PLOT_RUNS)/conversion_coarse
	signoff sim $(CONFIG) conversion_cds --corner tt,ss_cold,ff_hot --out $(PLOT_RUNS)/conversion_cds
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 --out $(PLOT_RUNS)/model
	signoff sim $(CONFIG) droop --corner ff_hot --out $(PLOT_RUNS)/droop

# curves from the runs already in build/plots
datasheet-plots:
	$(PYTHON) doc/plots.py

# magic exits 0 after a failed command, and the kit's via procedures only print when they draw nothing
build/layout/cdac.gds: layout/cdac.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/cdac.log 2>&1 < /dev/null
	@! grep -i "error\|must be at least\|invalid command\|can't " $(@D)/cdac.log || { rm -f $@; exit 1; }
	@test -s $@ || { cat $(@D)/cdac.log; exit 1; }

# the SAR logic through the kit's stock OpenROAD flow, logged in build/flow/flow.log
FLOW_RESULTS := build/flow/results/sky130hd/sar_logic/base

flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: rtl/sar_logic.sv flow/config.mk flow/sar_logic.sdc flow/run.sh
	flow/run.sh

cosim: build/cosim/sar_cosim.so

# vlnggen names the library after the first .v file and wants an empty folder
build/cosim/sar_cosim.so: rtl/sar_cosim.v rtl/sar_logic.sv
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen ../../rtl/sar_cosim.v ../../rtl/sar_logic.sv > vlnggen.log 2>&1
	@test -f $@ || { cat $(@D)/vlnggen.log; exit 1; }
	@# the harness wires the d_cosim outputs in the order that Verilator lists the ports
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' $(@D)/sar_cosim_obj_dir/outputs.h | tr '\n' ' ')" = "readout to_core " \
	  || { echo "$@: outputs not listed as readout, to_core"; cat $(@D)/sar_cosim_obj_dir/outputs.h; rm -f $@; exit 1; }
