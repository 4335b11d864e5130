PYTHON ?= python3
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := pfd cp bias delay_cell band_cap preset d2s dcc outbuf div2 divn vco

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv check test signoff lock pending plots $(addprefix bench-,$(BLOCKS))

$(VENV)/bin/python: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/bin/python

test: venv
	pytest -q tests

signoff: venv
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

# transistor loop at the typical corner
lock: venv
	signoff sim signoff/bunsync.toml loop --corner tt

# README plots from the vco and loop runs at tt
plots: venv
	signoff sim signoff/bunsync.toml vco loop --corner tt
	python3 doc/plots.py

$(addprefix bench-,$(BLOCKS)): bench-%: venv
	signoff sim signoff/bunsync.toml $* --corner tt
