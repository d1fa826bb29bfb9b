PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_25C_1v80

.PHONY: lane test pytest signoff sweep crossed channel-fit plots

# LANE AT TYPICAL
lane:
	signoff sim signoff/batwire.toml lane --corner $(TYPICAL)
	cp build/signoff/batwire/spec/lane/$(TYPICAL)/eye.png doc/eye_tt.png

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	$(PYTHON) -m batwire.benchtimes build/signoff; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# SWEEPS AND GENERATED FILES
sweep:
	$(PYTHON) -m batwire.sweep

crossed:
	$(PYTHON) -m batwire.crossed

channel-fit:
	$(PYTHON) -m batwire.channel

plots:
	$(PYTHON) -m batwire.channel --plot doc/channel_loss.png
