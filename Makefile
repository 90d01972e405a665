# NEWEL

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CORNER ?= tt
PYTHON ?= python3
CONFIG = signoff/newel.toml

.PHONY: all setup lane blocks test walk plots signoff clean

all: test

setup:
	bash .ci/setup

# Lane at one corner, through the sign-off tool's corner set-up
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# Delay code walked 0 -> 127 -> 0 with loads at 8 strobe phases, at tt
walk:
	mkdir -p build/walk
	printf '* tt from the kit library\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n.param vdd=1.8\n' > build/walk/header.spice
	SIGNOFF_HEADER=$(CURDIR)/build/walk/header.spice SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
	  NEWEL_RUN_DIR=$(CURDIR)/build/walk $(PYTHON) benches/dqs_glitch_walk.py | tee build/walk/result.txt

plots:
	$(PYTHON) benches/plot_channel.py
	$(PYTHON) benches/plot_eye.py

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
