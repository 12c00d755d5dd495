# ------------------------------------------------------------------------------
# Makefile                 poplar-strip build, benches and tests
# ------------------------------------------------------------------------------

SHELL        := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK   := ihp-sg13g2
PYTHON       ?= python3
XSCHEMRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG       := signoff/strip.toml
CORNERS      := tt ss_cold ss_hot ff_hot
JOBS         ?= 5
SPACE        := $(subst ,, )
COMMA        := ,


.DELETE_ON_ERROR:

LEAVES       := bias lnta phases sampler gm_if csbpf header
NETLISTS     := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists rtl flow layout chain test unit logic-test signoff blocks reference mismatch iip3 crossed clean \
        model model-typical model-sweep model-mismatch

all: netlists rtl layout chain

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem leaves some runs without a netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.xschem.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.xschem.log)"; exit 1; }

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/sampler.gds

build/layout/sampler.gds: layout/sampler.tcl
	@mkdir -p $(@D) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/sampler.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see $(@D)/sampler.log)"; exit 1; }

doc/sampler_layout.png: build/layout/sampler.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/plot.py

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

RTL         := rtl/sequencer.sv
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v

rtl: build/rtl/sequencer.vvp build/flow/sequencer_routed.spice

build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer -o $@ -l $(KIT_VERILOG) $(RTL)

# ------------------------------------------------------------------------------
# Sequencer flow
# ------------------------------------------------------------------------------
# The sleep and power decks simulate the routed netlist.

export FLOW_HOME ?= /opt/orfs/flow
FLOW_SOURCES := $(RTL) flow/config.mk flow/sequencer.sdc flow/make_tracks.tcl flow/fastroute.tcl \
                flow/report.tcl flow/run.py measure/flow_report.py

flow: build/flow/sequencer_routed.spice

build/flow/timing_slow.rpt: $(FLOW_SOURCES)
	$(PYTHON) flow/run.py $(@D)

build/flow/sequencer_routed.spice: build/flow/timing_slow.rpt flow/cdl_to_spice.py
	$(PYTHON) flow/cdl_to_spice.py $(@D)/results/ihp-sg13g2/sequencer/base/6_final.cdl > $@

# the sequencer's bench in Icarus and Verilator and its reset test in Icarus
logic-test:
	@mkdir -p build/logic
	set -o pipefail; SIGNOFF_DIR=build/logic $(PYTHON) measure/logic.py tb/sequencer_tb.f tb/sequencer_reset_tb.f \
	    | tee build/logic/figures.txt
	@grep -qx 'failures = 0' build/logic/figures.txt && grep -qx 'unknown_outputs = 0' build/logic/figures.txt

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------

MODEL        := model/strip_model.sv model/strip_typical.svh tb/strip_model_tb.sv
VERILATOR    := verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY

build/model/strip_model.vvp: $(MODEL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ model/strip_model.sv tb/strip_model_tb.sv

build/model/verilator/strip_model: $(MODEL)
	@mkdir -p $(@D)
	$(VERILATOR) --top-module strip_model_tb -Mdir $(@D) -o strip_model model/strip_model.sv tb/strip_model_tb.sv \
	    > build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }

# the typical set in both simulators, which must write the same samples
model: build/model/strip_model.vvp build/model/verilator/strip_model
	vvp -n build/model/strip_model.vvp +out=build/model/icarus.dat
	build/model/verilator/strip_model +out=build/model/verilator.dat
	cmp build/model/icarus.dat build/model/verilator.dat

# renews the committed typical set from the model bench at tt
model-typical: netlists layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/signoff/model_typical
	cp build/signoff/model_typical/spec/model/tt/strip_params.svh model/strip_typical.svh

# passband, image, RF-node and shaping sweeps of the typical set, with the
# transistor gain and rejection of the chain at tt beside the model
model-sweep: build/model/strip_model.vvp
	set -o pipefail; $(PYTHON) measure/model_sweep.py --plot doc/model_response.png --strip 37.83 48.73 \
	    | tee build/model/sweep.md

# 100 fixed-seed mismatch samples of the block parameters at tt, each through the model
model-mismatch: netlists layout
	signoff sim $(RECORDS) model_sample --corner tt --samples 100 -j $(JOBS) --out build/signoff/model_mismatch

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

chain: netlists rtl
	signoff sim $(CONFIG) chain --corner tt

# gm, RF ratio, output resistance and leak share of each block at the four corners
BLOCK_BENCHES := lnta_ac gm_if_ac frontend_wake sampler_pole csbpf_pole phases_timing header_drop

blocks: netlists
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

# ------------------------------------------------------------------------------
# Records too long for CI
# ------------------------------------------------------------------------------
# Each run has a folder of its own under build/signoff, so runs can go side by
# side with make -j.

RECORDS      := records/records.toml
CROSSED      := ss_cold_hv ff_hot_lv ss_cold_bcs ss_hot_bcs ff_hot_wcs
CROSS_BENCHES:= lnta_ac gm_if_ac sampler_pole csbpf_pole phases_timing header_drop loops startup

# 2 us wakes at ss_cold and at tt with the first two mismatch samples; sample 1
# settles slowest of the six in the chain, and signoff draws samples from 1 up
reference: netlists rtl layout
	signoff sim $(RECORDS) reference --corner ss_cold --samples 0 --out build/signoff/reference_ss_cold
	signoff sim $(RECORDS) reference --corner tt --samples 2 -j 3 --out build/signoff/reference_tt_mismatch

# six fixed-seed mismatch samples of the chain where gain and rejection are worst
mismatch: netlists rtl layout
	signoff sim $(CONFIG) chain --corner ss_hot --samples 6 -j $(JOBS) --out build/signoff/mismatch_ss_hot
	signoff sim $(CONFIG) chain --corner ff_hot --samples 6 -j $(JOBS) --out build/signoff/mismatch_ff_hot

# two-tone levels at every corner on transistors; each level a run of its own
IIP3_LEVELS  := 2e-3,3.5e-3,5e-3

iip3: netlists rtl layout
	@for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) twotone --corner $$corner --samples 0 --at amp_tone=$(IIP3_LEVELS) \
	        -j $(JOBS) --out build/signoff/iip3_$$corner || exit 1; done

# wake-up transient of the chain at tt, for the datasheet
doc/wake.png: measure/plot_wake.py
	signoff sim $(CONFIG) chain --corner tt --samples 0 --out build/signoff/wake_tt
	cd measure && $(PYTHON) plot_wake.py ../build/signoff/wake_tt/spec/chain/tt ../$@

# each block's shortest bench at the crossed corners, the corners side by side;
# a bench that fails at a crossing is reported and the others still run
crossed: netlists rtl layout
	@failed=""; for bench in $(CROSS_BENCHES); do \
	    signoff sim $(RECORDS) $$bench --corner $(subst $(SPACE),$(COMMA),$(CROSSED)) --samples 0 \
	        -j $(JOBS) --out build/signoff/crossed_$$bench || failed="$$failed $$bench"; done; \
	if [ -n "$$failed" ]; then echo "crossed: failed:$$failed"; exit 1; fi

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m unittest discover -s measure -p 'test_*.py'

test: netlists rtl layout model unit logic-test signoff

signoff: netlists rtl layout
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; done

clean:
	rm -rf build
