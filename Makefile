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
PYTHON_EXE ?= python3
LAYOUT  := build/layout

layout: $(LAYOUT)/wtv_bias.gds $(LAYOUT)/wtv_vdelay.gds

# The old GDS is removed first, so that a script that stops half-way is
# caught by test -s. Magic itself exits 0 after a script error. The delay
# element's Activ and GatPoly no-fill marks are added after Magic.
$(LAYOUT)/wtv_vdelay.gds: layout/wtv_vdelay.tcl layout/nofill.py
	@mkdir -p $(LAYOUT)/wtv_vdelay
	rm -f $@
	cd $(LAYOUT)/wtv_vdelay && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/wtv_vdelay.tcl </dev/null
	test -s $@
	$(PYTHON_EXE) layout/nofill.py $@

$(LAYOUT)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT)/$*
	rm -f $@
	cd $(LAYOUT)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	test -s $@

# The kit's filler on a sealed copy of the delay element must place no
# tile under its fill block
.PHONY: fill

fill: $(LAYOUT)/wtv_vdelay.gds
	$(PYTHON_EXE) layout/fillcheck.py $< build/fill

# Picture of the core for the datasheet, committed as doc/core_layout.png

plot: layout
	$(PYTHON_EXE) layout/plot.py doc/core_layout.png $(LAYOUT)/wtv_bias.gds $(LAYOUT)/wtv_vdelay.gds

# Core extracted by Magic through signoff, then parallel units merged. The
# configuration's merged netlist is set empty, so that Magic's own is written.
MERGED := build/merged

extracted: $(MERGED)/wtv_bias.spice $(MERGED)/wtv_vdelay.spice

# A merged device carries one width error drawn for all its units, so the
# groups are split into devices of at most MERGE_GROUP units.
MERGE_GROUP := 16

$(MERGED)/%.spice: $(LAYOUT)/%.gds analog/%.sp tcl/merge.tcl
	@mkdir -p $(MERGED)
	$(SIGNOFF) extract signoff/core.toml $* -D merged=
	tclsh tcl/merge.tcl -group $(MERGE_GROUP) build/extracted/$*.spice $@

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

test: cosim tcltest antenna density pins fill signoff

clean:
	rm -rf build spec

# Shortest benches at the crossings of the specification's ranges, outside
# CI. Each bench runs once at each crossing (por over 20 samples); a missed
# row is recorded and the run goes on.
.PHONY: crossings

CROSSINGS        := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES := edge powerup por iq trim latency history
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

# Firing memory at 100 ns and 1 us spacing at every corner, outside CI,
# which holds 100 ns alone
.PHONY: history

HISTORY_OUT := build/history

history: extracted
	@rm -rf $(HISTORY_OUT)
	@status=0; \
	$(SIGNOFF) sim -j 3 --out $(HISTORY_OUT) $(CONFIG) history --corner tt,slow,fast \
	  --at spacing=100n,1u > $(HISTORY_OUT).txt 2>&1 || status=1; \
	cat $(HISTORY_OUT).txt; exit $$status

# Latency over the mismatch samples with every block's mismatch on, then one
# block at a time, outside CI: code 0 at tt, and codes 0 and 31 of one run
# at tt, slow and fast. The netlists are copied first and every variant is
# made from the copies, so a rebuild of build/ during the run cannot mix
# them. MATCHING_MERGED and MATCHING_EXTRACTED can name a saved copy of the
# core's netlists. MATCHING_LONG_SAMPLES is the sample count of the code-0
# run with every block on and wtv_bias unmerged, MATCHING_SAMPLES that of
# every other run. The table is build/matching/table.txt.
.PHONY: matching

MATCHING_CONFIG       := bench/matching.toml
MATCHING_OUT          := build/matching
MATCHING_SAMPLES      ?= 20
MATCHING_LONG_SAMPLES ?= 100
MATCHING_JOBS         ?= 3
MATCHING_MERGED       ?= $(MERGED)
MATCHING_EXTRACTED    ?= build/extracted
MATCHING_STDCELL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

