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

.PHONY: all netlists rtl layout chain test unit logic-test signoff blocks reference mismatch crossed clean \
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

RTL := rtl/sequencer.sv

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_cells.spice

build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

build/rtl/sequencer_cells.spice: $(RTL) rtl/synth.ys rtl/cells_to_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/synth.log -s rtl/synth.ys
	$(PYTHON) rtl/cells_to_spice.py $(@D)/sequencer_cells.v > $@

logic-test: $(RTL) tb/sequencer_tb.sv
	@mkdir -p build/tb
	iverilog -g2012 -o build/tb/sequencer_tb.vvp $(RTL) tb/sequencer_tb.sv
	vvp -n build/tb/sequencer_tb.vvp | tee build/tb/sequencer_tb.log
	@grep -q '^sequencer_tb PASS' build/tb/sequencer_tb.log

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
