# ----------------------------------------------------------------------------
# Makefile   build, sign-off and tests of wimtransmitvernier
# ----------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/channel.toml
COSIM   := build/cosim

.PHONY: all cosim run tcltest signoff test clean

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

# Channel at tt, with its firing times
run: cosim
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	@grep -h '^channel:' build/signoff/channel.sim.channel/spec/channel/tt/*.log

tcltest:
	tclsh tests/all.tcl

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

test: cosim tcltest signoff

clean:
	rm -rf build spec
