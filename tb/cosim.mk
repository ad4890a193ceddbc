# ------------------------------------------------------------------------------
# cosim.mk   Logic co-simulation library and logic testbench
# ------------------------------------------------------------------------------

COSIM_LIB     := build/logic/bhiclk_cosim.so
COSIM_SOURCES := $(wildcard rtl/*.sv) tb/bhiclk_cosim.sv tb/cosim_shim.cpp tb/preload_check.cpp \
                 tb/build_cosim.sh

.PHONY: logic-test cosim-smoke preload-check

$(COSIM_LIB): $(COSIM_SOURCES)
	bash tb/build_cosim.sh build/logic

logic-test:
	bash tb/run_tb.sh build/logic/tb

# Run from the project root, where the deck finds the library
cosim-smoke: $(COSIM_LIB)
	ngspice -b benches/cosim_smoke.sp > build/logic/cosim_smoke.log 2>&1; \
	  status=$$?; grep -E '^(PASS|FAIL|[0-9]+ passed)' build/logic/cosim_smoke.log; exit $$status

preload-check: $(COSIM_LIB) $(MEAS_TOOL)
	$(MEAS_TOOL) preload tb/lock_state.preload --band 5 --code 156 --fraction 1020 --trim 0 --ki 9 \
	  > build/logic/track.preload
	$(MEAS_TOOL) preload tb/lock_state.preload tb/hold_state.preload --band 5 --code 156 \
	  --fraction 1020 --trim 0 --ki 9 > build/logic/hold.preload
	build/logic/preload_check $(COSIM_LIB) build/logic/track.preload build/logic/hold.preload
