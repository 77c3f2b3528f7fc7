PYTHON ?= python3
KIT ?= sky130
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES = $(wildcard minhold/*.py)

all: netlist layout

netlist: build/netlist/$(KIT)/detector.spice

build/netlist/$(KIT)/detector.spice build/netlist/$(KIT)/detector_sizes.tcl: designs/detector/$(KIT).toml designs/detector/detector.spice $(SOURCES)
	$(PYTHON) -m minhold netlist detector --kit $(KIT)

layout: build/gds/detector.gds

build/gds/detector.gds: layout/sky130/detector.tcl build/netlist/sky130/detector_sizes.tcl
	mkdir -p build/gds
	SIZES=build/netlist/sky130/detector_sizes.tcl GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/sky130/detector.tcl </dev/null

# sizing from the equations, with the devices fitted again at the sized widths, then aimed again on the netlist
# extracted from its own layout
size:
	$(PYTHON) -m minhold characterise --kit $(KIT)
	$(PYTHON) -m minhold size detector --kit $(KIT)
	$(PYTHON) -m minhold characterise --kit $(KIT)
	$(PYTHON) -m minhold size detector --kit $(KIT)
	$(MAKE) netlist layout
	signoff extract signoff/detector_$(KIT).toml detector
	$(PYTHON) -m minhold characterise --kit $(KIT)
	$(PYTHON) -m minhold size detector --kit $(KIT) --calibrate build/extracted/detector.spice
	$(MAKE) netlist layout

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/detector_$(KIT).toml

clean:
	rm -rf build

.PHONY: all netlist layout size test signoff clean
