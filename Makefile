# ----------------------------------------------------------------------------
# Makefile   build, sign-off and tests of wimtransmitvernier
# ----------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/channel.toml
COSIM   := build/cosim

.PHONY: all cosim run run_check plots layout extracted plot tcltest signoff test clean

all: cosim

# Logic and stimulus for ngspice d_cosim
cosim: $(COSIM)/wtv_channel.vvp $(COSIM)/wtv_latency.vvp

COSIM_SOURCES := rtl/wtv_logic.sv bench/wtv_channel_stim.sv bench/wtv_channel_cosim.sv

$(COSIM)/wtv_channel.vvp: $(COSIM_SOURCES)
	@mkdir -p $(COSIM)
	iverilog -g2012 -s wtv_channel_cosim -o $@ $^

$(COSIM)/wtv_latency.vvp: $(COSIM_SOURCES)
	@mkdir -p $(COSIM)
	iverilog -g2012 -s wtv_channel_cosim -DLATENCY -o $@ $^

# Core layout, written by Magic under build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT  := build/layout

layout: $(LAYOUT)/wtv_bias.gds $(LAYOUT)/wtv_vdelay.gds

$(LAYOUT)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT)/$*
	cd $(LAYOUT)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	test -s $@

# Picture of the core for the datasheet, committed as doc/core_layout.png
PYTHON_EXE ?= python3

plot: layout
	$(PYTHON_EXE) layout/plot.py doc/core_layout.png $(LAYOUT)/wtv_bias.gds $(LAYOUT)/wtv_vdelay.gds

# Core extracted by Magic through signoff, then parallel units merged. The
# configuration's merged netlist is set empty, so that Magic's own is written.
MERGED := build/merged

extracted: $(MERGED)/wtv_bias.spice $(MERGED)/wtv_vdelay.spice

$(MERGED)/%.spice: $(LAYOUT)/%.gds analog/%.sp tcl/merge.tcl
	@mkdir -p $(MERGED)
	$(SIGNOFF) extract signoff/core.toml $* -D merged=
	tclsh tcl/merge.tcl build/extracted/$*.spice $@

# Channel fired at loads of the user's own (count,code each), with the firing
# times against the ideal scale. The arguments are checked before anything
# is built.
LOADS  ?= 2,0 2,31 3,0 3,10 4,21
TRIM   ?= 16
WIDTH  ?= 0
CORNER ?= tt
RUN_ARGUMENTS = -loads "$(LOADS)" -trim "$(TRIM)" -width "$(WIDTH)" -corner "$(CORNER)"

run: run_check cosim extracted
	@SIGNOFF=$(SIGNOFF) tclsh bench/run.tcl $(RUN_ARGUMENTS)

run_check:
	@tclsh bench/run.tcl -check $(RUN_ARGUMENTS)

# Datasheet plots from the results of a channel sign-off run (trim logs,
# values.csv, the edge and model benches' run folders)
SPEC  ?= build/signoff/channel/spec
OUT   ?= doc
PLOTS ?= delay_dnl span_samples output_pulse oneshot_widths delay_law

plots:
	tclsh doc/plots.tcl -spec $(SPEC) -out $(OUT) $(PLOTS)

tcltest:
	tclsh tests/all.tcl

# Both configurations run, whichever fails first. The model's tt parameters
# (for the channel's rebuilt check) and the routed logic (for its flow
# bench) are made beside the core's run.
signoff: cosim extracted
	@status=0; \
	$(MAKE) --no-print-directory $(MODEL)/wtv_params_tt.svh > build/params.txt 2>&1 & params=$$!; \
	$(MAKE) --no-print-directory flow > build/flow.txt 2>&1 & flow=$$!; \
	$(SIGNOFF) run signoff/core.toml || status=1; \
	wait $$params || { cat build/params.txt; status=1; }; \
	wait $$flow || { cat build/flow.txt; status=1; }; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

test: cosim tcltest signoff

clean:
	rm -rf build spec

# Shortest benches at the crossings of the specification's ranges, outside
# CI. Each bench runs once at each crossing (por over 20 samples); a missed
# row is recorded and the run goes on.
.PHONY: crossings

CROSSINGS        := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES := edge powerup por iq trim latency
CROSSING_OUT     := build/crossings

crossings: cosim extracted
	@test -x /usr/bin/time || { echo "crossings: GNU time (Debian package time) is needed"; exit 1; }
	@rm -rf $(CROSSING_OUT) && mkdir -p $(CROSSING_OUT)
	@for bench in $(CROSSING_BENCHES); do \
	  for crossing in $(CROSSINGS); do \
	    samples=; if [ $$bench = por ]; then samples="--samples 20"; fi; \
	    echo "$$bench at $$crossing"; \
	    /usr/bin/time -a -o $(CROSSING_OUT)/cpu.txt -f "$$bench $$crossing %U %S" \
	      $(SIGNOFF) sim -j 2 --out $(CROSSING_OUT)/$$bench.$$crossing \
	      bench/crossings.toml $$bench --corner $$crossing $$samples \
	      > $(CROSSING_OUT)/$$bench.$$crossing.txt 2>&1 \
	      || echo "$$bench $$crossing exit $$?" >> $(CROSSING_OUT)/failed.txt; \
	    grep -e "^$$bench " -e "^row " $(CROSSING_OUT)/$$bench.$$crossing.txt \
	      | tee -a $(CROSSING_OUT)/figures.txt; \
	  done; \
	done

# Logic through the kit's stock OpenROAD flow, under build/flow, with its
# markers and slack; the flow bench reads and times the same routed design
.PHONY: flow

flow:
	tclsh flow/run.tcl

# Tt parameters of the channel model from the model bench's block runs,
# and their committed copy
.PHONY: params

MODEL := build/model

$(MODEL)/wtv_params_tt.svh: bench/model.tcl tcl/model.tcl $(wildcard analog/*.sp) \
		$(MERGED)/wtv_bias.spice $(MERGED)/wtv_vdelay.spice
	@rm -rf $(MODEL)/sim && mkdir -p $(MODEL)
	@# The rows of the bench stay unmeasured here, so signoff's status is not
	@# the test; the include exists only if every block run went through.
	-$(SIGNOFF) sim $(CONFIG) model --corner tt -D modelargs=--params-only --out $(MODEL)/sim
	cp $(MODEL)/sim/spec/model/tt/model/wtv_params_tt.svh $@

params: $(MODEL)/wtv_params_tt.svh
	cp $< model/wtv_params_tt.svh
