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
LIB_LINK     := $(BUILD)/libmeasure.a -lfftw3
CATCH2_LINK  := -lCatch2Main -lCatch2

# kit standard cells used by the blocks and benches, simulated as schematics
STDCELLS := BUFx2_ASAP7_75t_R BUFx4_ASAP7_75t_R INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R \
            INVxp33_ASAP7_75t_R NAND2xp33_ASAP7_75t_R NOR2xp33_ASAP7_75t_R AOI21xp33_ASAP7_75t_R
STDCELL_VIEWS := $(patsubst %,$(BUILD)/stdcells/%.sp,$(STDCELLS))

.PHONY: all build stdcells test unit signoff setup lane lane-supplies model-supplies demux-corners wire2 design-benches clean
.PHONY: logic-lib
.PHONY: model-speed
.PHONY: clock-mismatch clock-mismatch-table
.PHONY: crossed-corners
.PHONY: model-inputs-case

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
	$(CXX) $(CXXFLAGS) -Imeasure $< $(LIB_LINK) -o $@

$(BIN)/test_%: tests/unit/test_%.cpp $(BUILD)/libmeasure.a $(LIB_HEADERS) $(wildcard tests/unit/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeasure $< $(LIB_LINK) $(CATCH2_LINK) -o $@

# training logic, verilated for the model
LOGIC_SOURCES := $(wildcard rtl/*.sv)
LOGIC_BUILD   := $(BUILD)/logic

logic-lib: $(LOGIC_BUILD)/Vlink_logic__ALL.a

$(LOGIC_BUILD)/Vlink_logic__ALL.a: $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	verilator --cc --build -j 2 --top-module link_logic --Mdir $(LOGIC_BUILD) $(LOGIC_SOURCES)

# link model, its tools and its unit tests, on the verilated logic
VERILATOR_ROOT := $(shell verilator -getenv VERILATOR_ROOT 2>/dev/null)
MODEL_SOURCES  := $(wildcard model/*.cpp)
MODEL_OBJECTS  := $(patsubst model/%.cpp,$(BUILD)/obj/model/%.o,$(MODEL_SOURCES))
MODEL_HEADERS  := $(wildcard model/*.hpp)
MODEL_TOOLS    := $(patsubst model/tools/%.cpp,$(BIN)/%,$(wildcard model/tools/*.cpp))
MODEL_TESTS    := $(patsubst tests/unit/%.cpp,$(BIN)/%,$(wildcard tests/unit/test_model*.cpp))
MODEL_INCLUDES := -Imodel -Imeasure -isystem $(LOGIC_BUILD) -isystem $(VERILATOR_ROOT)/include \
                  -isystem $(VERILATOR_ROOT)/include/vltstd
MODEL_LINK     := $(MODEL_OBJECTS) $(LIB_LINK) $(LOGIC_BUILD)/Vlink_logic__ALL.a \
                  $(LOGIC_BUILD)/libverilated.a -pthread

build: $(MODEL_TOOLS)

$(MODEL_OBJECTS): $(BUILD)/obj/model/%.o: model/%.cpp $(MODEL_HEADERS) $(LIB_HEADERS) $(LOGIC_BUILD)/Vlink_logic__ALL.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -c $< -o $@

$(MODEL_TOOLS): $(BIN)/%: model/tools/%.cpp $(MODEL_OBJECTS) $(BUILD)/libmeasure.a $(MODEL_HEADERS) $(LIB_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) $< $(MODEL_LINK) -o $@

$(MODEL_TESTS): $(BIN)/test_model%: tests/unit/test_model%.cpp $(MODEL_OBJECTS) $(BUILD)/libmeasure.a \
                                    $(MODEL_HEADERS) $(LIB_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) $< $(MODEL_LINK) $(CATCH2_LINK) -o $@

# speed of sixteen lanes training, a benchmark and not a test
MODEL_SPEED_INPUTS ?= $(firstword $(wildcard tests/cases/model_inputs_tt) tests/cases/model_synthetic)
model-speed: $(BIN)/model_speed
	$(BIN)/model_speed --inputs $(MODEL_SPEED_INPUTS)

# the logic bench's committed tt inputs, made again from a model bench run at
# tt; every file keeps the generator's header and gains a line naming this
# target
MODEL_CASE     := tests/cases/model_inputs_tt
MODEL_CASE_RUN := $(BUILD)/signoff/model_inputs_case
model-inputs-case: build
	signoff sim signoff/lane.toml model --corner tt --at wire_scale=1 --out $(MODEL_CASE_RUN)
	bash tools/model_inputs_case.sh $(MODEL_CASE_RUN) $(MODEL_CASE)

# unit tests of the measurements
unit: build
	@bash tests/run_unit.sh $(TESTS)

# whole sign-off run, eight benches at a time: with four, a run of .ci/run
# on this release took 70 minutes for its benches alone, with other runs
# beside it, because the lane benches started late and each holds a model
# run and a 25-minute transient;
# eight can put about twenty processes on eight cores and a deck's CPU time
# grows by about a fifth (docs/notes/ci-run-time.md);
# SIGNOFF_FLAGS="-j 2" holds it to two
SIGNOFF_FLAGS ?= -j 8
signoff: build
	signoff run signoff/lane.toml $(SIGNOFF_FLAGS)

# tools of a fresh machine
setup:
	@bash tools/setup.sh

# the lane at the typical corner, normal wire loads only
lane: setup
	$(MAKE) build
	signoff sim signoff/lane.toml lane --corner tt --at wire_scale=1

# supplies at opposite ends of the band, both ways, at tt
lane-supplies: build
	LANE_VDDTX=0.735 LANE_VDDRX=0.665 signoff sim signoff/lane.toml lane --corner tt --at wire_scale=1 --out build/signoff/lane_tx_high
	LANE_VDDTX=0.665 LANE_VDDRX=0.735 signoff sim signoff/lane.toml lane --corner tt --at wire_scale=1 --out build/signoff/lane_rx_high

# the model alone with the same supplies, both ways, at tt
model-supplies: build
	LANE_VDDTX=0.735 LANE_VDDRX=0.665 signoff sim signoff/lane.toml model --corner tt --at wire_scale=1 --out build/signoff/model_tx_high
	LANE_VDDTX=0.665 LANE_VDDRX=0.735 signoff sim signoff/lane.toml model --corner tt --at wire_scale=1 --out build/signoff/model_rx_high

# demux timing at the slow and fast corners
demux-corners: build
	signoff sim signoff/lane.toml rx_demux --corner ss,ff --out build/signoff/demux_corners

# wire loads doubled at every corner, a corner a run as for the design
# benches; a failing bench is recorded, not fatal
WIRE2_BENCHES := lane model interp clock_ripple rx_preamp_ac
WIRE2_OUT     := $(BUILD)/signoff/wire2
wire2: build
	-for corner in tt ss ff; do \
	    signoff sim signoff/lane.toml $(WIRE2_BENCHES) --corner $$corner --at wire_scale=2 --out $(WIRE2_OUT)/lane_$$corner; \
	done
	-for corner in tt ss ff; do \
	    signoff sim benches/design.toml clk_chain --corner $$corner --at wire_scale=2 --out $(WIRE2_OUT)/clk_chain_$$corner; \
	done
	@for part in lane_tt lane_ss lane_ff clk_chain_tt clk_chain_ss clk_chain_ff; do \
	    echo "== wire_scale 2: $$part"; \
	    cat $(WIRE2_OUT)/$$part/spec/table.md 2>/dev/null || echo "no results in $(WIRE2_OUT)/$$part"; \
	done

# clock path over eight mismatch seeds, one corner after another, into a
# committed table for the model; clock-mismatch-table makes the table again
# from the kept run folders (each corner's report.log, from the seeds' logs)
CLOCK_MISMATCH_OUT := $(BUILD)/signoff/clock_mismatch
CLOCK_MISMATCH_RUNS := $(foreach corner,tt ss ff,$(CLOCK_MISMATCH_OUT)_$(corner)/spec/clock_mismatch/$(corner))
clock-mismatch: build
	for corner in tt ss ff; do \
	    signoff sim benches/design.toml clock_mismatch --corner $$corner --out $(CLOCK_MISMATCH_OUT)_$$corner || exit 1; \
	done
	$(MAKE) clock-mismatch-table

clock-mismatch-table: build
	for run in $(CLOCK_MISMATCH_RUNS); do \
	    bash benches/clock_mismatch.sh --report $$run >$$run/report.log || exit 1; \
	done
	bash benches/clock_mismatch.sh --table benches/clock_mismatch.txt \
	    $(foreach corner,tt ss ff,$(corner)=$(CLOCK_MISMATCH_OUT)_$(corner)/spec/clock_mismatch/$(corner)/report.log)

# block design benches at every corner (benches/design.toml), a corner a run
# because signoff sim over several corners of this file looked for the kit
# cells under circuits/
DESIGN_BENCHES := tx_serializer rx_slicer clk_chain clk_interp pad_esd_ac
design-benches: build
	for bench in $(DESIGN_BENCHES); do \
	    for corner in tt ss ff; do \
	        signoff sim benches/design.toml $$bench --corner $$corner --out build/signoff/design_$${bench}_$$corner || exit 1; \
	    done; \
	done

# block benches once at the crossed corners of benches/crossed.toml, two
# runs at a time, into benches/crossed_corners.txt; a miss is recorded, not
# fatal
crossed-corners: build
	-bash benches/crossed_corners.sh --jobs 2

test:
	$(MAKE) -k unit signoff

clean:
	rm -rf $(BUILD)
