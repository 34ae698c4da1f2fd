VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid test signoff check review-startup crossings rz-ends dropout-full spreads-check plots clean

# MAIN JOB: the typical load step and its table, on the drawn core
all: extracted
	signoff sim signoff/rolvo.toml load_step --corner tt
	cat build/signoff/rolvo.sim.load_step/spec/table.md

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

gmid: $(VENV)/done
	$(PYTHON) -m rolvo.gmid build/gmid

test: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# Every configuration, then the open items. signoff exits 1 on FAIL, 2 on ERROR.
signoff: $(VENV)/done
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: gmid test layout extracted rules signoff

# Outside CI: start-up at fast_hot for ramps of 1 to 10 us (design review R3)
review-startup: $(VENV)/done
	for ramp in 1u 2u 3u 5u 10u; do \
	  signoff sim signoff/rolvo.toml startup --corner fast_hot --at ramp=$$ramp || exit 1; \
	done

# Outside CI: each block's shortest bench at the crossings of the corner ranges.
# The configuration is written into build/, where CI never runs it.
CROSSINGS := slow_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs,ss_hot_low
crossings: $(VENV)/done
	mkdir -p build
	printf '%s\n' 'include = "signoff/rolvo.toml"' \
	  '[[corner]]' 'name = "ff_hot_low"' 'process = "ff"' 'vdd = 1.6' 'temp = 105' 'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	  '[[corner]]' 'name = "ss_cold_bcs"' 'process = "ss"' 'vdd = 1.6' 'temp = -40' 'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	  '[[corner]]' 'name = "ff_hot_wcs"' 'process = "ff"' 'vdd = 3.3' 'temp = 105' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' \
	  '[[corner]]' 'name = "ss_hot_low"' 'process = "ss"' 'vdd = 1.6' 'temp = 105' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' \
	  > build/crossings.toml
	signoff sim build/crossings.toml core_start trim_switches loop iq line_step brownout dropout short limit glitch \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# Outside CI: the loop at both end codes of RZ, where a die trimmed to an end
# sits, at the corners of the output pole's range
rz-ends: $(VENV)/done
	signoff sim signoff/rolvo.toml loop --corner fast_hot,slow_cold --at iload=0.2m --at rz=0,7 \
	  --out build/rz_ends
	cat build/rz_ends/spec/table.md

# Outside CI: the dropout ramp all the way down to 1.15 V, through the re-arm,
# where the bench stops once the output is under 1.1 V
dropout-full: $(VENV)/done
	signoff sim signoff/rolvo.toml dropout --corner slow_cold --at vstop=-1 --samples 0 \
	  --out build/dropout_full
	cat build/dropout_full/spec/table.md

# The yield population's spreads must be those of the last full run's trimmed
# dies; a change that moves the trim makes this fail until they are refitted
# (python3 -m rolvo.population fit build/signoff/rolvo/spec/trim).
spreads-check: $(VENV)/done
	$(PYTHON) -m rolvo.population fit build/signoff/rolvo/spec/trim --spreads build/spreads.toml
	cmp model/spreads.toml build/spreads.toml

# Main curves from the last full run of signoff/rolvo.toml. A curve that can't be
# drawn (no trim values yet) fails the target after the others are written.
plots: $(VENV)/done
	$(PYTHON) -m rolvo.plots build/signoff/rolvo/spec doc/plots --config signoff/rolvo.toml

# Datasheet from the same run, the core's own run and signoff/pending
.PHONY: datasheet
datasheet: $(VENV)/done
	$(PYTHON) -m rolvo.datasheet --run build/signoff/rolvo --core-run build/signoff/rolvo_core --out doc/datasheet.md

# Drawn core from its netlist, with the kit's PCells (needs klayout and PDK_ROOT)
.PHONY: layout layout-plot extracted
layout: $(VENV)/done
	$(PYTHON) layout/rolvo_core.py build/layout

# Magic's extraction of the drawn core (signoff extract), and from it the
# netlist that signoff/rolvo.toml simulates: the same devices and every
# capacitor, with the parallel fingers merged (rolvo/fingers.py). The core's
# own configuration simulates Magic's netlist as it is.
extracted: layout
	signoff extract signoff/rolvo_core.toml rolvo_core
	$(PYTHON) -m rolvo.fingers build/extracted/rolvo_core.spice build/extracted/rolvo_core.merged.spice

layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
	  -rd gds=build/layout/rolvo_core.gds -rd png=doc/plots/rolvo_core_layout.png -r layout/plot.py

# The project's own layout rules (LU.b, wide-metal spacing) on the drawn core
.PHONY: rules
rules: layout
	$(PYTHON) -m rolvo.rules build/layout/rolvo_core.gds --cell rolvo_core

clean:
	rm -rf build
