# ------------------------------------------------------------------------------
# Makefile   Build, benches and sign-off of bhiclk
# ------------------------------------------------------------------------------

SHELL    := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG   := signoff/bhiclk.toml
export TMPDIR := /tmp

.PHONY: all meas logic lock behav test unit signoff pending clean

all: meas logic

# ------------------------------------------------------------------------------
# Measurement code and logic
# ------------------------------------------------------------------------------

include meas/meas.mk
include tb/cosim.mk

meas: $(MEAS_TOOL) $(MEAS_TEST)

logic: $(COSIM_LIB)

# ------------------------------------------------------------------------------
# Loop runs
# ------------------------------------------------------------------------------

lock: all
	signoff sim $(CONFIG) loop --corner tt

behav: all
	bash benches/behav.sh

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: all
	$(MEAS_TEST)
	$(MAKE) -s logic-test

signoff: all
	signoff run $(CONFIG) | tee build/signoff.log

test: unit signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build
