# ---------------------------------------------------------------------------
# Makefile   daubar benches and sign-off
# ---------------------------------------------------------------------------
CONFIG  := signoff/daubar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
SIGNOFF ?= signoff

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all setup plot-setup steady test unit signoff layout layout-png datasheet clean

all: steady

# python packages the benches, the model and the tests import, where missing
setup:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check "numpy>=2" scipy pytest

# the datasheet's plots, and the test that draws one, need matplotlib
plot-setup: setup
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib

# steady bench at typical, both ranges
steady: setup layout
	$(SIGNOFF) sim $(CONFIG) steady --corner typical --samples 0 \
	  | grep -E '^steady typical' \
	  | sed -E 's/.*(range_high=[0-9.]+).*pull_ppm=([^,]*).*swing_mvpp=([^,]*).*idd_ma=([^,]*).*/\1  pull \2 ppm  swing \3 mVpp  supply \4 mA/'

test: unit signoff

unit: plot-setup
	$(PYTHON) -m pytest -q tests

# Every configuration runs, all at once, and each one's output is kept in
# build/logs and printed in turn once all have ended. The coupling runs of
# the two channels are the longest, about 40 minutes of one core each, so
# the other configurations run at a lower priority and fill the cores
# around them. The open items are printed, and the target fails if any
# configuration failed.
FIRST := signoff/dual.toml

signoff: setup layout
	@mkdir -p build/logs; status=0; runs=""; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  priority=5; test $$config = $(FIRST) && priority=0; \
	  nice -n $$priority $(SIGNOFF) run $$config > $$log 2>&1 & runs="$$runs $$!:$$log"; \
	done; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; cat $${run#*:}; \
	done; \
	echo "open items (signoff/pending):"; sed 's/^/  /' signoff/pending; \
	exit $$status

# drawn core, two-channel cell, header and bias block, rebuilt from the
# schematic sizes on every call. The kit's PCell library writes fixed file
# names into the temporary folder, so two layouts drawn at once (the faults'
# builds) collide; each run gets its own.
layout:
	@mkdir -p build
	for script in layout/core.py layout/dual.py layout/header.py layout/bias.py; do \
	  tmp=$$(mktemp -d "$$PWD/build/klayout.XXXXXX"); \
	  TMPDIR=$$tmp $(KLAYOUT) -zz -r $$script; status=$$?; rm -rf "$$tmp"; \
	  test $$status -eq 0 || exit $$status; \
	done

layout-png: layout
	tmp=$$(mktemp -d "$$PWD/build/klayout.XXXXXX"); \
	TMPDIR=$$tmp $(KLAYOUT) -zz -r layout/png.py; status=$$?; rm -rf "$$tmp"; exit $$status

# datasheet plots and tables from the sign-off runs in build/signoff/daubar
# and build/signoff/dual, named by RUN
datasheet: plot-setup
	@test -n "$(strip $(RUN))" || { echo 'make datasheet: name the run, e.g. RUN="CI sign-off run of commit abc1234"' >&2; exit 1; }
	$(PYTHON) doc/datasheet.py build/signoff/daubar --dual build/signoff/dual --run "$(RUN)"

clean:
	rm -rf build
