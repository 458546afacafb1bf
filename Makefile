# ==============================================================================
# Makefile    Fit, size, draw and sign off the tresd filter
# ==============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

JOBS        ?= 2
TRESD_ARGS  ?= --cutoff 200k --tuning 100n:10u --cap 10p --vdd 3.0:3.6 --standby 1u

MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KLAYOUTLYP  := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
CELLS       := srd_expander srd_transresistor srd_transconductor srd_bias srd_capacitor
TOP         := srd_lpf1

SIZES       := build/tresd/srd_lpf1.param $(foreach cell,$(CELLS),build/tresd/$(cell).dict build/tresd/$(cell).devices)
SCHEMATICS  := $(CELLS:%=xschem/%.sch) $(CELLS:%=xschem/%.sym) xschem/$(TOP).sch
NETLISTS    := $(CELLS:%=build/netlist/%.spice) build/netlist/$(TOP).spice
LAYOUTS     := $(CELLS:%=build/gds/%.gds) build/gds/$(TOP).gds

.PHONY: all fit mismatch size netlist layout views law loop sensitivity coverage signoff capm prediction startup hold test unit clean
.DELETE_ON_ERROR:

all: signoff

# ------------------------------------------------------------------------------
# Device fit and mismatch fit (committed tables, slow)
# ------------------------------------------------------------------------------

fit:
	tclsh kit/fit.tcl -jobs $(JOBS) -out kit/fit.tsv -mismatch kit/mismatch.tsv

mismatch:
	tclsh kit/fit.tcl -jobs $(JOBS) -tables mismatch -mismatch kit/mismatch.tsv

# ------------------------------------------------------------------------------
# Sizing and schematics
# ------------------------------------------------------------------------------

size: $(SIZES)

# The spread prediction reads the mismatch fit and the sensitivity table.
$(SIZES) $(SCHEMATICS) &: kit/fit.tsv kit/mismatch.tsv benches/sensitivity.tsv $(wildcard tresd/*.tcl) bin/tresd
	bin/tresd size $(TRESD_ARGS) --out build/tresd --schematics xschem

netlist: $(NETLISTS)

# The top schematic finds the cells' symbols through the library path.
build/netlist/$(TOP).spice: $(SCHEMATICS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :[file normalize xschem]' \
	    -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist of $*"; exit 1; }
	@! grep -q "IS MISSING" $@ || { rm -f $@; echo "xschem found no symbol for a cell of $*"; exit 1; }

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(LAYOUTS)

define draw
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$(basename $(@F)).log 2>&1 \
	    || { tail -20 build/gds/$(basename $(@F)).log; exit 1; }
	@test -s $@ || { tail -20 build/gds/$(basename $(@F)).log; echo "magic wrote no GDS of $(basename $(@F))"; exit 1; }
endef

build/gds/%.gds: layout/%.tcl layout/common.tcl build/tresd/%.dict build/tresd/%.devices
	$(draw)

# The top cell reads the cells' .mag from build/mag, written beside their GDS.
build/gds/$(TOP).gds: layout/$(TOP).tcl layout/common.tcl $(CELLS:%=build/gds/%.gds)
	$(draw)

# ------------------------------------------------------------------------------
# Kit rule capm.10, which no deck of the kit runs
# ------------------------------------------------------------------------------

# Check every layout before failing, so that one run reports them all.
capm: $(LAYOUTS)
	@status=0; for gds in $^; do \
	    klayout -b -r layout/capm.py -rd gds=$$gds -rd layers=$(KLAYOUTLYP) || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Expander law from the extracted netlist (committed table, held by rebuilt)
# ------------------------------------------------------------------------------

build/extracted/srd_expander.spice: build/netlist/srd_expander.spice build/gds/srd_expander.gds signoff/srd_lpf1.toml
	signoff extract signoff/srd_lpf1.toml srd_expander

build/law/expander_law.tsv: benches/expander_law.tcl kit/corners.tcl build/extracted/srd_expander.spice $(SIZES)
	tclsh benches/expander_law.tcl -netlist build/extracted/srd_expander.spice -out $@

law: build/law/expander_law.tsv
	cp $< benches/expander_law.tsv

# ------------------------------------------------------------------------------
# Ideal loop study from the law table (committed report)
# ------------------------------------------------------------------------------

loop: $(SIZES) benches/expander_law.tsv
	tclsh benches/loop_study.tcl -param build/tresd/srd_lpf1.param -law benches/expander_law.tsv -out doc/loop_study.md

# ------------------------------------------------------------------------------
# Gate-offset sensitivity of the schematic (committed report and table)
# ------------------------------------------------------------------------------

sensitivity: $(SIZES) $(NETLISTS)
	tclsh benches/sensitivity.tcl -jobs $(JOBS) -out doc/sensitivity.md -table benches/sensitivity.tsv

# ------------------------------------------------------------------------------
# Schematic loop over the grid of cutoffs and capacitors (committed report)
# ------------------------------------------------------------------------------

# Each worker sizes its own design under build/coverage, so that the
# default design in build/tresd and xschem stays as it is.
coverage:
	tclsh benches/coverage.tcl -jobs $(JOBS) -out doc/coverage.md

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

# Everything that the sign-off reads, rebuilt by the faults after a patch
views: $(NETLISTS) $(LAYOUTS) $(SIZES) build/law/expander_law.tsv

signoff: views
	signoff run signoff/srd_lpf1.toml

# Build nothing for the checks, so that a missing report, netlist or
# parameter file fails them instead of starting a sign-off.
prediction:
	tclsh benches/prediction.tcl -report build/signoff/$(TOP)/report.json -param build/tresd/$(TOP).param \
	    -netlist build/signoff/$(TOP)/netlists/$(TOP).spice

startup:
	tclsh benches/startup.tcl -netlist build/signoff/$(TOP)/netlists/$(TOP).spice -param build/tresd/$(TOP).param

hold:
	tclsh benches/hold.tcl -netlist build/signoff/$(TOP)/netlists/$(TOP).spice -param build/tresd/$(TOP).param

unit: $(SIZES) $(NETLISTS)
	tclsh tests/run.tcl tresd/tests
	tclsh tests/run.tcl kit/tests
	tclsh tests/run.tcl benches/tests
	tclsh tests/run.tcl layout/tests

test: unit signoff capm prediction startup hold

clean:
	rm -rf build
