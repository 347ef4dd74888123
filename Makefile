PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PY)
KITS := sky130 sg13g2
BLOCKS_sky130 := cdac8 cdac8_array cdac10_array nfet_test pfet_test inv_test nor2_test nand2_test tgate_test lsb_a_switch_1 lsb_b_switch_4 msb_a_switch_8 msb_b_switch_1 reset_switch_8
BLOCKS_sg13g2 := $(BLOCKS_sky130)
CONFIGS := signoff/cdac8_sky130.toml signoff/cdac8_sg13g2.toml
PYTEST_SELECT ?= tests

.PHONY: all views placement test pytest signoff update-views study clean

all: views

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --disable-pip-version-check --no-input -q -r requirements.txt
	touch $@

views: $(VENV)/ready
	@$(foreach kit,$(KITS),for block in $(BLOCKS_$(kit)); do \
		$(RUN) -m culvert_grid --kit $(kit) --block $$block --out build/$(kit) || exit 1; \
	done;)

placement: $(VENV)/ready
	@$(foreach kit,$(KITS),for block in $(BLOCKS_$(kit)); do \
		$(RUN) -m culvert_grid --kit $(kit) --block $$block --out build/$(kit) --placement-only || exit 1; \
	done;)

test: views
	$(MAKE) pytest
	$(MAKE) signoff

pytest: $(VENV)/ready
	$(RUN) -m pytest -q -p no:cacheprovider $(PYTEST_SELECT)

# the configurations run side by side, so that one's serial steps overlap the other's simulations; each log is
# printed whole once both have ended
signoff:
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
		pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; exit $$status

update-views: views
	@for kit in $(KITS); do mkdir -p views/$$kit && cp build/$$kit/views/* views/$$kit/; done

study: $(VENV)/ready
	$(RUN) studies/unit_sizing.py --seed 1 --samples 2000

clean:
	rm -rf build spec

doc/cdac8_array.png: build/sky130/gds/cdac8_array.gds scripts/render_layout.py
	klayout -zz -rd GDS=$< -rd PNG=$@ -r scripts/render_layout.py

doc/cdac8.png: build/sky130/gds/cdac8.gds scripts/render_layout.py
	klayout -zz -rd GDS=$< -rd PNG=$@ -rd WIDTH=900 -rd HEIGHT=1160 -r scripts/render_layout.py
