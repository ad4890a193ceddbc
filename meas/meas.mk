# ------------------------------------------------------------------------------
# meas.mk   Build of bhiclk_meas and its unit tests
# ------------------------------------------------------------------------------

# Paths are relative to the project root, from which both the project Makefile
# and "make -f meas/meas.mk" run.
MEAS_SAVED_GOAL := $(.DEFAULT_GOAL)

MEAS_CXX      ?= g++
MEAS_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
MEAS_BUILD    := build/meas
MEAS_TOOL     := $(MEAS_BUILD)/bhiclk_meas
MEAS_TEST     := $(MEAS_BUILD)/meas_test

MEAS_LIBRARY  := table edges loop bench preload cli
MEAS_TESTS    := $(basename $(notdir $(wildcard meas/test_*.cpp)))

MEAS_LIBRARY_OBJECTS := $(MEAS_LIBRARY:%=$(MEAS_BUILD)/obj/%.o)
MEAS_TEST_OBJECTS    := $(MEAS_TESTS:%=$(MEAS_BUILD)/obj/%.o)

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

.PHONY: meas meas-test meas-clean

meas: $(MEAS_TOOL) $(MEAS_TEST)

meas-test: $(MEAS_TEST)
	$(MEAS_TEST) $(MEAS_BUILD)/test_files

meas-clean:
	rm -rf $(MEAS_BUILD)/obj $(MEAS_TOOL) $(MEAS_TEST) $(MEAS_BUILD)/test_files

$(MEAS_TOOL): $(MEAS_BUILD)/obj/main.o $(MEAS_LIBRARY_OBJECTS)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

$(MEAS_TEST): $(MEAS_TEST_OBJECTS) $(MEAS_LIBRARY_OBJECTS)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

$(MEAS_BUILD)/obj/%.o: meas/%.cpp
	@mkdir -p $(dir $@)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -MMD -MP -c -o $@ $<

-include $(wildcard $(MEAS_BUILD)/obj/*.d)

# Standalone use builds everything, and an including Makefile keeps its own goal
ifeq ($(firstword $(MAKEFILE_LIST)),meas/meas.mk)
.DEFAULT_GOAL := meas
else
.DEFAULT_GOAL := $(MEAS_SAVED_GOAL)
endif
