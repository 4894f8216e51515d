MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MODEL_INCLUDES := -Isrc -isystem /usr/include/eigen3
MODEL_VERILATOR ?= verilator

MODEL_OBJ_DIR := build/obj/model
MODEL_BIN_DIR := build/bin
MODEL_LIB_SOURCES := $(filter-out src/model/estmodel.cpp,$(wildcard src/model/*.cpp))
MODEL_LIB_OBJECTS := $(patsubst src/model/%.cpp,$(MODEL_OBJ_DIR)/%.o,$(MODEL_LIB_SOURCES))
MODEL_HEADERS := $(wildcard src/model/*.hpp)

# est_ctrl through Verilator, built by its own generated makefile with the same compiler
MODEL_VERILATED_DIR := build/verilated
MODEL_VERILATED_LIBS := $(MODEL_VERILATED_DIR)/libVest_ctrl.a $(MODEL_VERILATED_DIR)/libverilated.a
MODEL_VERILATOR_ROOT = $(shell $(MODEL_VERILATOR) --getenv VERILATOR_ROOT)
MODEL_LDLIBS := -pthread

.PHONY: model test-model test-logic-bench verilator-tool

model: $(MODEL_BIN_DIR)/estmodel $(MODEL_BIN_DIR)/model_tests $(MODEL_BIN_DIR)/logic_tests

test-model: model
	$(MODEL_BIN_DIR)/model_tests tests/cases
	$(MODEL_BIN_DIR)/logic_tests tests/cases

# the logic bench's own tests, each on a copy of the tree
test-logic-bench: model
	tests/logic/logic_run_test

verilator-tool:
	@command -v $(MODEL_VERILATOR) >/dev/null || { echo "missing tool: $(MODEL_VERILATOR)" >&2; exit 1; }

$(MODEL_VERILATED_DIR)/Vest_ctrl.mk: rtl/est_ctrl.sv | verilator-tool
	@mkdir -p $(@D)
	$(MODEL_VERILATOR) --cc --Mdir $(MODEL_VERILATED_DIR) --prefix Vest_ctrl $<

$(MODEL_VERILATED_DIR)/libVest_ctrl.a: $(MODEL_VERILATED_DIR)/Vest_ctrl.mk
	$(MAKE) -C $(MODEL_VERILATED_DIR) -f Vest_ctrl.mk CXX=$(MODEL_CXX) libVest_ctrl.a libverilated.a

$(MODEL_VERILATED_DIR)/libverilated.a: $(MODEL_VERILATED_DIR)/libVest_ctrl.a

$(MODEL_OBJ_DIR)/logic.o: MODEL_INCLUDES += -isystem $(MODEL_VERILATED_DIR) -isystem $(MODEL_VERILATOR_ROOT)/include \
    -isystem $(MODEL_VERILATOR_ROOT)/include/vltstd
$(MODEL_OBJ_DIR)/logic.o: $(MODEL_VERILATED_DIR)/libVest_ctrl.a

# the model reads its kick trains with the kick bench's own line fit
$(MODEL_OBJ_DIR)/gains.o: src/meas/kick.hpp

$(MODEL_OBJ_DIR)/%.o: src/model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -c $< -o $@

$(MODEL_OBJ_DIR)/model_tests.o $(MODEL_OBJ_DIR)/logic_tests.o: $(MODEL_OBJ_DIR)/%.o: tests/unit/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -c $< -o $@

$(MODEL_BIN_DIR)/estmodel: $(MODEL_OBJ_DIR)/estmodel.o $(MODEL_LIB_OBJECTS) $(MODEL_VERILATED_LIBS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $^ $(MODEL_LDLIBS) -o $@

$(MODEL_BIN_DIR)/model_tests $(MODEL_BIN_DIR)/logic_tests: $(MODEL_BIN_DIR)/%: $(MODEL_OBJ_DIR)/%.o $(MODEL_LIB_OBJECTS) \
    $(MODEL_VERILATED_LIBS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $^ $(MODEL_LDLIBS) -o $@
