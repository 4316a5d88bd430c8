PYTHON ?= python3
CONFIG ?= configs/adc10.toml
BUILD ?= build
PRODUCT := adc10

TEMPLATES := $(wildcard src/menwil/templates/*.j2)
SOURCES := $(wildcard src/menwil/*.py)
KIT := $(wildcard src/menwil/data/*.json)
SIZING := $(BUILD)/sizing/$(PRODUCT).json
NETLISTS := $(foreach cell,front params channel dummy ramp array4 array8 array16,$(BUILD)/spice/$(PRODUCT)_$(cell).spice)
LAYOUTS := $(BUILD)/gds/$(PRODUCT)_front.gds

.PHONY: all size netlist layout test pytest signoff crossings pvt fullcount kit clean

all: netlist layout

size: $(SIZING)

netlist: $(NETLISTS)

layout: $(LAYOUTS)

$(SIZING): $(CONFIG) $(SOURCES) $(KIT)
	$(PYTHON) -m menwil size $(CONFIG) --build $(BUILD)

$(NETLISTS) &: $(SIZING) $(TEMPLATES)
	$(PYTHON) -m menwil netlist $(CONFIG) --build $(BUILD)

$(LAYOUTS) &: $(SIZING) $(TEMPLATES)
	$(PYTHON) -m menwil layout $(CONFIG) --build $(BUILD)

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/$(PRODUCT).toml

# Runs outside CI: the generator, settle, bow and conversion benches at the three crossings, and
# the conversion with the whole count running at the four corners.
CROSSINGS := fast_hot_low_supply slow_cold_low_passives fast_hot_high_passives

crossings: all
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/$(PRODUCT)-crossings.toml generator settle bow schematic_conversion --schematic \
	    --corner $$corner --out $(BUILD)/crossings/$$corner || exit 1; \
	done

# Runs outside CI before a block is drawn: the short benches at every point of the process grid,
# then the conversion where the grid pairs its lowest supply with high passives and its highest
# with low, and at the worst point of each short-bench figure.
PVT := signoff/$(PRODUCT)-pvt.toml
SHORT := generator bow settle headroom
JOBS ?= $(shell nproc)

pvt: all
	signoff sim $(PVT) $(SHORT) --schematic -j $(JOBS) --out $(BUILD)/pvt/short; \
	short=$$?; \
	points=$$($(PYTHON) -m menwil.pvt $(PVT) $(BUILD)/pvt/short/spec/values.csv $(SHORT)) || exit 1; \
	signoff sim $(PVT) schematic_conversion --schematic -j $(JOBS) --corner $$points --out $(BUILD)/pvt/conversion; \
	conversion=$$?; \
	test $$short -eq 0 -a $$conversion -eq 0

fullcount: all
	MENWIL_COUNT=full signoff sim signoff/$(PRODUCT).toml schematic_conversion --schematic --out $(BUILD)/fullcount

# The kit study, run by hand when the kit or the study changes; its output is committed.
kit:
	$(PYTHON) -m menwil.kit_passives
	$(PYTHON) -m menwil.kit_mos
	$(PYTHON) -m menwil.kit_table

clean:
	rm -rf $(BUILD)
