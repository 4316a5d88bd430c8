PYTHON ?= python3
CONFIG ?= configs/adc10.toml
BUILD ?= build
PRODUCT := adc10

TEMPLATES := $(wildcard src/menwil/templates/*.j2)
SOURCES := $(wildcard src/menwil/*.py)
NETLISTS := $(BUILD)/spice/$(PRODUCT)_front.spice $(BUILD)/spice/$(PRODUCT)_params.spice
LAYOUTS := $(BUILD)/gds/$(PRODUCT)_front.gds

.PHONY: all netlist layout test pytest signoff clean

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

$(NETLISTS) &: $(CONFIG) $(TEMPLATES) $(SOURCES)
	$(PYTHON) -m menwil netlist $(CONFIG) --build $(BUILD)

$(LAYOUTS) &: $(CONFIG) $(TEMPLATES) $(SOURCES)
	$(PYTHON) -m menwil layout $(CONFIG) --build $(BUILD)

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/$(PRODUCT).toml

clean:
	rm -rf $(BUILD)
