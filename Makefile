# ---------------------------------------------------------------------------
# Makefile   daubar benches and sign-off
# ---------------------------------------------------------------------------
CONFIG  := signoff/daubar.toml
PYTHON  ?= python3
SIGNOFF ?= signoff

KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all steady test unit signoff layout layout-png clean

all: steady

# steady bench at typical, both ranges
steady:
	$(SIGNOFF) sim $(CONFIG) steady --corner typical --samples 0 \
	  | grep -E '^steady typical' \
	  | sed -E 's/.*(range_high=[0-9.]+).*pull_ppm=([^,]*).*swing_mvpp=([^,]*).*idd_ma=([^,]*).*/\1  pull \2 ppm  swing \3 mVpp  supply \4 mA/'

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	$(SIGNOFF) run $(CONFIG)

# drawn core, rebuilt from the schematic sizes on every call
layout:
	$(KLAYOUT) -zz -r layout/core.py

layout-png: layout
	$(KLAYOUT) -zz -r layout/png.py

clean:
	rm -rf build
