VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid test signoff check review-startup plots clean

# MAIN JOB: the typical load step and its table
all: $(VENV)/done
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

check: gmid test signoff

# Outside CI: start-up at fast_hot for ramps of 1 to 10 us (design review R3)
review-startup: $(VENV)/done
	for ramp in 1u 2u 3u 5u 10u; do \
	  signoff sim signoff/rolvo.toml startup --corner fast_hot --at ramp=$$ramp || exit 1; \
	done

# Main curves from the last full run of signoff/rolvo.toml
plots: $(VENV)/done
	$(PYTHON) -m rolvo.plots build/signoff/rolvo/spec doc/plots

clean:
	rm -rf build
