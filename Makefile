# Mentune: build every view into build/, and run the tests and the sign-off.
#   make        netlists every xschem leaf cell and compiles the sequencer for d_cosim
#   make test   tcltest cases, then `signoff run` on each configuration in signoff/, then the pending list

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout test clean optables mc300 mc-cm crossings seq-tb flow model-records
all: netlists layout

# Parts of the build that live with their sources (the sequencer's compile for d_cosim, ...).
include $(wildcard mk/*.mk)

netlists: $(NETLISTS)

# Each leaf cell is its own subcircuit; its port order is the order of its pins in the schematic.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; exit 1; }

# The drawn cell: Magic runs the layout script in build/layout and writes the GDS there.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/gm_cell.gds build/layout/gm_cell_in.gds
layout: $(LAYOUTS)
$(LAYOUTS) &: layout/gm_cell.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag $(LAYOUTS)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > gm_cell.log 2>&1 \
	  < /dev/null || { cat gm_cell.log; exit 1; }
	@for f in $(LAYOUTS); do test -s $$f || { tail -20 build/layout/gm_cell.log; echo "no $$f"; exit 1; }; done

# Picture of the drawn cell (Magic under Xvfb, then netpbm); not part of `make test`.
doc/gm_cell_layout.png: build/layout/gm_cell.gds layout/gm_cell_png.tcl
	cd build/layout && xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/gm_cell_png.tcl) > gm_cell_png.log 2>&1 < /dev/null
	pnmtopng build/layout/gm_cell.pnm > $@

clean:
	rm -rf build

# The tests: the measurement code's tcltest cases, then the sign-off of each configuration in
# signoff/ (the project's sign-off is the `signoff` command; only SIGNOFF PASS is signed off),
# then the list of what is still open.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	tclsh tests/all.tcl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending (open rows and parts)"; cat signoff/pending

# The sequencer's self-checking testbench by hand, built and run in build/seq_tb (signoff runs the
# same script as the bench seq_tb).
seq-tb:
	tclsh benches/seq_tb.tcl

# Current-source headroom and node-pair CM (the source_headroom and swing_cm rows) at ss_cold and
# ff_hot, each at 1.7 and 1.9 V, with the device table of each run. Not part of `make test`.
OPTABLE_RUNS := ss_cold:1.7 ss_cold:1.9 ff_hot:1.7 ff_hot:1.9
optables: all
	@set -e; for run in $(OPTABLE_RUNS); do corner=$${run%%:*}; vdd=$${run##*:}; \
	  signoff sim signoff/mentune.toml optable --corner $$corner --at vdd=$$vdd --out build/optables/$$corner-$$vdd; \
	  echo "== optable $$corner, $$vdd V"; grep -h '^#\|^note\|=' build/optables/$$corner-$$vdd/spec/optable/*/command.log; done

# Mismatch at 300 samples at tt and the per-block split of the cutoff and offset spread; the
# design review quotes build/mc300/split.txt. Not part of `make test`.
mc300: all
	signoff sim signoff/mentune.toml mc --corner tt --samples 300 --out build/mc300
	tclsh tools/mc_split.tcl build/mc300 | tee build/mc300/split.txt

# The node pairs' CM under 30-sample mismatch at the slow-cold and fast-hot corners (the
# cm_mismatch rows run at tt only); the datasheet records it. Not part of `make test`.
MC_CM_CORNERS := ss_cold ff_hot
mc-cm: all
	@set -e; for corner in $(MC_CM_CORNERS); do \
	  signoff sim signoff/mentune.toml mc --corner $$corner --samples 30 --out build/mc-cm/$$corner; done

# The sequencer through the stock OpenROAD flow on sky130hd into build/flow (the seq_flow bench
# reruns it from an empty folder). Yosys's abc hangs when TERM is unset or dumb and TMPDIR is a
# long path, so both are set. Not part of `make test`.
FLOW_HOME ?= /opt/orfs/flow
flow:
	TMPDIR=/tmp TERM=xterm $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk)

# Each block's shortest bench at the crossings of the specification's ranges (tools/crossings.toml),
# one run a corner and bench; a failing run is recorded, not fatal. The design review quotes
# build/crossings/summary.txt. Not part of `make test`; `make -j4 crossings` runs four at once.
CROSS_CORNERS := ss_cold_hv ff_hot_lv ss_lowrc_lv ss_lowrc_hv ff_highrc_lv ff_highrc_hv ff_cold_lowrc_hv
CROSS_BENCHES := startup tune_dac_dc trim wakeup
CROSS_RUNS    := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),build/crossings/$(c)--$(b).txt))
crossings: $(CROSS_RUNS)
	cat $(CROSS_RUNS) > build/crossings/summary.txt
	cat build/crossings/summary.txt

build/crossings/%.txt: | all
	@mkdir -p $(@D)
	-signoff sim tools/crossings.toml $(lastword $(subst --, ,$*)) --corner $(firstword $(subst --, ,$*)) \
	  --out build/crossings/$* > $@ 2>&1; echo "exit $$? ($*)" >> $@

# Model records at tt, ss_cold and ff_hot: cutoff over the 32 codes (transistor codes beside),
# IM3 against tone amplitude (IIP3) and the output noise density from 10 kHz to 100 MHz, into
# build/records/CORNER; doc/datasheet.md quotes them. Not part of `make test`.
model-records: all
	$(MAKE) -j3 record-tt record-ss_cold record-ff_hot
	tclsh tools/records.tcl build/records | tee build/records/summary.txt
record-%:
	signoff sim signoff/mentune.toml model_records --corner $* --out build/records/$*
