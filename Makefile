PYTHON ?= python3
KIT ?= sky130
KITS = sky130 ihp-sg13g2
ifneq ($(words $(KIT)) $(filter $(KITS),$(KIT)),1 $(KIT))
$(error unknown kit '$(KIT)': the known kits are $(KITS))
endif
# the kit's word in file names, and whether minhold draws its layout
STEM = $(subst ihp-,,$(KIT))
LAID_OUT = $(filter sky130,$(KIT))
# ngspice runs and signoff cores at a time, one a core when empty
JOBS ?=
JOBS_OPTION = $(if $(JOBS),--jobs $(JOBS))
CORES_OPTION = $(if $(JOBS),-j $(JOBS))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES = $(wildcard minhold/*.py minhold/blocks/*.py minhold/blocks/*/*.py)

# both kits' netlists, and the SKY130 layout
all:
	$(MAKE) netlist layout KIT=sky130
	$(MAKE) netlist KIT=ihp-sg13g2

# the bandgap on the kits that have its sizing
BANDGAP = $(if $(wildcard designs/bandgap/$(STEM).toml),build/netlist/$(STEM)/bandgap.spice)

netlist: build/netlist/$(STEM)/detector.spice $(BANDGAP)

build/netlist/$(STEM)/detector.spice build/netlist/$(STEM)/detector_sizes.tcl &: designs/detector/$(STEM).toml designs/detector/detector.spice $(SOURCES)
	$(PYTHON) -m minhold netlist detector --kit $(KIT)

build/netlist/$(STEM)/bandgap.spice build/netlist/$(STEM)/bandgap_sizes.tcl &: designs/bandgap/$(STEM).toml designs/bandgap/bandgap.spice $(SOURCES)
	$(PYTHON) -m minhold netlist bandgap --kit $(KIT)

layout: build/gds/detector.gds

build/gds/detector.gds: layout/sky130/detector.tcl build/netlist/sky130/detector_sizes.tcl
	mkdir -p build/gds
	SIZES=build/netlist/sky130/detector_sizes.tcl GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/sky130/detector.tcl </dev/null

# the kits whose bandgap is designed
BANDGAP_KITS = sky130

# sizing from the equations, with the devices fitted again at the sized widths, then aimed again on the netlist
# extracted from its own layout, or on its schematic on a kit without one; an optimised sizing is replaced only
# with REPLACE=1
REPLACE ?=
SIZE = $(PYTHON) -m minhold size detector --kit $(KIT) $(if $(REPLACE),--replace-optimised) $(JOBS_OPTION)

size:
	$(PYTHON) -m minhold characterise --kit $(KIT) $(JOBS_OPTION)
	$(if $(filter $(KIT),$(BANDGAP_KITS)),$(PYTHON) -m minhold size bandgap --kit $(KIT))
	$(SIZE)
	$(PYTHON) -m minhold characterise --kit $(KIT) $(JOBS_OPTION)
	$(SIZE)
ifneq ($(LAID_OUT),)
	$(MAKE) netlist layout
	signoff extract signoff/detector_$(STEM).toml detector $(CORES_OPTION)
	$(PYTHON) -m minhold characterise --kit $(KIT) $(JOBS_OPTION)
	$(SIZE) --calibrate build/extracted/detector.spice
	$(MAKE) netlist layout
else
	$(MAKE) netlist
	$(PYTHON) -m minhold characterise --kit $(KIT) $(JOBS_OPTION)
	$(SIZE) --calibrate build/netlist/$(STEM)/detector.spice
	$(MAKE) netlist
endif

# the study of 3.0 V yield and corner error, and the reference runs beside it; both replace the sizing file by the
# front's point that passes its 300-sample confirmation, so make layout and make signoff follow
TRIALS ?= 100
SAMPLES ?= 32
SEED ?= 1
STUDY = detector --kit $(KIT) --trials $(TRIALS) --samples $(SAMPLES) --seed $(SEED) $(JOBS_OPTION)

# the accepted sizing's transistors are then fitted at their own widths, and its point is written again from those fits
REFIT = $(PYTHON) -m minhold characterise --kit $(KIT) $(JOBS_OPTION) && \
	$(PYTHON) -m minhold size detector --kit $(KIT) --refresh

# the corner study: the shared current's slope on the schematic and on the extracted layout, then each bias current
# alone on the lever bench, the map and its checks, written to doc/corner_study_*
levers: netlist layout
	signoff extract signoff/detector_$(STEM).toml detector $(CORES_OPTION)
	$(PYTHON) -m minhold slope detector --kit $(KIT) --netlist build/netlist/$(STEM)/detector.spice $(JOBS_OPTION)
	$(PYTHON) -m minhold slope detector --kit $(KIT) --netlist build/extracted/detector.spice $(JOBS_OPTION)
	$(PYTHON) -m minhold levers detector --kit $(KIT) $(JOBS_OPTION)

optimise: netlist
	$(PYTHON) -m minhold optimise $(STUDY)
	$(REFIT)

reference: netlist
	$(PYTHON) -m minhold reference $(STUDY)
	$(REFIT)

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/detector_$(STEM).toml $(CORES_OPTION)

# the crossings that the specification's ranges allow, run once outside CI; droop at each case's own temperature.
# signoff sim exits 1 where a row is missed, as the held error is at every crossing, so its status is ignored and
# the collector refuses a part that left no value; old runs are removed first, so that none can stand in for a new one
CROSSINGS = build/signoff/detector_$(STEM)_crossings
CROSSED = signoff sim signoff/detector_$(STEM)_crossings.toml $(CORES_OPTION)

crossings: all
	rm -rf $(CROSSINGS)
	-$(CROSSED) capture acquire supply --corner ss_cold,ff_hot,ss_hot_low,ff_cold_high,tt_hot,tt_cold --samples 0 \
		--out $(CROSSINGS)/corners
	-$(CROSSED) droop --corner ff_hot,ss_hot_low,tt_hot --at temp=125 --out $(CROSSINGS)/droop_hot
	-$(CROSSED) droop --corner ss_cold,ff_cold_high,tt_cold --at temp=-40 --out $(CROSSINGS)/droop_cold
	-$(CROSSED) droop --corner ss_hot_low,ff_cold_high --out $(CROSSINGS)/droop_27
	-$(CROSSED) capture --corner tt --at temp=-40,27,125 --samples 0 --out $(CROSSINGS)/temperature
	$(PYTHON) -m minhold crossings detector --kit $(KIT)

clean:
	rm -rf build

.PHONY: all netlist layout size levers optimise reference test signoff crossings clean
