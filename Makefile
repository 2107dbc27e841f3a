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

# kit standard cells used by the blocks and benches, simulated as schematics
STDCELLS := BUFx2_ASAP7_75t_R BUFx4_ASAP7_75t_R INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R \
            INVxp33_ASAP7_75t_R NAND2xp33_ASAP7_75t_R NOR2xp33_ASAP7_75t_R AOI21xp33_ASAP7_75t_R
STDCELL_VIEWS := $(patsubst %,$(BUILD)/stdcells/%.sp,$(STDCELLS))

.PHONY: all build stdcells test unit signoff lane lane-supplies demux-corners design-benches clean

all: build

build: $(TOOLS) $(TESTS) stdcells

stdcells: $(STDCELL_VIEWS)

$(BUILD)/stdcells/%.sp: tools/stdcell_schematics.sh
	bash tools/stdcell_schematics.sh $(BUILD)/stdcells $*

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

# supplies at opposite ends of the band, both ways, at tt
lane-supplies: build
	LANE_VDDTX=0.735 LANE_VDDRX=0.665 signoff sim signoff/lane.toml lane --corner tt --out build/signoff/lane_tx_high
	LANE_VDDTX=0.665 LANE_VDDRX=0.735 signoff sim signoff/lane.toml lane --corner tt --out build/signoff/lane_rx_high

# demux timing at the slow and fast corners
demux-corners: build
	signoff sim signoff/lane.toml rx_demux --corner ss,ff --out build/signoff/demux_corners

# block design benches at every corner (benches/design.toml)
DESIGN_BENCHES := tx_serializer rx_slicer clk_chain clk_interp pad_esd_ac
design-benches: build
	for bench in $(DESIGN_BENCHES); do \
	    signoff sim benches/design.toml $$bench --corner tt,ss,ff --out build/signoff/design_$$bench || exit 1; \
	done

test:
	$(MAKE) -k unit signoff

clean:
	rm -rf $(BUILD)
