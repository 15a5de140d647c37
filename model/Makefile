BUILD := ../build/model
# RTL_LIST and the paths in it are relative to the project root, where verilator runs
RTL_LIST ?= rtl/files.f
RTL_SOURCES := ../$(RTL_LIST) $(wildcard $(addprefix ../,$(shell cat ../$(RTL_LIST) 2>/dev/null)))
VERILATED := $(BUILD)/verilated
SEQUENCER := $(BUILD)/verilated_sequencer
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT)

CXX := g++
CXXFLAGS := -std=c++17 -O2 -g -Wall -Wextra -faligned-new
CPPFLAGS := -I$(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd \
            -DVM_COVERAGE=0 -DVM_SC=0 -DVM_TRACE=0 -DVM_TRACE_FST=0 -DVM_TRACE_VCD=0 -DVM_TRACE_SAIF=0
LDLIBS := -pthread -latomic

COMMON := prbs text_input measure link blocks ripple coverage logic_driver sequencer_driver link_bench settings model_command lane_command logic_command detector_command
COMMON_OBJECTS := $(COMMON:%=$(BUILD)/obj/%.o)
LOGIC_LIBRARIES := $(VERILATED)/libVrx_logic.a $(SEQUENCER)/libVrx_sequencer.a $(VERILATED)/libverilated.a

.PHONY: all test clean
all: $(BUILD)/ilmora $(BUILD)/test_model

test: $(BUILD)/test_model
	$(BUILD)/test_model ../tests/cases $(BUILD)/test_runs

$(BUILD)/ilmora: $(BUILD)/obj/main.o $(COMMON_OBJECTS) $(LOGIC_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LDLIBS)

$(BUILD)/test_model: $(BUILD)/obj/test_model.o $(COMMON_OBJECTS) $(LOGIC_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LDLIBS)

$(VERILATED)/libVrx_logic.a: $(RTL_SOURCES)
	mkdir -p $(VERILATED)
	cd .. && verilator --cc -O3 -Wno-fatal --top-module rx_logic --Mdir build/model/verilated -f $(RTL_LIST)
	$(MAKE) -C $(VERILATED) -f Vrx_logic.mk OPT_FAST=-O2 CXX=$(CXX)

$(VERILATED)/libverilated.a: $(VERILATED)/libVrx_logic.a

# The logic bench reads the training time-outs from the package, hence the public parameters.
# libverilated.a comes from the rx_logic build alone.
$(SEQUENCER)/libVrx_sequencer.a: $(RTL_SOURCES)
	mkdir -p $(SEQUENCER)
	cd .. && verilator --cc -O3 -Wno-fatal --public-params --top-module rx_sequencer --Mdir build/model/verilated_sequencer -f $(RTL_LIST)
	$(MAKE) -C $(SEQUENCER) -f Vrx_sequencer.mk OPT_FAST=-O2 CXX=$(CXX) libVrx_sequencer.a

$(BUILD)/obj/%.o: %.cpp
	mkdir -p $(BUILD)/obj
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -MMD -MP -c -o $@ $<

$(BUILD)/obj/logic_driver.o: $(VERILATED)/libVrx_logic.a

$(BUILD)/obj/sequencer_driver.o: private CPPFLAGS += -I$(SEQUENCER)
$(BUILD)/obj/sequencer_driver.o: $(SEQUENCER)/libVrx_sequencer.a

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/obj/*.d)
