# Chopped Gm-C level-crossing encoder

SIGNOFF ?= signoff
CONFIG  := signoff/encoder.toml
MODEL   := build/model/encoder_model.vvp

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

# model sweeps whose results are recorded in doc/sweeps.md
plateau: model
	tclsh model/sweep.tcl plateau

graze: model
	tclsh model/sweep.tcl graze

two-tone: model
	tclsh model/sweep.tcl two-tone

clean:
	rm -rf build
