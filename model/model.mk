# ------------------------------------------------------------------------------
# model.mk   Build of bhiclk_model and its unit tests
# ------------------------------------------------------------------------------

MODEL_CXX      ?= g++
MODEL_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MODEL_BUILD    := build/model
MODEL_TOOL     := $(MODEL_BUILD)/bhiclk_model
MODEL_TEST     := $(MODEL_BUILD)/model_test
MODEL_LIB      := $(MODEL_BUILD)/libbhiclk_model.a
MODEL_VOBJ     := $(MODEL_BUILD)/verilated
MODEL_RTL      := $(wildcard rtl/*.sv)

MODEL_VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_INCLUDES := -isystem $(MODEL_VOBJ) -isystem $(MODEL_VERILATOR_ROOT)/include -isystem $(MODEL_VERILATOR_ROOT)/include/vltstd -Imodel

MODEL_LIBRARY := tables preload loop analysis scenarios noise
MODEL_TESTS   := $(basename $(notdir $(wildcard model/test_*.cpp)))
MODEL_LIBRARY_OBJECTS := $(MODEL_LIBRARY:%=$(MODEL_BUILD)/obj/%.o)
MODEL_TEST_OBJECTS    := $(MODEL_TESTS:%=$(MODEL_BUILD)/obj/%.o)
MODEL_VERILATED := $(MODEL_VOBJ)/Vbhiclk_ctrl__ALL.a $(MODEL_VOBJ)/libverilated.a

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

.PHONY: model-build model-test

model-build: $(MODEL_TOOL) $(MODEL_TEST) $(MODEL_LIB)

model-test: $(MODEL_TEST)
	$(MODEL_TEST)

# The logic, with every signal reachable by name for the lock-state preload
$(MODEL_VOBJ)/Vbhiclk_ctrl__ALL.a: $(MODEL_RTL)
	@mkdir -p $(MODEL_VOBJ)
	verilator --cc --build -j 1 --public-flat-rw -Wno-fatal --x-initial unique \
	  --top-module bhiclk_ctrl --prefix Vbhiclk_ctrl --Mdir $(MODEL_VOBJ) $(MODEL_RTL) \
	  > $(MODEL_BUILD)/verilator.log 2>&1 || { tail -20 $(MODEL_BUILD)/verilator.log; exit 1; }

$(MODEL_VOBJ)/libverilated.a: $(MODEL_VOBJ)/Vbhiclk_ctrl__ALL.a

$(MODEL_LIB): $(MODEL_LIBRARY_OBJECTS)
	ar rcs $@ $^

$(MODEL_TOOL): $(MODEL_BUILD)/obj/main.o $(MODEL_LIB) $(MODEL_VERILATED)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $^ -pthread

$(MODEL_TEST): $(MODEL_TEST_OBJECTS) $(MODEL_LIB) $(MODEL_VERILATED)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $^ -pthread

$(MODEL_BUILD)/obj/%.o: model/%.cpp $(MODEL_VOBJ)/Vbhiclk_ctrl__ALL.a
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -MMD -MP -c -o $@ $<

-include $(wildcard $(MODEL_BUILD)/obj/*.d)
