# Chopped Gm-C level-crossing encoder

SIGNOFF ?= signoff
CONFIG  := signoff/encoder.toml
MODEL   := build/model/encoder_model.vvp
DRAWN   := chopper router toggle comparator
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PARAMS  ?= tests/cases/typical.params
PYTHON_EXE ?= python3

.PHONY: all model test tcltest signoff layout layout-png encoder plateau graze two-tone stop-cut clean

all: model

model: $(MODEL)

$(MODEL): model/encoder_model.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $<

tcltest: model
	tclsh tests/all.tcl

signoff: model layout
	$(SIGNOFF) run $(CONFIG)
	for cell in $(DRAWN); do $(SIGNOFF) run signoff/$$cell.toml || exit 1; done

test: tcltest signoff

# drawn cells, one Magic script each
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/chopper.gds build/layout/router.gds: layout/row_cell.tcl

build/layout/%.gds: layout/%.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< > build/layout_$*.log 2>&1
	@if grep -q "^Error" build/layout_$*.log || test ! -s $@; then cat build/layout_$*.log; exit 1; fi
	$(PYTHON_EXE) layout/extblock.py $@

# pictures of the drawn cells for the documents, cut to a palette to stay small
layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py $(DRAWN)
	for cell in $(DRAWN); do convert doc/layout_$$cell.png -strip -colors 32 -define png:compression-level=9 PNG8:doc/layout_$$cell.png; done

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

# the short deck behind the timestep failure notes, with the kit's typical models
stop-cut:
	mkdir -p build/stop_cut
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/stop_cut/
	{ echo "* stop cut, typical"; \
	  for lib in cornerMOSlv.lib:mos_tt cornerRES.lib:res_typ cornerCAP.lib:cap_typ; do \
	    echo ".lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/$${lib%%:*} $${lib##*:}"; done; \
	  sed 's#\.\./\.\./#$(CURDIR)/#; s#\.\./delay_line#$(CURDIR)/benches/delay_line#' benches/diagnosis/stop_cut.spice | tail -n +2; \
	} > build/stop_cut/stop_cut.sp
	cd build/stop_cut && { PDK=ihp-sg13g2 ngspice -b stop_cut.sp -o stop_cut.log; grep -i "timestep\|analysis time" stop_cut.log || true; }
