MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MODEL_INCLUDES := -Isrc -isystem /usr/include/eigen3

MODEL_OBJ_DIR := build/obj/model
MODEL_BIN_DIR := build/bin
MODEL_LIB_SOURCES := $(filter-out src/model/estmodel.cpp,$(wildcard src/model/*.cpp))
MODEL_LIB_OBJECTS := $(patsubst src/model/%.cpp,$(MODEL_OBJ_DIR)/%.o,$(MODEL_LIB_SOURCES))
MODEL_HEADERS := $(wildcard src/model/*.hpp)

.PHONY: model test-model

model: $(MODEL_BIN_DIR)/estmodel $(MODEL_BIN_DIR)/model_tests

test-model: model
	$(MODEL_BIN_DIR)/model_tests tests/cases

$(MODEL_OBJ_DIR)/%.o: src/model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -c $< -o $@

$(MODEL_OBJ_DIR)/model_tests.o: tests/unit/model_tests.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -c $< -o $@

$(MODEL_BIN_DIR)/estmodel: $(MODEL_OBJ_DIR)/estmodel.o $(MODEL_LIB_OBJECTS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $^ -o $@

$(MODEL_BIN_DIR)/model_tests: $(MODEL_OBJ_DIR)/model_tests.o $(MODEL_LIB_OBJECTS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $^ -o $@