matching: cosim
	@test -x /usr/bin/time || { echo "matching: GNU time (Debian package time) is needed"; exit 1; }
	@for file in $(MATCHING_MERGED)/wtv_bias.spice $(MATCHING_MERGED)/wtv_vdelay.spice \
	    $(MATCHING_EXTRACTED)/wtv_bias.spice; do \
	  test -s $$file || { echo "matching: $$file is missing (make extracted)"; exit 1; }; \
	done
	@for config in $$(tclsh tcl/matching.tcl configurations); do \
	  tclsh tcl/matching.tcl arguments $$config $(MATCHING_SAMPLES) $(MATCHING_LONG_SAMPLES) > /dev/null || exit 1; \
	done
	@rm -rf $(MATCHING_OUT)
	@mkdir -p $(MATCHING_OUT)/runs $(MATCHING_OUT)/source/merged \
	  $(MATCHING_OUT)/source/extracted $(MATCHING_OUT)/source/analog
	cp $(MATCHING_MERGED)/wtv_bias.spice $(MATCHING_MERGED)/wtv_vdelay.spice $(MATCHING_OUT)/source/merged/
	cp $(MATCHING_EXTRACTED)/wtv_bias.spice $(MATCHING_OUT)/source/extracted/
	cp analog/*.sp $(MATCHING_OUT)/source/analog/
	tclsh tcl/matching.tcl prepare $(MATCHING_OUT) $(MATCHING_STDCELL)
	@cd $(MATCHING_OUT)/source && md5sum */* > ../source.md5
	@status=0; \
	for config in $$(tclsh tcl/matching.tcl configurations); do \
	  echo "matching: $$config"; \
	  /usr/bin/time -a -o $(MATCHING_OUT)/cpu.txt -f "$$config %e %U %S" \
	    $(SIGNOFF) sim -j $(MATCHING_JOBS) --out $(MATCHING_OUT)/runs/$$config $(MATCHING_CONFIG) \
	    $$(tclsh tcl/matching.tcl arguments $$config $(MATCHING_SAMPLES) $(MATCHING_LONG_SAMPLES)) \
	    > $(MATCHING_OUT)/runs/$$config.txt 2>&1 || status=1; \
	  grep -e "^latency" $(MATCHING_OUT)/runs/$$config.txt; \
	done; \
	tclsh tcl/matching.tcl table $(MATCHING_OUT) $(MATCHING_SAMPLES) $(MATCHING_LONG_SAMPLES) || status=1; \
	exit $$status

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

# Antenna and density of the drawn core in the kit's KLayout deck, one cell
# at a time on one thread, in make test. The runner's own status is not the
# test: tcl/klayout.tcl reads each report, and a report that is missing or
# cannot be read fails. Antenna fails on any violation. Density only
# reports, since the cells are not finished tiles. The runner's
# --density_thr sets KLayout's threads for the antenna deck as well.
.PHONY: antenna density

CORE_CELLS := wtv_bias wtv_vdelay
KIT_DRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

antenna density: layout
	@rm -rf build/$@ && mkdir -p build/$@
	@for cell in $(CORE_CELLS); do \
	  $(PYTHON_EXE) $(KIT_DRC) --path=$(LAYOUT)/$$cell.gds --$@_only --mp=1 --density_thr=1 \
	    --run_dir=$(CURDIR)/build/$@/$$cell > build/$@/$$cell.txt 2>&1; \
	done; \
	tclsh tcl/klayout.tcl $@ build/$@ $(CORE_CELLS) > build/$@/summary.txt; \
	status=$$?; cat build/$@/summary.txt; exit $$status

# Ports at the cell edge, one cell at a time, in make test. Magic reads each
# GDS and writes its bounding box and port shapes to build/pins/CELL.txt,
# and tcl/pins.tcl fails on any port shape that reaches no edge of the box,
# and on a file that is missing or cannot be read.
.PHONY: pins

PINS := build/pins

pins: layout
	@rm -rf $(PINS) && mkdir -p $(PINS)
	@status=0; \
	for cell in $(CORE_CELLS); do \
	  mkdir -p $(PINS)/$$cell; \
	  ( cd $(PINS)/$$cell && PINS_GDS=$(CURDIR)/$(LAYOUT)/$$cell.gds PINS_CELL=$$cell \
	    PINS_SCHEMATIC=$(CURDIR)/analog/$$cell.sp \
	    PINS_OUT=$(CURDIR)/$(PINS)/$$cell.txt \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/tcl/pins_magic.tcl </dev/null \
	    > $(CURDIR)/$(PINS)/$$cell.log 2>&1 ) \
	    || { echo "$$cell: Magic failed, see $(PINS)/$$cell.log"; status=1; }; \
	done; \
	tclsh tcl/pins.tcl $(PINS) $(CORE_CELLS) || status=1; \
	exit $$status
