# Event-driven model and logic bench around the Verilated dll_ctrl
BUILD ?= ../build/model
RTL ?= ../rtl/dll_ctrl.sv
VERILATOR ?= verilator
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

VERILATED := $(BUILD)/verilated
LIBRARIES := $(VERILATED)/libVdll_ctrl.a $(VERILATED)/libverilated.a
INCLUDES := -I$(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
ENGINE := tables blocks chip runs
HEADERS := $(wildcard *.h)

.PHONY: all model clean
all model: $(BUILD)/ramtine_model $(BUILD)/logic_bench

# controller, Verilated with the model's own optimisation level
$(LIBRARIES) &: $(RTL)
	rm -rf $(VERILATED)
	mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 1 -Wno-fatal --top-module dll_ctrl --Mdir $(VERILATED) \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 CXX=$(CXX)" $(RTL)

$(BUILD)/%.o: %.cpp $(HEADERS) $(LIBRARIES)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c -o $@ $<

$(BUILD)/ramtine_model: $(BUILD)/main.o $(ENGINE:%=$(BUILD)/%.o) $(LIBRARIES)
	$(CXX) -o $@ $^ -pthread

$(BUILD)/logic_bench: $(BUILD)/logic_bench.o $(ENGINE:%=$(BUILD)/%.o) $(LIBRARIES)
	$(CXX) -o $@ $^ -pthread

clean:
	rm -rf $(BUILD)
