PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_25C_1v80
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
FRONTEND_GDS := build/layout/rx_frontend.gds

.PHONY: lane test pytest signoff layout layout-plot sweep crossed satrim survival hot-corner channel-fit plots flow

# LANE AT TYPICAL
lane:
	signoff sim signoff/batwire.toml lane --corner $(TYPICAL)
	cp build/signoff/batwire/spec/lane/$(TYPICAL)/eye.png doc/eye_tt_extracted.png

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

# The configurations run one after the other, each on every core. Side by side each
# would take every core, and a bench would then wait for cores and run into its
# time-out by chance.
signoff: layout
	@mkdir -p build/logs; status=0; cores=$$(nproc); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j $$cores $$config > build/logs/signoff_$$name.log 2>&1 || status=1; \
	  cat build/logs/signoff_$$name.log; \
	done; \
	$(PYTHON) -m batwire.benchtimes $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# SWEEPS AND GENERATED FILES
sweep:
	$(PYTHON) -m batwire.sweep

# The lane at the crossings runs on the drawn front end.
crossed: layout
	$(PYTHON) -m batwire.crossed

satrim: layout
	$(PYTHON) -m batwire.satrimrun

# The logic bench trains on the typical corner with the survival tables of other conditions.
survival: layout
	$(PYTHON) -m batwire.survival --collect

# The quiet-strobe cases of the logic bench train on the fast transistors at 105 C.
# The model bench ends non-zero while any of its rows is missed, so the corner
# data that its characterisation writes is the test.
HOT_CORNER := ff_m10C_1v89
HOT_DATA := build/signoff/hot/spec/model/$(HOT_CORNER)_temp_105.0/corner.json
hot-corner: layout
	rm -f $(HOT_DATA)
	-signoff sim signoff/batwire.toml model --corner $(HOT_CORNER) --at temp=105 --out build/signoff/hot
	@test -s $(HOT_DATA) || { echo "hot-corner: $(HOT_DATA) was not written"; exit 1; }
	cp $(HOT_DATA) batwire/data/ff_105C_1v89.json

channel-fit:
	$(PYTHON) -m batwire.channel

flow:
	$(PYTHON) -m batwire.flow --build build/flow/make --summary runs/flow/summary.txt

# The bathtubs read the corner data and bit 0's codes that the model bench left in build/signoff,
# so `signoff sim signoff/batwire.toml model --corner NAME` must have run at each corner first.
MODEL_RUNS := build/signoff/batwire/spec/model
BATHTUB_SOURCE ?= model bench runs in build/signoff

plots:
	$(PYTHON) -m batwire.channel --plot doc/channel_loss.png
	$(PYTHON) -m batwire.diagram doc/block_diagram.png
	$(PYTHON) -m batwire.bathtub $(MODEL_RUNS)/tt_25C_1v80/corner.json --model-log $(MODEL_RUNS)/tt_25C_1v80/command.log --plot doc/bathtub_tt.png --source "$(BATHTUB_SOURCE)"
	$(PYTHON) -m batwire.bathtub $(MODEL_RUNS)/ss_105C_1v71/corner.json --model-log $(MODEL_RUNS)/ss_105C_1v71/command.log --plot doc/bathtub_ss.png --source "$(BATHTUB_SOURCE)"
	$(PYTHON) -m batwire.bathtub $(MODEL_RUNS)/ff_m10C_1v89/corner.json --model-log $(MODEL_RUNS)/ff_m10C_1v89/command.log --plot doc/bathtub_ff.png --source "$(BATHTUB_SOURCE)"
