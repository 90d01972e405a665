# NEWEL

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 25
NAME ?= $(CORNER)
PYTHON ?= python3
CONFIG = signoff/newel.toml

.PHONY: all setup build lane blocks test walk parameters model-sets training-check crossed plots signoff clean

all: test

setup:
	bash .ci/setup

# The C++ model and the byte bench, which the blocks and lane benches run
# The byte bench is built here once, so the benches' corners never build it side by side.
build:
	$(MAKE) -C model
	$(PYTHON) benches/logic.py --train tests/cases/model/tt.txt > /dev/null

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

# Model parameters at any corner, supply and temperature, under build/params/NAME
# RESCAP (nominal, high or low) defaults to high at ss and low at ff.
parameters:
	$(PYTHON) -m newel.parameters --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --name $(NAME) \
	  $(if $(RESCAP),--rescap $(RESCAP)) $(if $(OUTPUT),--output $(OUTPUT))

# The committed parameter sets
SETS = tt:1.8:25:tt ss:1.71:125:ss ff:1.89:-40:ff tt:1.71:25:tt_1v71 tt:1.89:25:tt_1v89 \
  ss:1.89:125:ss_1v89 ff:1.71:-40:ff_1v71 tt:1.8:-40:tt_m40c tt:1.8:125:tt_125c

model-sets:
	for set in $(SETS); do \
	  IFS=: read process vdd temp name <<< "$$set"; \
	  $(MAKE) --no-print-directory parameters CORNER=$$process VDD=$$vdd TEMP=$$temp NAME=$$name \
	    OUTPUT=tests/cases/model/$$name.txt || exit 1; \
	done

# One full training on the model with parameters made at one corner; fails when it ends in error
# The check's own line is not echoed, so its message appears only when the training failed.
CHECK = build/params/check_$(CORNER)
training-check:
	$(MAKE) --no-print-directory parameters NAME=check_$(CORNER)
	$(PYTHON) benches/logic.py --train $(CHECK)/model_parameters.txt > $(CHECK)/training.txt
	cat $(CHECK)/training.txt
	@grep -q '^trainings_in_error = 0$$' $(CHECK)/training.txt || { echo "training ended in error at $(CORNER)"; exit 1; }

# Blocks bench at ss cold, ff hot at low supply and the passives crossed, logs under build/crossed
crossed:
	$(PYTHON) benches/crossed.py

plots:
	$(PYTHON) benches/plot_channel.py
	$(PYTHON) benches/plot_eye.py
	$(PYTHON) benches/plot_training.py

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
