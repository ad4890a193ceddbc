# ------------------------------------------------------------------------------
# Makefile   Build, benches and sign-off of bhiclk
# ------------------------------------------------------------------------------

SHELL    := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG   := signoff/bhiclk.toml
export TMPDIR := /tmp

.PHONY: all meas logic lock behav plots blocks points kick test unit signoff pending clean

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

plots:
	bash doc/plots.sh

# ------------------------------------------------------------------------------
# Block benches at tt, outside sign-off
# ------------------------------------------------------------------------------

BLOCK_DECKS := div_range div_cell outbuf_duty tdc_front_freq

blocks:
	mkdir -p build/blocks
	bash benches/prop.sh tt
	cd benches && for deck in $(BLOCK_DECKS); do \
	  ngspice -b $$deck.sp > ../build/blocks/$$deck.log 2>&1 || exit 1; \
	  echo "$$deck: build/blocks/$$deck.log"; \
	done

# Fixed-code frequency of ring and bias at tt, ss and ff, both temperature ends
points:
	bash benches/ring_bias_points.sh build/ring_bias_points

# ------------------------------------------------------------------------------
# Proportional kick at every corner and temperature end, outside sign-off
# ------------------------------------------------------------------------------

KICK_RUNS := tt:27 tt:-40 tt:125 ss:-40 ss:125 ff:-40 ff:125

kick:
	mkdir -p build/prop
	(status=0; for run in $(KICK_RUNS); do \
	  bash benches/prop.sh -t $${run#*:} $${run%:*} kick || status=1; \
	done; exit $$status) | tee build/prop/kick.txt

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
