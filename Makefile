PYTHON ?= python3
JOBS ?= $(shell nproc)
SIGNOFF = signoff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: all tables sizes typical corners test unit signoff pending clean

all: sizes

tables: build/tables/done

build/tables/done: design/tables/build.py $(wildcard design/tables/*.sp) signoff/henqg.limits.toml
	$(PYTHON) design/tables/build.py
	touch $@

sizes: tables
	$(PYTHON) design/size.py

typical: sizes
	$(SIGNOFF) sim signoff/henqg.toml typical --corner tt -j $(JOBS)

corners: sizes
	$(SIGNOFF) sim signoff/henqg.toml trim typical linearity loop_stb loop_enable follower -j $(JOBS)

unit:
	$(PYTHON) -m pytest -q tests

signoff: sizes
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
