# Chopped Gm-C level-crossing encoder

SIGNOFF ?= signoff
CONFIG  := signoff/encoder.toml
MODEL   := build/model/encoder_model.vvp
PARAMS  ?= tests/cases/typical.params

.PHONY: all model test tcltest signoff encoder plateau graze two-tone clean

all: model

model: $(MODEL)

$(MODEL): model/encoder_model.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $<

tcltest: model
	tclsh tests/all.tcl

signoff: model
	$(SIGNOFF) run $(CONFIG)

test: tcltest signoff

# the main job: the transistor encoder at typical, with its tokens and SNDR
encoder: model
	$(SIGNOFF) sim $(CONFIG) encoder --corner typical
	@grep -E "tokens|sndr|count|power" build/signoff/encoder.sim.encoder/spec/encoder/typical/command.log

# model sweeps whose results are recorded in doc/sweeps.md
plateau: model
	tclsh model/sweep.tcl plateau -params $(PARAMS)

graze: model
	tclsh model/sweep.tcl graze -params $(PARAMS)

two-tone: model
	tclsh model/sweep.tcl two-tone -params $(PARAMS)

clean:
	rm -rf build
