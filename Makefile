# ----------------------------------------------------------------------------
# Makefile  builds, tests and runs the bidiereceiver lane
# ----------------------------------------------------------------------------

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror=return-type
BUILD    := build
BIN      := $(BUILD)/bin

# measurement library, tools and unit tests
LIB_SOURCES  := $(filter-out measure/tools/%,$(wildcard measure/*.cpp))
LIB_OBJECTS  := $(patsubst %.cpp,$(BUILD)/obj/%.o,$(LIB_SOURCES))
LIB_HEADERS  := $(wildcard measure/*.hpp)
TOOL_SOURCES := $(wildcard measure/tools/*.cpp)
TOOLS        := $(patsubst measure/tools/%.cpp,$(BIN)/%,$(TOOL_SOURCES))
TEST_SOURCES := $(wildcard tests/unit/test_*.cpp)
TESTS        := $(patsubst tests/unit/%.cpp,$(BIN)/%,$(TEST_SOURCES))

.PHONY: all build test unit signoff lane clean

all: build

build: $(TOOLS) $(TESTS)

$(BUILD)/obj/%.o: %.cpp $(LIB_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeasure -c $< -o $@

$(BUILD)/libmeasure.a: $(LIB_OBJECTS)
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

$(BIN)/%: measure/tools/%.cpp $(BUILD)/libmeasure.a $(LIB_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeasure $< $(BUILD)/libmeasure.a -o $@

$(BIN)/test_%: tests/unit/test_%.cpp tests/unit/check.hpp $(BUILD)/libmeasure.a $(LIB_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeasure -Itests/unit $< $(BUILD)/libmeasure.a -o $@

# unit tests of the measurements
unit: build
	@bash tests/run_unit.sh $(TESTS)

# whole sign-off run
signoff: build
	signoff run signoff/lane.toml

# the lane at the typical corner
lane: build
	signoff sim signoff/lane.toml lane --corner tt

test: unit signoff

clean:
	rm -rf $(BUILD)
