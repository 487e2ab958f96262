PYTHON ?= python3
JOBS ?= $(shell nproc)
SIGNOFF = signoff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: all tables sizes check-sizes typical corners crossed layout layout-plots macro-gds lef macro pex budgets model sweep-tuning sweep-drive datasheet-plots test unit signoff pending clean

all: sizes

tables: build/tables/done

build/tables/done: design/tables/build.py $(wildcard design/tables/*.sp) signoff/henqg.limits.toml
	$(PYTHON) design/tables/build.py
	touch $@

# Only sizes and the plot targets write committed files. check-sizes sizes into build/ and
# fails when the committed circuits/sizes.inc does not follow from the tables.
sizes: tables
	$(PYTHON) design/size.py

check-sizes: tables
	$(PYTHON) design/size.py build/sizes.inc
	diff -u circuits/sizes.inc build/sizes.inc

typical: layout
	$(SIGNOFF) sim signoff/henqg.toml typical --corner tt -j $(JOBS)

# Both runs go on when a row misses, and the target exits with the worse status.
corners: layout
	$(SIGNOFF) sim signoff/henqg.toml trim typical linearity loop_stb loop_enable follower pins idle -j $(JOBS); first=$$?; \
	$(SIGNOFF) sim signoff/henqg.toml trim --corner ff_cold --samples 200 -j $(JOBS) --out build/signoff/ff_cold_200; second=$$?; \
	exit $$(( first > second ? first : second ))

# The crossed corners stay out of signoff/, because every configuration there must pass the lock.
# signoff sim exits 1 on a missed row as on a failed run, so only a row it could not measure fails here.
# The log starts with the commit and the sizes that were run.
CROSSED = sx_cold,sx_hot,fx_cold,fx_hot,ff_hot_low

crossed: layout
	@mkdir -p build/work
	@{ date -u +%FT%TZ; git rev-parse HEAD; git status --short; grep '^\*' circuits/sizes.inc; } > build/work/crossed.log
	$(SIGNOFF) sim design/crossed.toml trim loop_stb loop_enable follower --corner $(CROSSED) --samples 0 -j 3 \
	    --out build/work/crossed >> build/work/crossed.log 2>&1; status=$$?; \
	    cat build/work/crossed.log; \
	    test $$status -le 1 && test -s build/work/crossed/spec/table.md && ! grep -q 'not measured' build/work/crossed/spec/table.md

DRAWN = ppf_core lo_driver lo_buffer code_mirror loop_bias opamp_miller
RENDER = KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py

layout:
	@for block in $(DRAWN); do \
	    $(PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; \
	done

layout-plots: macro-gds
	@for block in $(DRAWN) henqg; do \
	    $(RENDER) -rd gds=build/gds/$$block.gds -rd png=doc/$${block}_layout.png -rd size=600 || exit 1; \
	done

# The assembled macro and its LEF abstract, checked for DRC, LVS and LEF (design/macro.toml).
macro-gds: layout
	@mkdir -p build/macro
	sed '/^cw_/d' circuits/henqg.spice > build/macro/henqg.spice
	$(PYTHON) layout/henqg.py build/gds/henqg.gds

lef: macro-gds
	$(PYTHON) layout/lef.py build/gds/henqg.gds build/lef/henqg.lef

macro: lef
	$(SIGNOFF) run design/macro.toml --only drc,lvs,lef -j $(JOBS)

# The drawn core's extraction, then the typical bench of the macro on it.
pex: layout
	$(SIGNOFF) extract signoff/ppf_core.toml ppf_core
	$(SIGNOFF) sim signoff/henqg.toml typical --corner tt -j $(JOBS)

# Gain, mismatch and floor budgets of the whole macro, outside CI. COMMIT=rev takes the
# circuits from a commit, so that a run is not spoiled by edits in the working tree.
budgets: tables
	$(PYTHON) design/budgets.py $(if $(COMMIT),--commit $(COMMIT))

# The Verilog-A model compiled, then fitted and compared at every corner by the model bench.
# signoff sim exits 1 on a missed row, and tuning_high is a stretch row that ss_hot misses, so
# only a row that could not be measured fails here.
MODEL_RUN = build/model/fit

model: layout
	@mkdir -p build/model
	openvaf model/ppf.va -o build/model/ppf.osdi
	$(SIGNOFF) sim signoff/henqg.toml model -j $(JOBS) --out $(MODEL_RUN); status=$$?; \
	    test $$status -le 1 && ! grep -q 'not measured' $(MODEL_RUN)/spec/table.md

sweep-tuning: model
	$(PYTHON) design/model_sweeps.py tuning $(MODEL_RUN)/spec/model

sweep-drive: model
	$(PYTHON) design/model_sweeps.py drive $(MODEL_RUN)/spec/model

# Plots of doc/datasheet.md from the folder that a signoff run or sim left. LABEL names the run on
# every plot, for example LABEL="clean-clone CI run at commit abc1234". The typical and idle benches
# may come from other folders, and the 200-sample trim is drawn when it exists, named by MC200_LABEL.
RUN ?= build/signoff/henqg
TYPICAL_RUN ?= $(RUN)
IDLE_RUN ?= $(RUN)
MC200 ?= build/signoff/ff_cold_200

datasheet-plots:
	$(PYTHON) doc/plots.py $(RUN) --typical $(TYPICAL_RUN) --idle $(IDLE_RUN) --mc200 $(MC200) \
	    $(if $(LABEL),--label "$(LABEL)") $(if $(MC200_LABEL),--mc200-label "$(MC200_LABEL)")

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit check-sizes signoff macro pending

clean:
	rm -rf build
