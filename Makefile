PYTHON ?= python3
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := pfd cp bias delay_cell band_cap preset d2s dcc outbuf div2 divn lockwin moscap vco chain modeswitch spur model relock lostref duty

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv check test rtl signoff lock pending plots band-tables loop-parameters model-export bench-logic bench-flow flow controller-power crossings $(addprefix bench-,$(BLOCKS))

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

# the controller: synthesis with no latch and a clean check, then Verilator's lint
RTL := $(sort $(wildcard rtl/*.sv))
RTL_OUT := build/rtl
LATCHES := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*
SYNTH := read_slang $(RTL); synth -top bunsync_ctrl; select -assert-none $(LATCHES); check -assert; stat

rtl:
	@mkdir -p $(RTL_OUT)
	yosys -q -l $(RTL_OUT)/yosys.log -p '$(SYNTH)'
	verilator --lint-only -Wall --top-module bunsync_ctrl $(RTL)

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: rtl test signoff pending

# the loop at the typical corner, then the bench's own figures under the run that made each.
# signoff sim exits 1 for a missed row and for a failed bench alike, so the target reads the
# lock row instead: measured (met or missed) means that the loop locked, and it then exits 0.
LOCK_OUT := build/lock

lock: venv
	@mkdir -p $(LOCK_OUT)
	@{ signoff sim signoff/bunsync.toml loop --corner tt --out $(LOCK_OUT)/sim; echo $$? > $(LOCK_OUT)/status; } \
		| tee $(LOCK_OUT)/sim.log
	@echo; cat $(LOCK_OUT)/sim/spec/loop/tt/command.log 2>/dev/null || true
	@status=$$(cat $(LOCK_OUT)/status); \
	if [ "$$status" = 0 ]; then exit 0; fi; \
	if [ "$$status" = 1 ] && grep -Eq '^row lock_typical, (met|missed)' $(LOCK_OUT)/sim.log; then \
		echo "the loop locked; rows missed above are recorded, not a failure of this target"; exit 0; fi; \
	echo "the loop bench failed (signoff sim exit $$status)"; exit $$status

# README plots from the vco and loop runs at tt and the model run at ss, one bench a run so
# that each keeps its own folder
plots: venv
	signoff sim signoff/bunsync.toml vco --corner tt
	signoff sim signoff/bunsync.toml loop --corner tt
	signoff sim signoff/bunsync.toml model --corner ss
	python3 doc/plots.py

$(addprefix bench-,$(BLOCKS)): bench-%: venv
	signoff sim signoff/bunsync.toml $* --corner tt

# the logic bench's band tables, from the vco bench at each corner in turn (about 12 CPU minutes each)
band-tables: venv
	@for corner in tt ss ff; do tests/cases/band_tables/generate.sh $$corner build/band_tables/$$corner || exit 1; done

# the logic bench's loop parameters, from the model bench at each corner in turn (about 5 CPU minutes each)
loop-parameters: venv
	python3 tests/cases/band_tables/generate_loop.py --out build/loop_parameters

# the exported model's parameter sets, from the model and vco benches at each corner in turn
# (about 8 CPU minutes a corner)
model-export: venv
	python3 python/bunsync/corners/generate.py --out build/model_export

bench-logic: venv
	signoff sim signoff/bunsync.toml logic

bench-flow: venv
	signoff sim signoff/bunsync.toml flow

# the controller through the stock OpenROAD flow (about 11 CPU minutes), outputs in build/flow
FLOW_OUT := build/flow

flow:
	flow/run.sh $(FLOW_OUT)

# the controller's power at the typical corner from the last flow run, for the power row
controller-power: venv
	@test -f $(FLOW_OUT)/sta/power.rpt || { echo "no flow run in $(FLOW_OUT): make flow first" >&2; exit 1; }
	python3 flow/controller_power.py $(FLOW_OUT)

# every block bench and the short row benches at the crossings of the specification's ranges,
# outside CI, then the table of what each printed. The command benches run two simulations of
# their own at a time, so they go one after another, and the deck benches two at a time.
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_OUT ?= build/crossings
CROSSING_CORNERS ?= slow_cold fast_hot_low ss_fast_passives ff_slow_passives
CROSSING_DECKS ?= pfd lockwin cp bias delay_cell band_cap preset d2s dcc outbuf div2 divn moscap
CROSSING_COMMANDS ?= vco chain spur duty

crossings: venv
	@mkdir -p $(CROSSINGS_OUT)
	@for bench in $(CROSSING_DECKS); do for corner in $(CROSSING_CORNERS); do echo $$corner $$bench; done; done \
		| xargs -r -P 2 -L 1 crossings/run.sh $(CROSSINGS_CONFIG) $(CROSSINGS_OUT)
	@for bench in $(CROSSING_COMMANDS); do for corner in $(CROSSING_CORNERS); do echo $$corner $$bench; done; done \
		| xargs -r -P 1 -L 1 crossings/run.sh $(CROSSINGS_CONFIG) $(CROSSINGS_OUT)
	python3 -m bunsync.crossings $(CROSSINGS_OUT) --corners $(CROSSING_CORNERS) \
		--benches $(CROSSING_DECKS) $(CROSSING_COMMANDS) --table $(CROSSINGS_OUT)/results.md
