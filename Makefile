PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_25C_1v80
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
FRONTEND_GDS := build/layout/rx_frontend.gds

.PHONY: lane test pytest signoff layout layout-plot sweep crossed satrim channel-fit plots flow

# LANE AT TYPICAL
lane:
	signoff sim signoff/batwire.toml lane --corner $(TYPICAL)
	cp build/signoff/batwire/spec/lane/$(TYPICAL)/eye.png doc/eye_tt.png

# LAYOUT
# Magic can end with status 0 after a failed script, so the GDS is removed
# first and its presence is the test.
layout:
	rm -f $(FRONTEND_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rx_frontend.tcl < /dev/null
	@test -s $(FRONTEND_GDS) || { echo "layout: $(FRONTEND_GDS) was not written"; exit 1; }

layout-plot: layout
	$(PYTHON_EXE) -m batwire.layoutplot $(FRONTEND_GDS) doc/rx_frontend_layout.png

# TESTS AND SIGN-OFF
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	$(PYTHON) -m batwire.benchtimes build/signoff; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# SWEEPS AND GENERATED FILES
sweep:
	$(PYTHON) -m batwire.sweep

crossed:
	$(PYTHON) -m batwire.crossed

satrim: layout
	$(PYTHON) -m batwire.satrimrun

channel-fit:
	$(PYTHON) -m batwire.channel

flow:
	$(PYTHON) -m batwire.flow --build build/flow/make --summary runs/flow/summary.txt

plots:
	$(PYTHON) -m batwire.channel --plot doc/channel_loss.png
