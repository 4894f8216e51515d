MEAS_CXX ?= g++
MEAS_INCLUDES := -Isrc -isystem /usr/include/eigen3
MEAS_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MEAS_LIBS := -lfftw3 -lm

MEAS_OBJ_DIR := build/obj/meas
MEAS_BIN_DIR := build/bin
MEAS_LIB_SOURCES := $(filter-out src/meas/estmeas.cpp,$(wildcard src/meas/*.cpp))
MEAS_LIB_OBJECTS := $(patsubst src/meas/%.cpp,$(MEAS_OBJ_DIR)/%.o,$(MEAS_LIB_SOURCES))
MEAS_HEADERS := $(wildcard src/meas/*.hpp)

.PHONY: meas test-meas

meas: $(MEAS_BIN_DIR)/estmeas $(MEAS_BIN_DIR)/meas_tests

test-meas: meas
	$(MEAS_BIN_DIR)/meas_tests tests/cases

$(MEAS_OBJ_DIR)/%.o: src/meas/%.cpp $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) $(MEAS_INCLUDES) -c $< -o $@

$(MEAS_OBJ_DIR)/meas_tests.o: tests/unit/meas_tests.cpp tests/unit/synthetic.hpp tests/unit/kick_tests.hpp $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) $(MEAS_INCLUDES) -c $< -o $@

$(MEAS_BIN_DIR)/estmeas: $(MEAS_OBJ_DIR)/estmeas.o $(MEAS_LIB_OBJECTS)
	@mkdir -p $(@D)
	$(MEAS_CXX) $^ $(MEAS_LIBS) -o $@

$(MEAS_BIN_DIR)/meas_tests: $(MEAS_OBJ_DIR)/meas_tests.o $(MEAS_LIB_OBJECTS)
	@mkdir -p $(@D)
	$(MEAS_CXX) $^ $(MEAS_LIBS) -o $@
