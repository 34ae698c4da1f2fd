VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid test signoff check clean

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

clean:
	rm -rf build
