# ============================================================================
# Makefile  --  netlists, co-simulation library, tests and sign-off
# ============================================================================

SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
CELLS      := docc mocca bias ls comp lag trim_r1 trim_r2 trim_rc
NETLISTS   := $(CELLS:%=$(BUILD)/xschem/%.spice)
COSIM      := $(BUILD)/cosim/cal_search.vvp
MODEL      := $(BUILD)/model/model_tb.vvp
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS        := $(patsubst layout/%.tcl,$(BUILD)/gds/%.gds,$(wildcard layout/*.tcl))

.PHONY: all netlists cosim model model-yield model-thd gds generated test signoff calibrate crossings plots check flow logic reset clean

all: netlists cosim model gds

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

# Several xschem runs started together can exit with no netlist unless the
# undo buffer is kept in memory and ~/.xschem exists.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ---------------------------------------------------------------- layouts
# Each script draws its block in Magic and writes the GDS named by GDS_OUT;
# both source the drawing steps they share from layout/shared.
gds: $(GDS)

$(BUILD)/gds/%.gds: layout/%.tcl layout/shared/draw.tcl
	@mkdir -p $(@D)
	cd $(@D) && GDS_OUT=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null
	@test -s $@ || { echo "magic wrote no GDS for $<"; exit 1; }

# ---------------------------------------------------------------- generated sources
generated:
	tclsh xschem/gen_trim.tcl
	tclsh spice/gen_trim.tcl
	tclsh tests/cases/gen_cases.tcl

# ---------------------------------------------------------------- search logic
cosim: $(COSIM)

$(COSIM): rtl/cal_search.sv rtl/cal_search_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------- flow
# The stock ORFS flow of the search logic, then its slacks, routing
# violations and strobe and sample delays; RTL=FILE runs another source.
flow:
	@mkdir -p $(BUILD)/flow
	tclsh scripts/flow_run.tcl $(BUILD)/flow $(RTL)

# Self-checking bench around the model and the reset test, both in Icarus
logic reset:
	signoff sim signoff/biquad.toml $@ --corner tt --samples 0 -j 1 --out $(BUILD)/sim/$@

# ---------------------------------------------------------------- real-number model
# The model bench compiles its own copy in its run folder; this one only
# catches a model that no longer elaborates.
model: $(MODEL)

$(MODEL): model/model_tb.sv model/biquad_model.sv rtl/cal_search.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Long records of the model outside CI, from the model.params of a finished
# model bench run: PARAMS names the folder that holds it, by default the tt
# run of the last whole sign-off (make check). model-yield runs 1000 draws
# on JOBS workers.
PARAMS     ?= $(BUILD)/signoff/biquad/spec/model/tt
JOBS       ?= 4
DRAW       := $(BUILD)/model/model_draw.vvp
TONE       := $(BUILD)/model/model_thd.vvp

$(DRAW): model/model_tb.sv model/model_draw.sv model/biquad_model.sv rtl/cal_search.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(TONE): model/model_thd.sv model/biquad_model.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

model-yield: $(DRAW)
	tclsh scripts/model_yield.tcl $(PARAMS) $(JOBS) $(DRAW) $(BUILD)

model-thd: $(TONE)
	tclsh scripts/model_thd.tcl $(PARAMS) $(TONE) $(BUILD)

# ---------------------------------------------------------------- checks
test:
	tclsh tests/measure_test.tcl

CONFIGS    := biquad docc mocca

signoff: all
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

# Own tests, generated sources against their generators, then the whole
# sign-off; the tests' summary line is printed again last.
check: all
	@mkdir -p $(BUILD)
	tclsh tests/measure_test.tcl | tee $(BUILD)/test.log
	$(MAKE) generated
	git diff --exit-code -- xschem spice tests/cases
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done
	@tail -n 1 $(BUILD)/test.log

# Block benches at the crossings of the ranges, outside CI; the logs go
# into the design review by hand. The DOCCII and the MO-CCCA are simulated
# from their extracted layouts, as in the sign-off.
CROSS_BENCHES := ac trim comp stab startup headroom lsx
CROSS_CORNERS := ss_hv_cold ff_lv_hot ss_rclow_cold ss_rclow_hot ff_rchigh_cold ff_rchigh_hot

crossings: all
	@mkdir -p $(BUILD)/crossings
	signoff extract signoff/biquad.toml docc mocca
	for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
	        --out $(BUILD)/crossings/$$bench.$$corner | tee $(BUILD)/crossings/$$bench.$$corner.log || exit 1; \
	done; done
	for corner in ss_rclow_cold ff_rchigh_hot; do \
	    signoff sim benches/crossings.toml top --corner $$corner --samples 0 -j 1 \
	        --out $(BUILD)/crossings/top.$$corner | tee $(BUILD)/crossings/top.$$corner.log || exit 1; \
	done

# Datasheet curves from the last whole sign-off run of the biquad and the
# model's long records in build/ (make model-thd runs here, make
# model-yield must have run); gnuplot comes from Debian.
plots: model-thd
	command -v gnuplot >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	tclsh scripts/plots.tcl $(BUILD)/signoff/biquad/spec $(BUILD) doc

# f0 before and after the start-up trim at typical
calibrate: all
	signoff sim signoff/biquad.toml top --corner tt --samples 0

clean:
	rm -rf $(BUILD)
